skybiasgen wake-up with MB forced three sigma off MA

.include benches/fixture.spice
.include devices.spice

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
.control
* devices.spice names every finger of MA and MB.
save v(pd) i(vm0) $ma_ids $mb_ids
set wr_singlescale

* MB threshold shifted by 2.5 mV either way, at least 2.1 % of current (three sigma of MA against MB)
foreach shift 0.0025 -0.0025
  foreach device $mb_vto
    alter $device = $shift
  end
  tran 2n 8u uic

  * write PD, IOUT0 and the MA and MB currents for benches/post.tcl
  let ma_current = $ma_sum
  let mb_current = $mb_sum
  wrdata imbalance_$shift v(pd) i(vm0) ma_current mb_current
end
.endc

.end
