* Start-up and power-down

.subckt sbg_startup PD VG VA IBN VDD VSS

* PD buffer
* W/L 1/53 keeps the crowbar current small when PD comes from a lower control supply
xinv1p pdb PD VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
xinv1n pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2p pdi pdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv2n pdi pdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* pdk only gates the keep and the pre-pull's pull-down, so a small inverter serves.
xinv3p pdk pdi VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
xinv3n pdk pdi VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* power-down pulls
* short and wide enough to hold VG at VDD against the OTA output within the PD edge
xpug VG pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xpdi IBN pdi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* branch copy, half a unit of MA into a replica of two Rb
* 64 um2, twice MA's area, keeps the copy within 1.4 mV of MA at three sigma
xms srep VG VDD VDD sg13_lv_pmos w=16u l=4u ng=1

* replica, 32 core segments; the tap at 24.5/32 is 0.77 I Rb
* The kick lets go at 60 % (85 C) to 77 % (0 C) of the final branch current. The OTA's built-in
* offset raised that current by 5 %, so the tap moved down from 25.5 to keep the window centred.
* One segment is split in halves to put the tap there.
xrr1 srep rr_2 VSS rppd w=1u l=26.2u
xrr2 rr_2 rr_3 VSS rppd w=1u l=26.2u
xrr3 rr_3 rr_4 VSS rppd w=1u l=26.2u
xrr4 rr_4 rr_5 VSS rppd w=1u l=26.2u
xrr5 rr_5 rr_6 VSS rppd w=1u l=26.2u
xrr6 rr_6 rr_7 VSS rppd w=1u l=26.2u
xrr7 rr_7 rr_8 VSS rppd w=1u l=26.2u
xrr8a rr_8 tap VSS rppd w=1u l=13.1u
xrr8b tap rr_9 VSS rppd w=1u l=13.1u
xrr9 rr_9 rr_10 VSS rppd w=1u l=26.2u
xrr10 rr_10 rr_11 VSS rppd w=1u l=26.2u
xrr11 rr_11 rr_12 VSS rppd w=1u l=26.2u
xrr12 rr_12 rr_13 VSS rppd w=1u l=26.2u
xrr13 rr_13 rr_14 VSS rppd w=1u l=26.2u
xrr14 rr_14 rr_15 VSS rppd w=1u l=26.2u
xrr15 rr_15 rr_16 VSS rppd w=1u l=26.2u
xrr16 rr_16 rr_17 VSS rppd w=1u l=26.2u
xrr17 rr_17 rr_18 VSS rppd w=1u l=26.2u
xrr18 rr_18 rr_19 VSS rppd w=1u l=26.2u
xrr19 rr_19 rr_20 VSS rppd w=1u l=26.2u
xrr20 rr_20 rr_21 VSS rppd w=1u l=26.2u
xrr21 rr_21 rr_22 VSS rppd w=1u l=26.2u
xrr22 rr_22 rr_23 VSS rppd w=1u l=26.2u
xrr23 rr_23 rr_24 VSS rppd w=1u l=26.2u
xrr24 rr_24 rr_25 VSS rppd w=1u l=26.2u
xrr25 rr_25 rr_26 VSS rppd w=1u l=26.2u
xrr26 rr_26 rr_27 VSS rppd w=1u l=26.2u
xrr27 rr_27 rr_28 VSS rppd w=1u l=26.2u
xrr28 rr_28 rr_29 VSS rppd w=1u l=26.2u
xrr29 rr_29 rr_30 VSS rppd w=1u l=26.2u
xrr30 rr_30 rr_31 VSS rppd w=1u l=26.2u
xrr31 rr_31 rr_32 VSS rppd w=1u l=26.2u
xrr32 rr_32 VSS VSS rppd w=1u l=26.2u
* end dummies, off
xrrd1 VSS VSS VSS rppd w=1u l=26.2u
xrrd2 VSS VSS VSS rppd w=1u l=26.2u

* comparator of the tap against VA
* 16 um2 a device holds the offset near 1.5 mV sigma, 0.25 % of the release point
xcn1 cm tap ctail VSS sg13_lv_nmos w=4u l=4u ng=1
xcn2 sense VA ctail VSS sg13_lv_nmos w=4u l=4u ng=1
xcp1 cm cm VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xcp2 sense cm VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* end dummies, off
xcnd1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xcnd2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xcpd1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xcpd2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* park the load off in power-down, to cut its leakage at the fast corner
xcmr cm pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* tail from the IBN diode, 2.5 uA when settled
xct ctail IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* hold sense low at zero current, and reset it in power-down
* An always-on pull of about 0.15 uA, far below the tail, makes zero current read as "npn off", so the kick asserts.
* The stack is gated by pdk, because long gates at VDD leak about 7 nA/um2 at the fast corner in power-down.
xkeep1 sense pdk keep_1 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep2 keep_1 pdk keep_2 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep3 keep_2 pdk keep_3 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep4 keep_3 pdk keep_4 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep5 keep_4 pdk keep_5 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep6 keep_5 pdk keep_6 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep7 keep_6 pdk keep_7 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xkeep8 keep_7 pdk VSS VSS sg13_lv_nmos w=0.15u l=15u ng=1
xrst sense pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* second stage to rail levels
* sense never falls below the comparator tail, about 0.4 V, so it can't drive the kick directly
xgs gate_s pdi VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xgp kick_g sense gate_s VDD sg13_lv_pmos w=1u l=0.5u ng=1
* 2.5 uA from IBN, the comparator load's current density, so kick_g switches where the pair balances
xgn kick_g IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* hold the kick off in power-down, so nothing leaks through its gate driver
xgr kick_g pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* kick from VG, 8 short and 18 long segments to VSS, 80 unit lengths in all
* A strong kick drives the branch current past its final value before VA and the tap, which
* lag it by about 50 ns, let the comparator trip, so the outputs peaked at 2.6 times their
* final current. 80 units hold the last part of the fall to a tenth of the pre-pull's current.
* both switches are small against the segments, which set the current
xkick VG kick_g kick_s VSS sg13_lv_nmos w=1u l=0.5u ng=1
xken kick_s pdb kick_r VSS sg13_lv_nmos w=1u l=0.5u ng=1
xrk1 kick_r rk_2 VSS rppd w=1u l=26.2u
xrk2 rk_2 rk_3 VSS rppd w=1u l=26.2u
xrk3 rk_3 rk_4 VSS rppd w=1u l=26.2u
xrk4 rk_4 rk_5 VSS rppd w=1u l=26.2u
xrk5 rk_5 rk_6 VSS rppd w=1u l=26.2u
xrk6 rk_6 rk_7 VSS rppd w=1u l=26.2u
xrk7 rk_7 rk_8 VSS rppd w=1u l=26.2u
xrk8 rk_8 pre_tap VSS rppd w=1u l=26.2u
xrk9 pre_tap rk_10 VSS rppd w=1u l=104.8u
xrk10 rk_10 rk_11 VSS rppd w=1u l=104.8u
xrk11 rk_11 rk_12 VSS rppd w=1u l=104.8u
xrk12 rk_12 rk_13 VSS rppd w=1u l=104.8u
xrk13 rk_13 rk_14 VSS rppd w=1u l=104.8u
xrk14 rk_14 rk_15 VSS rppd w=1u l=104.8u
xrk15 rk_15 rk_16 VSS rppd w=1u l=104.8u
xrk16 rk_16 rk_17 VSS rppd w=1u l=104.8u
xrk17 rk_17 rk_18 VSS rppd w=1u l=104.8u
xrk18 rk_18 rk_19 VSS rppd w=1u l=104.8u
xrk19 rk_19 rk_20 VSS rppd w=1u l=104.8u
xrk20 rk_20 rk_21 VSS rppd w=1u l=104.8u
xrk21 rk_21 rk_22 VSS rppd w=1u l=104.8u
xrk22 rk_22 rk_23 VSS rppd w=1u l=104.8u
xrk23 rk_23 rk_24 VSS rppd w=1u l=104.8u
xrk24 rk_24 rk_25 VSS rppd w=1u l=104.8u
xrk25 rk_25 rk_26 VSS rppd w=1u l=104.8u
xrk26 rk_26 VSS VSS rppd w=1u l=104.8u
* end dummies, off
xrkd1 VSS VSS VSS rppd w=1u l=26.2u
xrkd2 VSS VSS VSS rppd w=1u l=26.2u
xrkd3 VSS VSS VSS rppd w=1u l=104.8u
xrkd4 VSS VSS VSS rppd w=1u l=104.8u

* pre-pull
* At each wake xpre shorts the 18 long segments, for 7 to 14 uA, until the units are about
* to conduct. The detector trips when it carries the pull-down's 0.2 to 0.5 uA, 0.15 to 0.22 V
* of VSG below the units' rest value, and needs no latch, because VG stays below its threshold
* once the block is awake.
xvd det VG VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
* pull-down of four long devices, gated by pdk as the keep is
xvp1 det pdk dp_2 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xvp2 dp_2 pdk dp_3 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xvp3 dp_3 pdk dp_4 VSS sg13_lv_nmos w=0.15u l=15u ng=1
xvp4 dp_4 pdk VSS VSS sg13_lv_nmos w=0.15u l=15u ng=1
* reset det in power-down, so the pre-pull is armed at the wake
xvr det pdi VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* inverter to the pre-pull switch, minimum devices on a node that only switches once
xvip pre_g det VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xvin pre_g det VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpre pre_tap pre_g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends
