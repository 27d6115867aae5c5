sbg_ota open-loop phase margin into the mirror gate

* supplies
vdd vdd 0 {vdd}

* tail bias, 5 uA into the IBN diode as the mirror's MC gives it
iibn vdd ibn dc 5u

* inputs at VA's common mode, AC on the non-inverting input
vinp inp 0 dc 0.64 ac 1

* unity-gain feedback at DC only, so the AC loop is open
lfb out inn 1e9
cfb inn 0 1

* mirror gates on OUT
cload out vdd 2p

xota inp inn out ibn vdd 0 sbg_ota

.option reltol=1e-4
.save v(out) v(inn) v(inp)

.control
op
let vout = v(out)
echo "ota operating point: OUT $&vout V"

ac dec 50 10 10g
let gain_db = db(v(out))
let phase_deg = 180/pi*cph(v(out))
let dc_gain_db = gain_db[0]
echo "ota dc gain: $&dc_gain_db dB"
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
