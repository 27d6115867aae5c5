skybiasgen self-biased start-up on a VDD ramp

.include benches/fixture.spice

* VDD from 0 V to its value in 100 us, PD held low
vdd vdd 0 pwl(0 0 100u {vdd})
vctl vctl 0 {vdd_ctl}
vin in 0 0

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 tb_block
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

.option method=gear reltol=1e-4
.save i(vm0) i(vm1) i(vm2) i(vm3)

.control
tran 20n 110u uic

* settled current, the mean of the last 2 us
meas tran iout0 avg i(vm0) from=108u to=110u
meas tran iout1 avg i(vm1) from=108u to=110u
meas tran iout2 avg i(vm2) from=108u to=110u
meas tran iout3 avg i(vm3) from=108u to=110u
let iout_ua = iout0 * 1e6
echo "iout_ua = $&iout_ua"
let iout_ua = iout1 * 1e6
echo "iout_ua = $&iout_ua"
let iout_ua = iout2 * 1e6
echo "iout_ua = $&iout_ua"
let iout_ua = iout3 * 1e6
echo "iout_ua = $&iout_ua"
.endc

.end
