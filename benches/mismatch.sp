skybiasgen output current under mismatch

.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a wake at 1 us
vin in 0 pwl(0 {vdd_ctl} 1u {vdd_ctl} 1.02u 0)

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 tb_block
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

.option method=gear reltol=1e-4
.save i(vm0) i(vm1)

.control
tran 1n 5u uic
let reached = vecmax(time)

* settled current of IOUT0, the mean of the last microsecond
meas tran iavg0 avg i(vm0) from=4u to=5u
meas tran iavg1 avg i(vm1) from=4u to=5u
meas tran ipp0 pp i(vm0) from=4u to=5u

* check that the run finished and settled in the 10 uA state
let good = 0
if reached ge 4.999e-6
  if iavg0 ge 5e-6
    if ipp0 le 1e-3 * iavg0
      let good = 1
    end
  end
end
if good = 0
  echo "mismatch sample failed: end $&reached s, IOUT0 $&iavg0 A, ripple $&ipp0 A"
  quit 1
end

* IOUT1 against IOUT0 shows the output pair's own mismatch
let pair_pct = (iavg1 / iavg0 - 1) * 100
let iout_ua = iavg0 * 1e6
echo "mismatch_pair_pct = $&pair_pct"
echo "iout_ua = $&iout_ua"
.endc

.end
