sbg_outbank output settling after a 20 mV step of VG

* both blocks' banks; signoff puts the configuration's extracted cell in place of its copy
.include circuits/sbg_outbank.spice
.include circuits/sbg_outbank_hv.spice

* VG rests 0.55 V below VDD in the 1.2 V block and 0.8 V in the variant
.param vg_drop = {ternary_fcn(block_hv, 0.8, 0.55)}

* supply, VG stepped down from its operating point at 100 ns
vdd vdd 0 {vdd}
vg vg 0 pwl(0 {vdd - vg_drop} 100n {vdd - vg_drop} 100.01n {vdd - vg_drop - 0.02}) ac 1

* bank and next-stage inputs, diode-connected, with their route
* The probes sit between the route and the diode, where the next stage copies the current.
.if (block_hv == 0)
xdut vg o0 o1 o2 o3 vdd sbg_outbank
xmload0 d0 d0 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmload1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmload2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmload3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1
.else
xdut vg o0 o1 o2 o3 vdd sbg_outbank_hv
xmload0 d0 d0 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmload1 d1 d1 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmload2 d2 d2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmload3 d3 d3 0 0 sg13_hv_nmos w=4u l=2u ng=1
.endif
croute0 o0 0 200f
croute1 o1 0 200f
croute2 o2 0 200f
croute3 o3 0 200f
vm0 o0 d0 0
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0

.option method=gear reltol=1e-4
.save v(vg) i(vg) i(vm0) i(vm1) i(vm2) i(vm3)

.control
set wr_singlescale
tran 0.1n 2u

* write the four output currents for benches/post.tcl, which times their settling
wrdata outbank.txt i(vm0) i(vm1) i(vm2) i(vm3)

* bank capacitance on VG at the operating point, from the source's current at 1 MHz
ac lin 1 1meg 1meg
let cvg_ff = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e15
echo "cvg_ff = $&cvg_ff"
.endc

.end
