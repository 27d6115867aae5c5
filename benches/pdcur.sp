skybiasgen supply current in power-down

.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a wake at 2 us, power-down again from 6 us
vin in 0 pwl(0 {vdd_ctl} 2u {vdd_ctl} 2.02u 0 6u 0 6.02u {vdd_ctl})

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 tb_block
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

.option method=gear reltol=1e-4
.csparam vsupply={vdd}
.save v(pd) i(vdd) i(vm0)

.control
tran 2n 16u uic

* check that the block woke before it was powered down
meas tran iawake avg i(vm0) from=5u to=6u
if iawake lt 5e-6
  echo "wake failed before power-down: iawake = $&iawake"
  quit 1
end

* check that PD is high over the window, so a driver of the wrong sense can't pass
meas tran pdlow min v(pd) from=11u to=16u
if pdlow lt vsupply / 2
  echo "PD is not high over the window: v(pd) falls to $&pdlow V"
  quit 1
end

* mean VDD current of the last 5 us
meas tran ivdd avg i(vdd) from=11u to=16u
let ivdd_na = -ivdd * 1e9
echo "ivdd_na = $&ivdd_na"
.endc

.end
