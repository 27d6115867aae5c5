skybiasgen supply current when settled

.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a wake at 2 us
vin in 0 pwl(0 {vdd_ctl} 2u {vdd_ctl} 2.02u 0)

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 tb_block
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

.option method=gear reltol=1e-4
.csparam vsupply={vdd}
.save v(pd) i(vdd) i(vm0) i(vm1) i(vm2) i(vm3)

.control
tran 2n 8u uic

* check the settled state
meas tran iout avg i(vm0) from=7u to=8u
if iout lt 5e-6
  echo "wake failed: iout = $&iout"
  quit 1
end

* check that PD is low over the window
meas tran pdhigh max v(pd) from=7u to=8u
if pdhigh gt vsupply / 2
  echo "PD is not low over the window: v(pd) rises to $&pdhigh V"
  quit 1
end

* VDD current less the four outputs, mean of the last microsecond
let iown = -i(vdd) - i(vm0) - i(vm1) - i(vm2) - i(vm3)
meas tran ivdd avg iown from=7u to=8u
let ivdd_ua = ivdd * 1e6
echo "ivdd_ua = $&ivdd_ua"
.endc

.end
