sbg_core reference current at equal branch currents

* branch currents sourced from VDD, the VB side mirrored from the VA side
vdd vdd 0 {vdd}
ia vdd feed dc 5u
vsense feed va 0
fb vdd vb vsense 1
xcore va vb 0 sbg_core

.option reltol=1e-4
.save v(va) v(vb)

.control
* Sweep from 5 uA, above the dead zone, where VB - VA is only solver noise.
dc ia 5u 15u 20n
let diff = v(vb) - v(va)
meas dc ibal when diff=0 rise=last
let ibal_ua = ibal * 1e6
echo "ibal_ua = $&ibal_ua"
.endc

.end
