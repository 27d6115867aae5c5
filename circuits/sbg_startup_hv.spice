* Start-up and power-down, thick oxide

.subckt sbg_startup_hv PD VG VA VDD VSS

* PD buffer
* PD comes from the same supply, so plain inverters of the shortest channels serve.
* The first inverter drives the pull-up and the kick enable, the second the resets and keep.
xinv1p pdb PD VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xinv1n pdb PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xinv2p pdi pdb VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xinv2n pdi pdb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* power-down pull-up
* about 0.6 kOhm, so VG reaches VDD well inside 40 ns against the OTA and 4.6 pF of gates
xpug VG pdb VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1

* branch copy, half a unit of MA into a replica of two Rb
* same L and finger width as MA, 64 um2 for 0.56 mV threshold sigma
* A longer copy with more area changes its current against MA with temperature.
xms srep VG VDD VDD sg13_hv_pmos w=32u l=2u ng=4

* replica, 32 core segments, tapped at 26.5 of 32
* The kick lets go when the npn carry 20 % of the branch current. One segment is split in
* halves to place the tap, which with the keep's offset centres the release window.
xrr1 srep rr_2 VSS rppd w=1u l=26.2u
xrr2 rr_2 rr_3 VSS rppd w=1u l=26.2u
xrr3 rr_3 rr_4 VSS rppd w=1u l=26.2u
xrr4 rr_4 rr_5 VSS rppd w=1u l=26.2u
xrr5 rr_5 rr_6 VSS rppd w=1u l=26.2u
xrr6a rr_6 tap VSS rppd w=1u l=13.1u
xrr6b tap rr_7 VSS rppd w=1u l=13.1u
xrr7 rr_7 rr_8 VSS rppd w=1u l=26.2u
xrr8 rr_8 rr_9 VSS rppd w=1u l=26.2u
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
* A PMOS pair, because VA sits too low for a thick-oxide NMOS pair and its tail.
* 64 um2 a device holds the pair's offset near 0.8 mV sigma. The bulk sits on the tail, so
* the pair sees no body effect.
xci1 cm tap ctail ctail sg13_hv_pmos w=16u l=4u ng=2
xci2 sense VA ctail ctail sg13_hv_pmos w=16u l=4u ng=2
* long loads at low gm/Id, so their mismatch adds little at the input
xcl1 cm cm VSS VSS sg13_hv_nmos w=2u l=20u ng=1
xcl2 sense cm VSS VSS sg13_hv_nmos w=2u l=20u ng=1
* end dummies, off
* The pair's dummies share its well, so their terminals sit on ctail.
xcid1 ctail ctail ctail ctail sg13_hv_pmos w=8u l=4u ng=1
xcid2 ctail ctail ctail ctail sg13_hv_pmos w=8u l=4u ng=1
xcld1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=20u ng=1
xcld2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=20u ng=1

* tail from VG, 5/16 of the branch current
xct ctail VG VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* weak diode on sense
* It holds sense low at zero current, when the pair and its load are off. At the release it
* takes 30 % (0 C) to 36 % (85 C) of a load's current, an offset of 26 to 36 mV that the
* tap allows for. Because the offset grows with temperature, it narrows the spread
* of the release point between 0 and 85 C by about a point. 1.3 um2 keeps sense light,
* and the device adds 0.6 mV of offset sigma.
xkeep sense sense VSS VSS sg13_hv_nmos w=0.15u l=8.5u ng=1

* reset sense in power-down
xrst sense pdi VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* second stage to rail levels
* W/L of a load, for its share plus the keep at the release, so kick_g switches where the
* pair balances; short, to keep sense light
xgn kick_g sense VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1
* an eighth of the branch current from VG
xgp kick_p VG VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* switch off the pull-up once sense is near VDD
* xgp's current grows with the branch current while xgn's is bounded, so with VG far down
* (a VDD ramp at 85 C) xgp held the kick on against the comparator and the block stayed at
* 150 uA. Wide and short, so it drops little below that.
xgs kick_g sense kick_p VDD sg13_hv_pmos w=4u l=0.4u ng=1

* keep the kick asserted at zero current
* 0.25 to 0.3 uA, always on while PD is low. At zero current both stages are off, and this
* pull-up alone holds kick_g high. It also raises kick_g at the wake before VG moves.
xkg kick_g pdi VDD VDD sg13_hv_pmos w=0.15u l=60u ng=1

* hold the kick off in power-down
xgr kick_g pdi VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* pre-pull detector
* Trips at a VSG 0.2 V below the unit's rest value at DC (0.42 to 0.65 V over the corners).
* With its delay the pre-pull stops VG about 0.1 V above its rest, before the units conduct much.
xvd det VG VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4
* latch of det and pre_g, about 2 uA down and 0.45 uA up
* Each pull is on only in its own state, so neither draws current, and det can't float
* half-way at zero current, where the inverter would carry a crowbar current.
xvp det pre_g VSS VSS sg13_hv_nmos w=0.15u l=40u ng=1
xvu det pre_g VDD VDD sg13_hv_pmos w=0.15u l=40u ng=1
xvr det pdi VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* strong NMOS for a threshold near 0.85 V, so pre_g falls early in the rise of det
xvip pre_g det VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
xvin pre_g det VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* kick from VG, 8 short and 8 long segments to VSS, 40 unit lengths
* The output bank's filter now bounds the outputs' overshoot, so the kick is stronger than the
* 108 units that held the peak to 1.82 to 1.88 without it. 36 units fired every 260 ns once
* the filter took the units' gates off VG.
* At each wake the pre-pull shorts the 8 long segments, for 45 to 70 uA, until det trips.
* The segments sit in an NWell on VDD. Over the substrate their 400 fF pulled VG towards VSS
* through a supply step, and the outputs moved by half their current.
xrk1 VG rk_2 VDD rppd w=1u l=26.2u
xrk2 rk_2 rk_3 VDD rppd w=1u l=26.2u
xrk3 rk_3 rk_4 VDD rppd w=1u l=26.2u
xrk4 rk_4 rk_5 VDD rppd w=1u l=26.2u
xrk5 rk_5 rk_6 VDD rppd w=1u l=26.2u
xrk6 rk_6 rk_7 VDD rppd w=1u l=26.2u
xrk7 rk_7 rk_8 VDD rppd w=1u l=26.2u
xrk8 rk_8 pre_tap VDD rppd w=1u l=26.2u
xrk9 pre_tap rk_10 VDD rppd w=1u l=104.8u
xrk10 rk_10 rk_11 VDD rppd w=1u l=104.8u
xrk11 rk_11 rk_12 VDD rppd w=1u l=104.8u
xrk12 rk_12 rk_13 VDD rppd w=1u l=104.8u
xrk13 rk_13 rk_14 VDD rppd w=1u l=104.8u
xrk14 rk_14 rk_15 VDD rppd w=1u l=104.8u
xrk15 rk_15 rk_16 VDD rppd w=1u l=104.8u
xrk16 rk_16 kick_r VDD rppd w=1u l=104.8u

* switches, small against the segments, which set the current
* The switches sit at the VSS end, where their gates see the full supply.
xkick kick_r kick_g kick_e VSS sg13_hv_nmos w=1u l=0.45u ng=1
xpre pre_tap pre_g kick_e VSS sg13_hv_nmos w=2u l=0.45u ng=1
xken kick_e pdb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends
