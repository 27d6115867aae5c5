sbg_outbank output settling after a 20 mV step of VG

* supply, VG stepped down from its operating point at 100 ns
vdd vdd 0 {vdd}
vg vg 0 pwl(0 {vdd - 0.55} 100n {vdd - 0.55} 100.01n {vdd - 0.57}) ac 1

xdut vg o0 o1 o2 o3 vdd sbg_outbank

* next-stage inputs, diode-connected, with their route
* The probes sit between the route and the diode, where the next stage copies the current.
croute0 o0 0 200f
croute1 o1 0 200f
croute2 o2 0 200f
croute3 o3 0 200f
vm0 o0 d0 0
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0
xmload0 d0 d0 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmload1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmload2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmload3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1

.option method=gear reltol=1e-4
.save v(vg) i(vg) i(vm0) i(vm1) i(vm2) i(vm3)

.control
tran 10p 600n

* time from the step for each output to stay within 1 % of its final current
let worst = 0
foreach n 0 1 2 3
  let current = i(vm$n)
  let final = current[length(current) - 1]
  let error = abs(current - final) / abs(final)
  meas tran t_in when error=0.01 cross=last
  let t_out = (t_in - 100n) * 1e9
  let final_ua = final * 1e6
  echo "outbank: IOUT$n settles to $&final_ua uA in $&t_out ns"
  if t_out > worst
    let worst = t_out
  end
end
echo "t_settle_ns = $&worst"

* bank capacitance on VG at the operating point, from the source's current at 1 MHz
ac lin 1 1meg 1meg
let cvg_ff = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e15
echo "cvg_ff = $&cvg_ff"
.endc

.end
