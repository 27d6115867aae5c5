* Testbench fixture

* Pick the block with block_hv, which each configuration sets in its own include
* (benches/select_NAME.spice), so that one set of testbenches serves both blocks.
* ngspice resolves the subcircuits of both branches of an .if before it drops one, so
* every leaf of both blocks is included. signoff supplies its own netlists of the
* configuration's cells in place of these copies.
.include ../circuits/skybiasgen.spice
.include ../circuits/skybiasgen_hv.spice
.include ../circuits/sbg_core.spice
.include ../circuits/sbg_ota.spice
.include ../circuits/sbg_mirror.spice
.include ../circuits/sbg_startup.spice
.include ../circuits/sbg_outbank.spice
.include ../circuits/sbg_ota_hv.spice
.include ../circuits/sbg_mirror_hv.spice
.include ../circuits/sbg_startup_hv.spice
.include ../circuits/sbg_outbank_hv.spice

* the same choice for the control blocks
.csparam hv_block = {block_hv}

* next-stage inputs, diode-connected, with their route
* The thick-oxide input, W/L 2, sits at 0.8 to 1.3 V over the corners at 10 uA.
.subckt tb_load OUT
xmload OUT OUT 0 0 sg13_lv_nmos w=2u l=1u ng=1
croute OUT 0 200f
.ends
.subckt tb_load_hv OUT
xmload OUT OUT 0 0 sg13_hv_nmos w=4u l=2u ng=1
croute OUT 0 200f
.ends

* PD drivers on the control supply, through their wiring
* The I/O domain has no standard cells, so two of its inverters make the buffer.
.subckt tb_pd_driver IN PD VCTL
xbuf drive IN VCTL 0 sg13g2_buf_1
rwire drive PD 1k
cwire PD 0 20f
.ends
.subckt tb_pd_driver_hv IN PD VCTL
xinv1p middle IN VCTL VCTL sg13_hv_pmos w=2u l=0.45u ng=1
xinv1n middle IN 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xinv2p drive middle VCTL VCTL sg13_hv_pmos w=4u l=0.45u ng=1
xinv2n drive middle 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
rwire drive PD 1k
cwire PD 0 20f
.ends

* block under test with its PD driver and next-stage loads
* The outputs leave on IOUT0 to IOUT3 and come back to the loads on LOAD0 to LOAD3, so
* the testbench can put its current probes between them.
* Keep the 1.2 V branch first. ngspice draws the mismatch of both branches before it
* drops one, so this order keeps the 1.2 V block's draws as they were without the .if.
.subckt tb_block IN VCTL VDD PD IOUT0 IOUT1 IOUT2 IOUT3 LOAD0 LOAD1 LOAD2 LOAD3
.if (block_hv == 0)
xdrv IN PD VCTL tb_pd_driver
xtop VDD 0 PD IOUT0 IOUT1 IOUT2 IOUT3 skybiasgen
xl0 LOAD0 tb_load
xl1 LOAD1 tb_load
xl2 LOAD2 tb_load
xl3 LOAD3 tb_load
.else
xdrv IN PD VCTL tb_pd_driver_hv
xtop VDD 0 PD IOUT0 IOUT1 IOUT2 IOUT3 skybiasgen_hv
xl0 LOAD0 tb_load_hv
xl1 LOAD1 tb_load_hv
xl2 LOAD2 tb_load_hv
xl3 LOAD3 tb_load_hv
.endif
.ends

* the same with the loop open between the OTA output (OUT) and VG
.subckt tb_block_open IN VCTL VDD PD IOUT0 IOUT1 IOUT2 IOUT3 LOAD0 LOAD1 LOAD2 LOAD3 OUT VG
.if (block_hv == 0)
xdrv IN PD VCTL tb_pd_driver
xtop VDD 0 PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG skybiasgen_open
xl0 LOAD0 tb_load
xl1 LOAD1 tb_load
xl2 LOAD2 tb_load
xl3 LOAD3 tb_load
.else
xdrv IN PD VCTL tb_pd_driver_hv
xtop VDD 0 PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG skybiasgen_hv_open
xl0 LOAD0 tb_load_hv
xl1 LOAD1 tb_load_hv
xl2 LOAD2 tb_load_hv
xl3 LOAD3 tb_load_hv
.endif
.ends

* the block's Verilog-A model in the same place, for the model testbench
* The testbench compiles the module and writes the card of sbgmodel.
.subckt tb_model IN VCTL VDD PD IOUT0 IOUT1 IOUT2 IOUT3 LOAD0 LOAD1 LOAD2 LOAD3
.if (block_hv == 0)
xdrv IN PD VCTL tb_pd_driver
xl0 LOAD0 tb_load
xl1 LOAD1 tb_load
xl2 LOAD2 tb_load
xl3 LOAD3 tb_load
.else
xdrv IN PD VCTL tb_pd_driver_hv
xl0 LOAD0 tb_load_hv
xl1 LOAD1 tb_load_hv
xl2 LOAD2 tb_load_hv
xl3 LOAD3 tb_load_hv
.endif
nmodel VDD 0 PD IOUT0 IOUT1 IOUT2 IOUT3 sbgmodel
.ends

* start-up cell on its own core and mirror, for the release testbench
* The OTA only loads the core and its bias here; its output goes to a dummy load.
.subckt tb_release_rig VG VA VA_CORE PD VDD
xcore VA_CORE VB 0 sbg_core
.if (block_hv == 0)
xmirror VG VA VB IBN VDD sbg_mirror
xota VB VA_CORE OTA_OUT IBN VDD 0 sbg_ota
xstart PD VG VA_CORE IBN VDD 0 sbg_startup
.else
xmirror VG VA VB TAIL VDD sbg_mirror_hv
xota VB VA_CORE OTA_OUT TAIL VDD 0 sbg_ota_hv
xstart PD VG VA_CORE VDD 0 sbg_startup_hv
.endif
cota OTA_OUT 0 1p
.ends

* the release's shifts, which benches/shifted.tcl applies to every finger of each device
* Each shift is three sigma by Pelgrom from the gate areas: the copy against MA, MB
* against MA, the comparator and the OTA each referred to its input as one device.
.control
if hv_block = 1
  * the kick gate swings to VDD here
  let kick_level = 1.0
  * copy 64 um2 against 128 um2, pair, loads and keep of the comparator, four OTA pairs
  let shift_copy = 0.00207
  let shift_comparator = 0.0034
  let shift_ota = 0.0022
  let shift_mb = 0.0017
else
  let kick_level = 0.5
  let shift_copy = 0.0014
  let shift_comparator = 0.0045
  let shift_ota = 0.0019
  let shift_mb = 0.00165
end
.endc
