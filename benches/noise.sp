skybiasgen output current noise

.include benches/fixture.spice

* supplies
* The supply carries a unit AC value because noise needs an input source.
vdd vdd 0 dc {vdd} ac 1
vctl vctl 0 {vdd_ctl}

* PD held low
vin in 0 0

* block with its PD driver and loads, and the output probes
xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3 tb_block
vm0 iout0 o0 0
vm1 iout1 o1 0
vm2 iout2 o2 0
vm3 iout3 o3 0

* IOUT0 as a noiseless voltage, 1 V per A
hout out 0 vm0 1

* Keep the sparse solver, because ngspice refuses noise analysis under KLU.
.option method=gear reltol=1e-4 sparse

.control
* Take every operating point from 500 us of transient from zero, in which the start-up
* wakes the block. Newton iterations stop on NaN in the npn self-heating at some corners.
optran 0 0 0 50n 500u 0
op
let iop_ua = i(vm0) * 1e6
echo "iout_ua = $&iop_ua"

* refuse the zero-current state
if iop_ua lt 5
  echo "error: IOUT0 is $&iop_ua uA at the operating point, not the 10 uA state"
  echo "inoise_1k_pa = failed"
  echo "inoise_1m_pa = failed"
  quit 1
end

* output noise, 10 points a decade
noise v(out) vdd dec 10 10 100meg
setplot previous

* spectral density at 1 kHz and 1 MHz, which fall on the grid
let k = 0
let k1k = -1
let k1m = -1
while k < length(frequency)
  if abs(frequency[k]/1k - 1) < 1e-6
    let k1k = k
  end
  if abs(frequency[k]/1meg - 1) < 1e-6
    let k1m = k
  end
  let k = k + 1
end
if k1k < 0 or k1m < 0
  echo "error: 1 kHz or 1 MHz is not on the noise grid"
  echo "inoise_1k_pa = failed"
  echo "inoise_1m_pa = failed"
  quit 1
end
let inoise_1k_pa = onoise_spectrum[k1k] * 1e12
let inoise_1m_pa = onoise_spectrum[k1m] * 1e12
echo "inoise_1k_pa = $&inoise_1k_pa"
echo "inoise_1m_pa = $&inoise_1m_pa"
.endc

.end
