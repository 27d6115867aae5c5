skybiasgen core loop phase margin

.include benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* PD held low
vin in 0 0

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 out vg tb_block_open
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

* probe at the break, series voltage and shunt current injection
vinj vg out dc 0 ac 1
iinj 0 out dc 0 ac 0

.option method=gear reltol=1e-4
.save v(out) v(vg) i(vinj) i(vm0)

.control
* Take every operating point from 500 us of transient from zero, in which the start-up
* wakes the block. Newton iterations stop on NaN in the npn self-heating at some corners.
* On an earlier start-up cell this read 0.5 deg above a Newton operating point from a nodeset.
optran 0 0 0 50n 500u 0
op
let iop = i(vm0)
let iop_ua = iop * 1e6
echo "loop operating point: IOUT0 $&iop_ua uA"

* voltage injection
ac dec 50 10 1g
let tv = -v(out)/v(vg)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 1g
let ifwd = -i(vinj)
let ti = (1 - ifwd)/ifwd

* combine the two runs
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let t0_db = db(t[0])
let t0_deg = tph[0]
echo "loop gain at 10 Hz: $&t0_db dB, $&t0_deg deg"

* refuse the zero-current state and a loop that is not negative feedback
if op1.iop gt 5u and abs(t0_deg) lt 90
  meas ac ugf when tmag=1 fall=1
  meas ac ph_ugf find tph at=ugf
  let pm_deg = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "error: no valid loop at this operating point"
  meas ac no_loop when tmag=-1
  let pm_deg = no_loop
end
.endc

.end
