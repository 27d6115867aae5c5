skybiasgen wake-up from power-down

.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a first wake at 5 us, 1 us of power-down at 12 us, a second wake at 13 us
vin in 0 pwl(0 {vdd_ctl} 5u {vdd_ctl} 5.02u 0 12u 0 12.02u {vdd_ctl} 13u {vdd_ctl} 13.02u 0)

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 tb_block
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

.option method=gear reltol=1e-4
.save v(pd) i(vm0) i(vm1) i(vm2) i(vm3)

.control
tran 2n 20u uic

* write PD and the outputs for benches/post.tcl
set wr_singlescale
wrdata wakeup.txt v(pd) i(vm0) i(vm1) i(vm2) i(vm3)
.endc

.end
