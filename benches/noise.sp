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
  quit 1
end

* output noise, 10 points a decade
noise v(out) vdd dec 10 10 100meg
setplot previous

* write the spectrum of IOUT0 for the datasheet's comparisons
set wr_singlescale
wrdata noise.txt onoise_spectrum

* find 1 kHz, 100 kHz, 1 MHz and 10 MHz, which fall on the grid
let targets = vector(4)
let targets[0] = 1e3
let targets[1] = 1e5
let targets[2] = 1e6
let targets[3] = 1e7
let found = vector(4) * 0 - 1
let k = 0
while k < length(frequency)
  let j = 0
  while j < 4
    if abs(frequency[k] / targets[j] - 1) < 1e-6
      let found[j] = k
    end
    let j = j + 1
  end
  let k = k + 1
end
if vecmin(found) < 0
  echo "error: a frequency of the four is not on the noise grid"
  quit 1
end

* spectral density of IOUT0 in pA/rtHz
let inoise_1k_pa = onoise_spectrum[found[0]] * 1e12
let inoise_100k_pa = onoise_spectrum[found[1]] * 1e12
let inoise_1m_pa = onoise_spectrum[found[2]] * 1e12
let inoise_10m_pa = onoise_spectrum[found[3]] * 1e12
echo "inoise_1k_pa = $&inoise_1k_pa"
echo "inoise_100k_pa = $&inoise_100k_pa"
echo "inoise_1m_pa = $&inoise_1m_pa"
echo "inoise_10m_pa = $&inoise_10m_pa"
.endc

.end
