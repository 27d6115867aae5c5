skybiasgen line regulation over VDD

.include circuits/skybiasgen.spice
.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD high from zero, a wake at 1 us
vin in 0 pwl(0 {vdd_ctl} 1u {vdd_ctl} 1.02u 0)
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
.save i(vm0) i(vm1) i(vm2) i(vm3)

.control
* Keep the results in the constant plot, because every transient opens a plot of its own.
let points = 7
let isweep0 = vector(points) * 0
let isweep1 = vector(points) * 0
let isweep2 = vector(points) * 0
let isweep3 = vector(points) * 0
let ripple = vector(points) * 0
let reached = vector(points) * 0
let iref = vector(4) * 0
let reference_end = 0
let reference_ripple = 0
let step = 0
let supply = 0

* wake and settle at the corner's VDD for the reference
tran 1n 5u uic
let const.reference_end = vecmax(time)
meas tran iavg0 avg i(vm0) from=4u to=5u
meas tran iavg1 avg i(vm1) from=4u to=5u
meas tran iavg2 avg i(vm2) from=4u to=5u
meas tran iavg3 avg i(vm3) from=4u to=5u
meas tran ipp0 pp i(vm0) from=4u to=5u
meas tran ipp1 pp i(vm1) from=4u to=5u
meas tran ipp2 pp i(vm2) from=4u to=5u
meas tran ipp3 pp i(vm3) from=4u to=5u
let const.iref[0] = iavg0
let const.iref[1] = iavg1
let const.iref[2] = iavg2
let const.iref[3] = iavg3
let const.reference_ripple = (ipp0 + ipp1 + ipp2 + ipp3) / 4
echo "line reference at $&const.vsupply V: $&iavg0 $&iavg1 $&iavg2 $&iavg3 A"

* wake and settle at each VDD, 1.08 to 1.32 V in 40 mV steps
while const.step < const.points
  let const.supply = 1.08 + 0.04 * const.step
  alter vdd dc = $&const.supply
  tran 1n 5u uic
  let const.reached[const.step] = vecmax(time)
  meas tran iavg0 avg i(vm0) from=4u to=5u
  meas tran iavg1 avg i(vm1) from=4u to=5u
  meas tran iavg2 avg i(vm2) from=4u to=5u
  meas tran iavg3 avg i(vm3) from=4u to=5u
  meas tran ipp0 pp i(vm0) from=4u to=5u
  meas tran ipp1 pp i(vm1) from=4u to=5u
  meas tran ipp2 pp i(vm2) from=4u to=5u
  meas tran ipp3 pp i(vm3) from=4u to=5u
  let const.isweep0[const.step] = iavg0
  let const.isweep1[const.step] = iavg1
  let const.isweep2[const.step] = iavg2
  let const.isweep3[const.step] = iavg3
  let const.ripple[const.step] = (ipp0 + ipp1 + ipp2 + ipp3) / 4
  echo "line point at $&const.supply V: $&iavg0 $&iavg1 $&iavg2 $&iavg3 A"
  let const.step = const.step + 1
end
setplot const

* check that every run finished and settled in the 10 uA state
* A current under 5 uA is the zero-current state, and ripple above 0.1 % is a ring or a limit cycle.
let good = 0
let ilow = vecmin(iref)
if vecmin(isweep0) lt ilow
  let ilow = vecmin(isweep0)
end
if vecmin(isweep1) lt ilow
  let ilow = vecmin(isweep1)
end
if vecmin(isweep2) lt ilow
  let ilow = vecmin(isweep2)
end
if vecmin(isweep3) lt ilow
  let ilow = vecmin(isweep3)
end
let worst_ripple = vecmax(ripple)
if reference_ripple gt worst_ripple
  let worst_ripple = reference_ripple
end
let earliest_end = vecmin(reached)
if reference_end lt earliest_end
  let earliest_end = reference_end
end
if earliest_end ge 4.999e-6
  if ilow ge 5e-6
    if worst_ripple le 1e-3 * ilow
      let good = 1
    end
  end
end
if good = 0
  let point_current = iref[0]
  echo "line reference at $&vsupply V: end $&reference_end s, IOUT0 $&point_current A, ripple $&reference_ripple A"
  let step = 0
  while step < points
    let supply = 1.08 + 0.04 * step
    let point_end = reached[step]
    let point_current = isweep0[step]
    let point_ripple = ripple[step]
    echo "line point at $&supply V: end $&point_end s, IOUT0 $&point_current A, ripple $&point_ripple A"
    let step = step + 1
  end
  echo "line sweep failed: a run did not finish, wake or settle"
  quit 1
end

* peak-to-peak over the reference for each output
let k = 0
while k < 4
  if k = 0
    let isweep = isweep0
  end
  if k = 1
    let isweep = isweep1
  end
  if k = 2
    let isweep = isweep2
  end
  if k = 3
    let isweep = isweep3
  end
  let inominal = iref[k]
  let line_pct = (vecmax(isweep) - vecmin(isweep)) / inominal * 100
  let ilow_ua = isweep[0] * 1e6
  let ihigh_ua = isweep[points - 1] * 1e6
  echo "line_ilow_ua = $&ilow_ua"
  echo "line_ihigh_ua = $&ihigh_ua"
  echo "line_pct = $&line_pct"
  let k = k + 1
end
.endc

.end
