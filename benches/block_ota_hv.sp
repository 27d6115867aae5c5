sbg_ota_hv open-loop phase margin into the mirror gates

* supplies
vdd vdd 0 {vdd}

* tail, 5 uA from MC
itail vdd tail dc 5u

* inputs at VA's common mode, AC on the non-inverting input
vinp inp 0 dc 0.64 ac 1

* unity-gain feedback at DC only, shifted from OUT's rest on VG down to the inputs
* A brace expression in a B source goes in without its parentheses, so the shift is a parameter.
.param shift = {vdd - 0.8 - 0.64}
lfb out outdc 1e9
cfb outdc 0 1
binn inn 0 v = v(outdc) - shift

* VG's load: the compensation capacitor, the bank's 1.7 pF and the mirror's gates
cload out vdd 4.6p

xota inp inn out tail vdd 0 sbg_ota_hv

.option reltol=1e-4
.save v(out) v(inn) v(inp) v(tail)

.control
op
let vout = v(out)
let vtail = v(tail)
echo "ota operating point: OUT $&vout V, TAIL $&vtail V"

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
