* Output bank

.subckt sbg_outbank VG IOUT0 IOUT1 IOUT2 IOUT3 VDD

* four units at 15.1/16 of MA, which takes back the 5 % that the OTA's built-in offset adds to the branch
* Their gates sit on VGO behind the filter, so the outputs do not follow VG's overshoot in a wake.
xmo0 IOUT0 VGO VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1
xmo1 IOUT1 VGO VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1
xmo2 IOUT2 VGO VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1
xmo3 IOUT3 VGO VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1

* gate filter, 27 ns with the units' 1.0 pF of gates
* Rf of 15.7 kOhm adds under 5 % to VG's noise floor at 100 kHz. A larger Cf loads VG below
* the filter's pole and slows the loop: 2 pF for 60 ns woke in 1.06 us.
* The segments sit in the bank's NWell, so their body is VDD.
* VG gets no capacitor in place of the moved gates. The 1 pF of the mirror and the filter
* itself damp the kick's ring, and 1 pF more slowed the wake to 1.16 us at ss MOS and 85 C.
xrf1 VG rf_2 VDD rppd w=1u l=20u
xrf2 rf_2 rf_3 VDD rppd w=1u l=20u
xrf3 rf_3 VGO VDD rppd w=1u l=20u
xcf VGO VDD cap_cmim w=21.6u l=21.6u

* end dummies, off
xmdl VDD VDD VDD VDD sg13_lv_pmos w=7.55u l=2u ng=1
xmdr VDD VDD VDD VDD sg13_lv_pmos w=7.55u l=2u ng=1
.ends
