sbg_ota open-loop phase margin into the mirror gates

* both blocks' OTAs; signoff puts the configuration's extracted cell in place of its copy
.include circuits/sbg_ota.spice
.include circuits/sbg_ota_hv.spice

* levels of the block under test
* The 1.2 V OUT rests near the inputs' 0.64 V, the variant's 0.8 V below VDD, so its DC
* feedback is shifted. VG carries 2 pF of gates in the 1.2 V block and 4.6 pF in the variant.
* A brace expression in a B source goes in without its parentheses, so the shift is a parameter.
.param shift = {ternary_fcn(block_hv, vdd - 0.8 - 0.64, 0)}
.param cvg = {ternary_fcn(block_hv, 4.6p, 2p)}

* supplies
vdd vdd 0 {vdd}

* tail, 5 uA from MC
iibn vdd ibn dc 5u

* inputs at VA's common mode, AC on the non-inverting input
vinp inp 0 dc 0.64 ac 1

* unity-gain feedback at DC only, so the AC loop is open
lfb out outdc 1e9
cfb outdc 0 1
binn inn 0 v = v(outdc) - shift

* mirror gates on OUT
cload out vdd {cvg}

.if (block_hv == 0)
xota inp inn out ibn vdd 0 sbg_ota
.else
xota inp inn out ibn vdd 0 sbg_ota_hv
.endif

.option reltol=1e-4
.save v(out) v(inn) v(inp) v(ibn)

.control
op
let vout = v(out)
let vtail = v(ibn)
echo "ota operating point: OUT $&vout V, tail $&vtail V"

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
