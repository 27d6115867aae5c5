* Output bank, thick oxide

.subckt sbg_outbank_hv VG IOUT0 IOUT1 IOUT2 IOUT3 VDD

* four units equal to MA
* Their gates sit on VGO behind the filter, so the outputs do not follow VG's overshoot in a wake.
xmo0 IOUT0 VGO VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmo1 IOUT1 VGO VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmo2 IOUT2 VGO VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmo3 IOUT3 VGO VDD VDD sg13_hv_pmos w=64u l=2u ng=8

* gate filter, 54 ns with the units' 1.7 pF of gates
* VG's noise floor is lower here than in the 1.2 V block, so Rf is two segments (11.5 kOhm)
* and the time constant comes mostly from Cf. With 19.6 kOhm IOUT0's noise at 100 kHz rose 10 %.
* The segments sit in the bank's NWell, so their body is VDD.
xrf1 VG rf_2 VDD rppd w=1u l=22u
xrf2 rf_2 VGO VDD rppd w=1u l=22u
xcf VGO VDD cap_cmim w=44.7u l=44.7u

* 1.7 pF on VG in place of the gates moved behind Rf
* Without it, in a trial with a 36-unit kick and no Cf, the kick's ring went undamped and
* the kick fired every 260 ns.
xcg VG VDD cap_cmim w=33.7u l=33.7u

* end dummies, off, one finger of a unit each at both ends of both rows
xmdl1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmdr1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmdl2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmdr2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
.ends
