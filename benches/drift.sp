skybiasgen output drift over temperature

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
.save i(vm0) i(vm1) i(vm2) i(vm3)

.control
set wr_singlescale

* Keep the loop counters in the constant plot, because every transient opens a plot of its own.
let points = 18
let step = 0
let temp_c = 0

* wake and settle at each temperature, 0 to 85 C in 5 C steps
* Steps are held to 1 ns, because with 2 ns the wake at ff and 0 C stops on "timestep too small" in the npn.
while const.step < const.points
  let const.temp_c = 5 * const.step
  option temp = $&const.temp_c
  tran 1n 5u uic

  * write the outputs for benches/post.tcl
  * Give the file no extension, because ngspice would read one as part of the name after $&.
  wrdata drift_$&const.step i(vm0) i(vm1) i(vm2) i(vm3)
  let const.step = const.step + 1
end
.endc

.end
