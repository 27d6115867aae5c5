sbg_mirror_hv gate slew under the OTA's full output current

* supply, drains held at the core's operating point, the tail at the OTA's
vdd vdd 0 {vdd}
va va 0 0.64
vb vb 0 0.64
vtail tail 0 {vdd - 1.2}

* VG held at its operating point until 20 ns, then pulled down by 8 uA
* With the whole 5 uA tail on one side, the OTA's 1.6 mirror sinks 8 uA from VG.
vhold hold 0 {vdd - 0.8}
vopen open 0 pwl(0 1 20n 1 20.01n 0)
shold vg hold open 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
ipull vg 0 pwl(0 0 20n 0 20.01n 8u)

xdut vg va vb tail vdd sbg_mirror_hv

.option method=gear reltol=1e-4
.save v(vg) v(hold) v(tail)

.control
tran 0.1n 1u

* time from the release for VG to fall by 100 mV
let start = v(hold)[0]
let target = start - 0.1
echo "mirror slew: VG released from $&start V"
meas tran t_fall when v(vg)=$&target fall=1
let t_ns = (t_fall - 20n) * 1e9
echo "t_ns = $&t_ns"
.endc

.end
