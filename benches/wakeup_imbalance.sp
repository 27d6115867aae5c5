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
.save v(pd) i(vm0) @n.xdut.xblock.xmirror.xma.nsg13_lv_pmos[ids] @n.xdut.xblock.xmirror.xmb.nsg13_lv_pmos[ids]

.control
set wr_singlescale

* MB threshold shifted by 2.5 mV either way, at least 2.1 % of current (three sigma of MA against MB)
foreach shift 0.0025 -0.0025
  alter @n.xdut.xblock.xmirror.xmb.nsg13_lv_pmos[delvto] = $shift
  tran 2n 8u uic

  * write PD, IOUT0 and the MA and MB currents for benches/post.tcl
  wrdata imbalance_$shift v(pd) i(vm0) @n.xdut.xblock.xmirror.xma.nsg13_lv_pmos[ids] @n.xdut.xblock.xmirror.xmb.nsg13_lv_pmos[ids]
end
.endc

.end
