* skybiasgen_hv top

.subckt skybiasgen_hv VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3
xblock VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 VG VG skybiasgen_hv_open
.ends

* the block with the loop open between the OTA output and VG
* skybiasgen_hv closes it; the loop testbench puts its probe in the break.
.subckt skybiasgen_hv_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG

xcore VA VB VSS sbg_core
xota VB VA OUT TAIL VDD VSS sbg_ota_hv
xmirror VG VA VB TAIL VDD sbg_mirror_hv
xstartup PD VG VA VDD VSS sbg_startup_hv
xout VG IOUT0 IOUT1 IOUT2 IOUT3 VDD sbg_outbank_hv

* estimated wire loads between the blocks, ideal, until the top is drawn
* Each is its route's length in the floorplan of doc/datasheet.md at 0.11 fF/um, as in the
* 1.2 V top.
cwvg VG VSS 23f
cwva VA VSS 20f
cwvb VB VSS 17f
cwtail TAIL VSS 5f
cwpd PD VSS 3f
.ends
