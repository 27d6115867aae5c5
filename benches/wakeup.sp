skybiasgen wake-up from power-down

.include circuits/skybiasgen.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a first wake at 5 us, 1 us of power-down at 12 us, a second wake at 13 us
vin in 0 pwl(0 {vdd_ctl} 5u {vdd_ctl} 5.02u 0 12u 0 12.02u {vdd_ctl} 13u {vdd_ctl} 13.02u 0)
xdrv in pd vctl tb_pd_driver

* block, output probes and next-stage loads
xdut vdd 0 pd iout0 iout1 iout2 iout3 skybiasgen
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0
xl0 o0 tb_load
xl1 o1 tb_load
xl2 o2 tb_load
xl3 o3 tb_load

.option method=gear reltol=1e-4
.csparam vsupply={vdd}
.save v(pd) i(vm0) i(vm1) i(vm2) i(vm3)

.control
tran 2n 20u uic

* PD edges through VDD/2
let vth = vsupply/2
meas tran tpd1 when v(pd)=vth fall=1
meas tran tpd2 when v(pd)=vth fall=2
let window1 = (time gt tpd1) * (time lt 12u)
let window2 = time gt tpd2

* each output: final value, the mean of the last microsecond of each active period
* The settling time is the last instant outside 1 %, so an output that never settles reads the whole period.
let k = 0
while k < 4
  if k = 0
    let iout = i(vm0)
  end
  if k = 1
    let iout = i(vm1)
  end
  if k = 2
    let iout = i(vm2)
  end
  if k = 3
    let iout = i(vm3)
  end
  meas tran ifirst avg iout from=11u to=12u
  meas tran ifinal avg iout from=19u to=20u
  let late1 = (abs(iout/ifirst - 1) gt 0.01) * window1 * time
  let late2 = (abs(iout/ifinal - 1) gt 0.01) * window2 * time
  let tsettle = vecmax(late1) - tpd1
  if vecmax(late2) - tpd2 gt tsettle
    let tsettle = vecmax(late2) - tpd2
  end
  let iout_ua = ifinal * 1e6
  let t_settle_us = tsettle * 1e6
  echo "iout_ua = $&iout_ua"
  echo "t_settle_us = $&t_settle_us"
  let k = k + 1
end
.endc

.end
