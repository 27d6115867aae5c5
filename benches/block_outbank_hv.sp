sbg_outbank_hv output settling after a 20 mV step of VG

* supply, VG stepped down from its operating point at 100 ns
vdd vdd 0 {vdd}
vg vg 0 pwl(0 {vdd - 0.8} 100n {vdd - 0.8} 100.01n {vdd - 0.82}) ac 1

xdut vg o0 o1 o2 o3 vdd sbg_outbank_hv

* next-stage inputs, diode-connected thick-oxide NMOS, with their route
* The probes sit between the route and the diode, where the next stage copies the current.
croute0 o0 0 200f
croute1 o1 0 200f
croute2 o2 0 200f
croute3 o3 0 200f
vm0 o0 d0 0
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0
xmload0 d0 d0 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmload1 d1 d1 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmload2 d2 d2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmload3 d3 d3 0 0 sg13_hv_nmos w=4u l=2u ng=1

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
