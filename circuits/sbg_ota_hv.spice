* Core loop OTA, thick oxide

.subckt sbg_ota_hv INP INN OUT TAIL VDD VSS

* input pair
* 160 um2 each holds its share of the offset to 0.50 mV sigma; W/L 40 gives gm/Id near 19 at 2.5 uA,
* and 80 um of width keeps the drain load on d1 and d2 near 26 fF. Bulk on VDD lifts the sources for headroom.
* xm1 is 1.5 % wider on purpose, for a PTAT offset of about 0.5 mV that centres the
* drift's bow over 0 to 85 C at the fast corner
* 16 fingers of 5.075 and 5.0 um rather than 8 of 10.15 and 10, because the thick-oxide
* PCell allows at most 10 um a finger. W, L and the ratio are unchanged.
xm1 d1 INP common VDD sg13_hv_pmos w=81.2u l=2u ng=16
xm2 d2 INN common VDD sg13_hv_pmos w=80u l=2u ng=16

* end dummies of the pair's two rows, off
xpd1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
xpd2 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
xpd3 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1
xpd4 VDD VDD VDD VDD sg13_hv_pmos w=5u l=2u ng=1

* tail bound, 14 segments from TAIL to the pair, 0.5 V at 5 uA
* With VG far down (a VDD ramp at 85 C) MC fed the pair 60 uA, the loads lifted the sources
* above VB, both inputs conducted and the loop locked at 120 uA. The resistor holds the
* tail under twice its current in a wake (9.5 uA at ss_cold) and leaves MC 0.6 V of VSD.
xrt1 TAIL rt_2 VSS rppd w=1u l=26.2u
xrt2 rt_2 rt_3 VSS rppd w=1u l=26.2u
xrt3 rt_3 rt_4 VSS rppd w=1u l=26.2u
xrt4 rt_4 rt_5 VSS rppd w=1u l=26.2u
xrt5 rt_5 rt_6 VSS rppd w=1u l=26.2u
xrt6 rt_6 rt_7 VSS rppd w=1u l=26.2u
xrt7 rt_7 rt_8 VSS rppd w=1u l=26.2u
xrt8 rt_8 rt_9 VSS rppd w=1u l=26.2u
xrt9 rt_9 rt_10 VSS rppd w=1u l=26.2u
xrt10 rt_10 rt_11 VSS rppd w=1u l=26.2u
xrt11 rt_11 rt_12 VSS rppd w=1u l=26.2u
xrt12 rt_12 rt_13 VSS rppd w=1u l=26.2u
xrt13 rt_13 rt_14 VSS rppd w=1u l=26.2u
xrt14 rt_14 common VSS rppd w=1u l=26.2u

* NMOS diode loads
* 16 um2 in five 1.6 um fingers: the size that gives the least offset at a 10 MHz pole on d1 and d2
xm3 d1 d1 s3 VSS sg13_hv_nmos w=8u l=2u ng=5
xm4 d2 d2 s4 VSS sg13_hv_nmos w=8u l=2u ng=5

* dummies at the ends and at the centre of the load row, off
* Five fingers a side can share a centroid only around a middle finger.
xld1 VSS VSS VSS VSS sg13_hv_nmos w=1.6u l=2u ng=1
xld2 VSS VSS VSS VSS sg13_hv_nmos w=1.6u l=2u ng=1
xld3 VSS VSS VSS VSS sg13_hv_nmos w=1.6u l=2u ng=1

* NMOS mirrors
* eight fingers against the load's five: 4 uA a branch, twice the gain of four fingers, because
* the output bank's gate filter about doubles the capacitance that VG carries below 1 MHz.
* With four fingers the loop crossed at 0.7 MHz and a wake took 1.14 us at ss_cold.
xm5 c5 d1 s5 VSS sg13_hv_nmos w=12.8u l=2u ng=8
xm6 c6 d2 s6 VSS sg13_hv_nmos w=12.8u l=2u ng=8

* end dummies of the mirror row, off
xnd1 VSS VSS VSS VSS sg13_hv_nmos w=1.6u l=2u ng=1
xnd2 VSS VSS VSS VSS sg13_hv_nmos w=1.6u l=2u ng=1

* mirror cascodes
* Gates on the pair's sources hold c5 and c6 near 0.78 V wherever OUT rests, so the mirrors' drains stay put.
* W/L 1 at 4 uA sets that level.
xm9 OUT common c5 VSS sg13_hv_nmos w=4u l=4u ng=1
xm10 p common c6 VSS sg13_hv_nmos w=4u l=4u ng=1

* end dummies of the cascode row, off
xcd1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
xcd2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* PMOS mirror
* two fingers of 8/2 um a side at 4 uA, with R7 and R8
xm7 p p s7 VDD sg13_hv_pmos w=16u l=2u ng=2
xm8 OUT p s8 VDD sg13_hv_pmos w=16u l=2u ng=2

* end dummies of the PMOS mirror row, off
xmd1 VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmd2 VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1

* clamps across R3 to R6
* Off at the normal 0.25 to 0.27 V drop (0.7 nA at ff_hot), they let the loads take the whole tail in an
* overload, so the sources stay low and the input device with the higher gate turns off.
* Without them both sides clip at the resistors and the loop locks at 150 uA.
xc3 s3 s3 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
xc4 s4 s4 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
xc5 s5 s5 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
xc6 s6 s6 VSS VSS sg13_hv_nmos w=2u l=1u ng=1

* unit segment w=1u l=26.2u, about 6.8 kOhm, as in the core
* R3 and R4, 16 segments, 0.27 V at 2.5 uA: divides the loads' share of the offset by 5.7
* R3, s3 to VSS
xr3_1 s3 r3_2 VSS rppd w=1u l=26.2u
xr3_2 r3_2 r3_3 VSS rppd w=1u l=26.2u
xr3_3 r3_3 r3_4 VSS rppd w=1u l=26.2u
xr3_4 r3_4 r3_5 VSS rppd w=1u l=26.2u
xr3_5 r3_5 r3_6 VSS rppd w=1u l=26.2u
xr3_6 r3_6 r3_7 VSS rppd w=1u l=26.2u
xr3_7 r3_7 r3_8 VSS rppd w=1u l=26.2u
xr3_8 r3_8 r3_9 VSS rppd w=1u l=26.2u
xr3_9 r3_9 r3_10 VSS rppd w=1u l=26.2u
xr3_10 r3_10 r3_11 VSS rppd w=1u l=26.2u
xr3_11 r3_11 r3_12 VSS rppd w=1u l=26.2u
xr3_12 r3_12 r3_13 VSS rppd w=1u l=26.2u
xr3_13 r3_13 r3_14 VSS rppd w=1u l=26.2u
xr3_14 r3_14 r3_15 VSS rppd w=1u l=26.2u
xr3_15 r3_15 r3_16 VSS rppd w=1u l=26.2u
xr3_16 r3_16 VSS VSS rppd w=1u l=26.2u

* R4, s4 to VSS
xr4_1 s4 r4_2 VSS rppd w=1u l=26.2u
xr4_2 r4_2 r4_3 VSS rppd w=1u l=26.2u
xr4_3 r4_3 r4_4 VSS rppd w=1u l=26.2u
xr4_4 r4_4 r4_5 VSS rppd w=1u l=26.2u
xr4_5 r4_5 r4_6 VSS rppd w=1u l=26.2u
xr4_6 r4_6 r4_7 VSS rppd w=1u l=26.2u
xr4_7 r4_7 r4_8 VSS rppd w=1u l=26.2u
xr4_8 r4_8 r4_9 VSS rppd w=1u l=26.2u
xr4_9 r4_9 r4_10 VSS rppd w=1u l=26.2u
xr4_10 r4_10 r4_11 VSS rppd w=1u l=26.2u
xr4_11 r4_11 r4_12 VSS rppd w=1u l=26.2u
xr4_12 r4_12 r4_13 VSS rppd w=1u l=26.2u
xr4_13 r4_13 r4_14 VSS rppd w=1u l=26.2u
xr4_14 r4_14 r4_15 VSS rppd w=1u l=26.2u
xr4_15 r4_15 r4_16 VSS rppd w=1u l=26.2u
xr4_16 r4_16 VSS VSS rppd w=1u l=26.2u

* end dummies of the row, off
xr34d1 VSS VSS VSS rppd w=1u l=26.2u
xr34d2 VSS VSS VSS rppd w=1u l=26.2u

* R5 and R6, 10 segments, the same 0.27 V at the mirrors' 4 uA
* R5, s5 to VSS
xr5_1 s5 r5_2 VSS rppd w=1u l=26.2u
xr5_2 r5_2 r5_3 VSS rppd w=1u l=26.2u
xr5_3 r5_3 r5_4 VSS rppd w=1u l=26.2u
xr5_4 r5_4 r5_5 VSS rppd w=1u l=26.2u
xr5_5 r5_5 r5_6 VSS rppd w=1u l=26.2u
xr5_6 r5_6 r5_7 VSS rppd w=1u l=26.2u
xr5_7 r5_7 r5_8 VSS rppd w=1u l=26.2u
xr5_8 r5_8 r5_9 VSS rppd w=1u l=26.2u
xr5_9 r5_9 r5_10 VSS rppd w=1u l=26.2u
xr5_10 r5_10 VSS VSS rppd w=1u l=26.2u

* R6, s6 to VSS
xr6_1 s6 r6_2 VSS rppd w=1u l=26.2u
xr6_2 r6_2 r6_3 VSS rppd w=1u l=26.2u
xr6_3 r6_3 r6_4 VSS rppd w=1u l=26.2u
xr6_4 r6_4 r6_5 VSS rppd w=1u l=26.2u
xr6_5 r6_5 r6_6 VSS rppd w=1u l=26.2u
xr6_6 r6_6 r6_7 VSS rppd w=1u l=26.2u
xr6_7 r6_7 r6_8 VSS rppd w=1u l=26.2u
xr6_8 r6_8 r6_9 VSS rppd w=1u l=26.2u
xr6_9 r6_9 r6_10 VSS rppd w=1u l=26.2u
xr6_10 r6_10 VSS VSS rppd w=1u l=26.2u

* end dummies of the row, off
xr56d1 VSS VSS VSS rppd w=1u l=26.2u
xr56d2 VSS VSS VSS rppd w=1u l=26.2u

* R7 and R8, 8 segments, 0.22 V at 4 uA: divides the PMOS mirror's offset as 16 segments did at 2 uA
* R7, VDD to s7
xr7_1 VDD r7_2 VSS rppd w=1u l=26.2u
xr7_2 r7_2 r7_3 VSS rppd w=1u l=26.2u
xr7_3 r7_3 r7_4 VSS rppd w=1u l=26.2u
xr7_4 r7_4 r7_5 VSS rppd w=1u l=26.2u
xr7_5 r7_5 r7_6 VSS rppd w=1u l=26.2u
xr7_6 r7_6 r7_7 VSS rppd w=1u l=26.2u
xr7_7 r7_7 r7_8 VSS rppd w=1u l=26.2u
xr7_8 r7_8 s7 VSS rppd w=1u l=26.2u

* R8, VDD to s8
xr8_1 VDD r8_2 VSS rppd w=1u l=26.2u
xr8_2 r8_2 r8_3 VSS rppd w=1u l=26.2u
xr8_3 r8_3 r8_4 VSS rppd w=1u l=26.2u
xr8_4 r8_4 r8_5 VSS rppd w=1u l=26.2u
xr8_5 r8_5 r8_6 VSS rppd w=1u l=26.2u
xr8_6 r8_6 r8_7 VSS rppd w=1u l=26.2u
xr8_7 r8_7 r8_8 VSS rppd w=1u l=26.2u
xr8_8 r8_8 s8 VSS rppd w=1u l=26.2u

* end dummies of the row, off
xr78d1 VSS VSS VSS rppd w=1u l=26.2u
xr78d2 VSS VSS VSS rppd w=1u l=26.2u

.ends
