skybiasgen wake-up with MB forced three sigma off MA

.include circuits/skybiasgen.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a wake at 2 us
vin in 0 pwl(0 {vdd_ctl} 2u {vdd_ctl} 2.02u 0)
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
.save v(pd) i(vm0) @n.xdut.xblock.xmirror.xma.nsg13_lv_pmos[ids] @n.xdut.xblock.xmirror.xmb.nsg13_lv_pmos[ids]

.control
* MB threshold shifted by 2.5 mV either way, at least 2.1 % of current (three sigma of MA against MB)
let worst = 0
foreach shift 0.0025 -0.0025
  alter @n.xdut.xblock.xmirror.xmb.nsg13_lv_pmos[delvto] = $shift
  tran 2n 8u uic

  * time from PD through VDD/2 until IOUT0 stays within 1 %
  let vth = vsupply/2
  meas tran tpd when v(pd)=vth fall=1
  meas tran ifinal avg i(vm0) from=7u to=8u
  let late = (abs(i(vm0)/ifinal - 1) gt 0.01) * (time gt tpd) * time
  let tsettle = vecmax(late) - tpd
  if tsettle gt worst
    let worst = tsettle
  end

  * imbalance actually applied
  meas tran ima avg @n.xdut.xblock.xmirror.xma.nsg13_lv_pmos[ids] from=7u to=8u
  meas tran imb avg @n.xdut.xblock.xmirror.xmb.nsg13_lv_pmos[ids] from=7u to=8u
  let imbalance_pct = (imb/ima - 1) * 100
  echo "imbalance_pct = $&imbalance_pct"
  let iout_ua = ifinal * 1e6
  echo "iout_ua = $&iout_ua"
end
let t_settle_us = worst * 1e6
echo "t_settle_us = $&t_settle_us"
.endc

.end
