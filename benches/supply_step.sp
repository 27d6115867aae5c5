skybiasgen outputs through supply steps

.include benches/fixture.spice

* supplies
* VDD steps over the whole supply range while the block is active, each edge 100 ns: to its
* top at 5 us, to its bottom at 9 us and back to its top at 13 us. At tt these are steps of
* 10 % up and 20 % down of VDD. Steps of those sizes from VDD at the other corners would
* leave the range, where the 1.2 V block's start-up cell sees too little headroom and kicks.
* The logic supply that drives PD stays put.
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 5.1u {vdd_max} 9u {vdd_max} 9.1u {vdd_min} 13u {vdd_min} 13.1u {vdd_max})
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
.save v(vdd) i(vm0)

.control
tran 2n 17u uic

* write VDD and IOUT0 for benches/post.tcl
set wr_singlescale
wrdata supply_step.txt v(vdd) i(vm0)
.endc

.end
