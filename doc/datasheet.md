# skybiasgen datasheet

skybiasgen is a 10 uA temperature-stable bias current reference in IHP SG13G2 for a
radio SoC. It wakes from power-down to within 1 % of its final current in 0.47 to 0.71 us
at the three sign-off corners, so the PLL and VCO that it biases can be duty-cycled with
it. Four PMOS outputs each source 10 uA into the diode-connected NMOS input of a next
stage. A 3.3 V variant, skybiasgen_hv, serves an I/O domain and has its own section below.

## Design

The core is a Banba ratiometric reference (H. Banba et al., "A CMOS bandgap reference
circuit with sub-1-V operation", IEEE JSSC, May 1999). Two npn13G2 branches at 1:8 (QA
of 8 units, QB of 64) are each shunted by an rppd resistor Rb, and QB has Ra in series.
One NMOS-input OTA forces the branch nodes equal through a PMOS mirror, so each branch
carries dVBE/Ra plus VBE/Rb, and Rb/Ra of 8 sets the zero temperature coefficient. The
four outputs are copies of the mirror's unit, 15.1/16 of its width.

The output units lose current against the mirror's MA as VA falls with temperature,
because their VSD stays put while MA's grows by 120 mV from 0 to 85 C. The OTA's xm2 is
6 % wider than xm1, and the offset that this builds in raises the branch current by 5 %
and tilts it up with temperature by the same amount. The narrower output units take the
5 % back, so the outputs drift by at most 0.16 % at the three sign-off corners with the
2/1 um load; the drift is larger at low supply and with a next-stage input near 0.75 V.

Zero current is a second stable state. A start-up cell therefore kicks the mirror gate
at every wake and on a VDD ramp, senses against a replica of Rb when the npn conduct, and
then lets go. Nothing of it loads the core after the wake.

The output units' gates sit behind a filter from the mirror gate, 15.7 kOhm of rppd with
0.7 pF to VDD (27 ns with the units' 1.0 pF of gates). The mirror gate overshoots its rest
after the kick lets go, and the filter keeps the outputs from following it. No DC current
flows in the filter, so it leaves accuracy, drift and mismatch alone.

The block has no logic. PD is a level into a transistor-level buffer, and the kick is
analog.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | also the substrate |
| PD | input | power-down, active high, CMOS levels from logic on a 1.08 to 1.32 V supply |
| IOUT0 to IOUT3 | output | 10 uA each, sourced into a diode-connected NMOS at 0.35 to 0.75 V |

## Operation

While PD is high, every branch is off and the block draws its leakage alone. When PD
falls through VDD/2, a pre-pull of 7 to 14 uA takes the mirror gate to just above the
units' threshold, and a weaker kick then pulls it on until the npn carry 20 % of the
branch current. The OTA then settles the loop. The outputs rise to at most 1.09 times
their final current at the corners and 1.18 at the crossings, and are within 1 % of
their final value 0.47 to 0.71 us after the PD edge at the three sign-off corners. The
same sense starts the block when VDD ramps up with PD held low.

Through a step of VDD over its whole range in 100 ns the outputs move by at most 6.4 %,
and they are back within 1 % 0.23 to 0.27 us after the step begins, at the corners and
the crossings. The block is not specified below 1.08 V. At ss MOS and 0 C a supply of
0.972 V leaves the start-up cell's branch copy without headroom, the kick comes back on,
and the outputs settle at 11.2 uA instead of 9.16 uA (`signoff sim signoff/skybiasgen.toml
supply_step --corner ss_cold` on the circuits of commit d1c5df6 with the testbench's first
form, steps of 10 % and 20 % of VDD, doc/failures.rst).

## Electrical characteristics

Unless stated, the conditions are the three sign-off corners below, each output loaded
by a diode-connected NMOS (2/1 um) and 200 fF, and PD driven by the kit's sg13g2_buf_1
through 1 kOhm and 20 fF. Typical is the tt corner. Min and max cover the three corners
and, where named, the crossings: the pairings listed in doc/crossings.rst.

| Corner | MOS | Passives and npn | VDD | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.2 V | 27 C |
| ss_cold | slow | worst case | 1.08 V | 0 C |
| ff_hot | fast | best case | 1.32 V | 85 C |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output current, each output | corners | 9.16 | 10.01 | 11.08 | uA | X, R35 |
| Output current, each output | corners and crossings | 9.14 | 10.01 | 11.11 | uA | X, R35, R22 |
| Spread of the output current over process | corners and crossings, against tt | -8.7 | | +11.0 | % | X, R35, R22 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-3.0 | | % | X, R35 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 1.08 V, 30 seeds, every output | 8.90 | | 9.38 | uA | X, R22 |
| Output current against load voltage | tt, load diode at 0.35 V and at 0.76 V | 9.85 | | 10.03 | uA | X, R22 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.038 | 0.038 | 0.157 | % | X, R35 |
| Line, (max - min) / Iout over 1.08 to 1.32 V | corners | 0.23 | 0.43 | 0.52 | % | X, R35 |
| Excursion of IOUT0 through supply steps over 1.08 to 1.32 V, 100 ns edges | corners and crossings | 5.57 | 6.04 | 6.36 | % | X, R35, R22 |
| Supply step to IOUT0 back within 1 % | corners and crossings | 0.23 | 0.24 | 0.27 | us | X, R35, R22 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.47 | 0.68 | 0.71 | us | X, R35 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA; at slow MOS with worst-case passives, 85 C and 1.08 V, which the crossings leave out, the wake misses the 1 us stretch and stays inside 2 us (1.018 us from scripts/crossing.tcl on the tree of commit 1d0fcb1, before the ptap strips beside the OTA's pair, not repeated since) | 0.54 | | 0.84 | us | X, R35, R22 |
| Wake-up, PD edge to every output within 1 % | corners with Rf 15 % short and 15 % long | 0.42 | | 0.71 | us | X, R24 |
| Peak output current during a wake | corners | 10.0 | 10.5 | 11.2 | uA | X, R35 |
| Peak output current over its final value | corners | 1.01 | 1.05 | 1.09 | | X, R35 |
| Peak output current over its final value | crossings and 30 seeds at ss and 0 C | 1.00 | | 1.18 | | X, R22 |
| Peak output current over its final value | corners with Rf 15 % short and 15 % long | 1.00 | | 1.11 | | X, R24 |
| Output current after a 100 us VDD ramp, PD low | corners | 9.16 | 10.01 | 11.08 | uA | X, R35 |
| Phase margin of the core loop | corners | 75.9 | 75.9 | 76.1 | deg | X, R35 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 73.4 | | 78.1 | deg | X, R22 |
| Loop unity-gain frequency | corners and the two crossings | 1.13 | 1.54 | 1.90 | MHz | X, R35, R22 |
| Supply current less the four outputs | corners | 35.8 | 40.1 | 45.0 | uA | X, R35 |
| Power-down supply current | ff_hot | | | 60.8 | nA | X, R35 |
| Power-down supply current | ff_hot with PD from 1.08 V logic | | | 63.7 | nA | X, R22 |
| Output current noise density, IOUT0 | 1 kHz, corners | 30.9 | 32.4 | 35.1 | pA/rtHz | X, R26 |
| Output current noise density, IOUT0 | 100 kHz, corners | 5.50 | 5.93 | 6.80 | pA/rtHz | X, R26 |
| Output current noise density, IOUT0 | 1 MHz, corners | 4.31 | 4.69 | 5.37 | pA/rtHz | X, R26 |
| Output current noise density, IOUT0 | 10 MHz, corners | 1.65 | 1.75 | 1.89 | pA/rtHz | X, R26 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 56.7 | | 84.6 | % | X, R35 |
| Core reference current, both branches fed equally | corners | 9.14 | 10.00 | 11.02 | uA | L, R2 |

The power-down current at tt and ss_cold is 1.9 nA and 0.1 nA, from the wake runs of the
model testbench in R35, which start from zero with PD high. The supply current at
ss_cold and ff_hot comes from the same runs, at tt from the active_current row. The
highest peak, 1.18 times the final current, is at ff MOS, 0 C and worst-case passives,
where it was 1.495 before the output filter.

The output filter changes the noise of IOUT0 against the blocks before it (R25) by at
most +4.8 % anywhere from 1 kHz to 10 MHz at the three corners, compared point by point at
10 points a decade. The largest rise is at 250 kHz at ss_cold, where Rf's thermal noise
(about 16 nV/rtHz) adds to VG's noise floor. From 1 to 10 MHz the noise falls, by up to
23 % near 3 MHz, because the filter cuts VG's noise there. For a PLL or VCO biased by one output, a 4.8 % rise of the
current noise near 250 kHz raises that contribution to its phase noise by 0.4 dB there.

| Frequency | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| 1 kHz | 32.47 | 32.36 | 30.87 | 30.85 | 35.21 | 35.15 |
| 100 kHz | 5.748 | 5.930 | 5.284 | 5.504 | 6.630 | 6.795 |
| 1 MHz | 4.812 | 4.688 | 4.386 | 4.307 | 5.610 | 5.371 |
| 10 MHz | 1.789 | 1.755 | 1.692 | 1.648 | 1.896 | 1.893 |

A review of the filter (doc/design_review.rst) found rises of 5.4 to 7.0 % near 250 kHz
in a loop rebuilt from the plan's sizes, at tt, ss_cold, ff MOS with worst-case passives at
0 C and with Rf 15 % long. Those conditions other than the corners were not run with the
noise testbench here.

The noise figures come from ngspice's .noise at an operating point taken from a 500 us
transient. A breakdown of the same analysis by device, made outside the testbench at
the three corners, puts the flicker noise of the mirror's MB and of the output device on
top at 1 kHz, and the channel thermal noise of the OTA and of MB, shaped by the loop, at
1 MHz. One rppd segment in the same ngspice gave 10.62 nV/rtHz against sqrt(4kTR) of
10.62 nV/rtHz at 27 C, so the resistors make their thermal noise.

## Curves

Output current against temperature at each corner (R37, the drift testbench, IOUT0):

![Iout against temperature](plots/iout_temperature.png)

The first wake at each corner (R37, the wakeup testbench, IOUT0), which rises through the
output filter with at most 9 % of overshoot:

![Wake-up](plots/wakeup.png)

Output current against VDD at each corner (R37, the line testbench, IOUT0):

![Iout against VDD](plots/iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R37, the mismatch testbench):

![Mismatch spread](plots/mismatch.png)

The drawn core, rendered from its GDS (the other blocks are under Area):

![sbg_core](sbg_core.png)

`make plots` writes the four curves from the last `signoff run signoff/skybiasgen.toml`
in build/signoff, and `make figures` renders every drawn block. Both scripts mark the PNG
files as generated.

## Area

Every block of the 1.2 V block is drawn. The top is not, so its area is the drawn cells
in the floorplan below, with 6 um routing channels between its three columns.

| Part | Size | Area | Source |
|---|---|---|---|
| sbg_core | 79.06 by 110.76 um | 8756.7 um2 | L, R2 |
| sbg_ota | 47.14 by 50.91 um | 2399.9 um2 | L, R33 |
| sbg_mirror | 59.32 by 30.70 um | 1821.1 um2 | L, R33 |
| sbg_startup | 197.57 by 107.66 um | 21270 um2 | L, R33 |
| sbg_outbank | 64.82 by 23.85 um | 1546.0 um2 | L, R33 |
| Drawn cells together | | 35794 um2 | |
| Whole block, floorplan estimate | 353.45 by 115.46 um | 40810 um2, of which 5016 um2 is channels and spare room | |

| Column | Cells | Width |
|---|---|---|
| left | sbg_core | 79.06 um |
| channel | VA, VB | 6 um |
| middle | sbg_ota, sbg_mirror and sbg_outbank stacked from the bottom, 5 um apart | 64.82 um |
| channel | VG, VA, IBN | 6 um |
| right | sbg_startup, mirrored so that its columns face the channel | 197.57 um |

The routes between the cells in this floorplan are about 150 um for VG and for VA, 70 um
for VB, 110 um for IBN and 20 um for PD. At 0.11 fF/um (Metal2 of 0.3 um by the kit's
extraction coefficients, 18.2 aF/um2 and 34.8 aF/um of edge, with half again for vias)
they give the top's estimated loads of 17, 17, 8, 12 and 3 fF. The routes were measured on
the floorplan before the output filter widened the bank to 64.82 um and lifted the middle
column 4.7 um above the core, and the loads were not resized for that.

The drawn blocks, rendered from their GDS by scripts/render_block.py:

| sbg_mirror | sbg_ota | sbg_outbank |
|---|---|---|
| ![sbg_mirror](sbg_mirror.png) | ![sbg_ota](sbg_ota.png) | ![sbg_outbank](sbg_outbank.png) |

![sbg_startup](sbg_startup.png)

## Model

models/skybiasgen.va is a Verilog-A module, skybiasgen_va, with the top's ports in the
order VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3. Each output sources

    Iout = x I0 (1 + a1 (T - 27) + a2 (T - 27)^2 + a3 (T - 27)^3)

with T in C, and the wake state x follows tau dx/dt = en - x, where en is a logistic of
V(PD) about VDD/2 with a 20 mV slope. The VDD current less the outputs is iactive x plus
ipd. Compile it with `openvaf models/skybiasgen.va` and load it in ngspice with
`pre_osdi`. tau is set so that the model settles to 1 % in the transistors' time
(tau ln 100), so the model leaves out the overshoot of the wake.

The model testbench fits the coefficients at each corner from the transistors at 5, 25,
45, 65 and 80 C and compares the model with them at 0, 15, 35, 55, 75 and 85 C. These
figures come from R35:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.007 | 1.123e-06 | -1.665e-07 | 5.609e-10 | 147.3 | 40.1 | 1.9 | 0.0007 % | 0.039 % |
| ss_cold | 9.1537 | -1.515e-05 | -5.948e-08 | -5.893e-10 | 153.7 | 35.8 | 0.1 | 0.0005 % | 0.157 % |
| ff_hot | 11.074 | 1.486e-05 | -1.433e-07 | 1.352e-09 | 102.4 | 45.0 | 60.8 | 0.0004 % | 0.118 % |

The model's drift lies within 0.0006 points of the transistors' drift over the same
eleven temperatures at every corner. The linear term a1 was -9.6e-05/K at tt before the
OTA trim, and -5.8e-06/K with the four other blocks as schematics. tau grew from 105.8,
136.3 and 93.7 ns with the output filter, because the wake settles later.

## 3.3 V variant

skybiasgen_hv is the same reference for a 3.3 V I/O domain. It keeps the drawn core, so
its npn array and resistors are those above, and builds the OTA, the mirror, the start-up
cell and the output bank in the kit's thick-oxide devices (sg13_hv_nmos and
sg13_hv_pmos). The OTA is a current-mirror OTA with a PMOS input pair, because VA and VB
sit at one VBE, below what a thick-oxide NMOS pair and its tail need. Its NMOS loads and
mirrors are degenerated with rppd to cut their share of the offset. The mirror's units
are 64/2 um in eight fingers, so they run at a gm/Id of 10 to 11.7 with VG about 0.8 V
below VDD.

The start-up cell keeps the principle of the 1.2 V cell. At each wake a pre-pull first
takes VG quickly to just above the units' threshold, then a kick through 40 rppd units
takes over until the npn carry 20 % of the branch current. The kick's resistors sit in an
NWell on VDD, so their capacitance ties VG to VDD through a supply step rather than to
VSS. The comparator has a PMOS input pair, and it and its second stage take their bias
from VG, so nothing of the cell draws current in power-down.

The output bank's units sit behind a gate filter of 11.5 kOhm and 3 pF (54 ns with the
units' 1.7 pF of gates), and 1.7 pF from VG to VDD stands in for the gates that the
filter moved. Below the filter's pole its capacitance hangs on VG, so the OTA's NMOS
mirrors carry 1.6 times the loads' current (4 uA a branch), which keeps the loop's
unity-gain frequency at 1.39 to 1.58 MHz.

The unit's gm/Id comes from single-device probes made while the blocks were designed and
not kept. The kick of 40 units was not measured on its own in a testbench of the project.
The review of the filter as built (doc/design_review.rst) computed 7.2 to 12.0 uA over the
corners from the kit's models with VG at rest, and 50 to 73 uA for the pre-pull.

The variant's OTA pair has xm1 1.5 % wider than xm2. In the weak-inversion pair this
builds in an offset of about 0.5 mV that grows with absolute temperature, which centres
the drift's bow over 0 to 85 C.

### Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.97 to 3.63 V |
| VSS | ground | also the substrate |
| PD | input | power-down, active high, CMOS levels of the same 3.3 V domain |
| IOUT0 to IOUT3 | output | 10 uA each, sourced into a diode-connected thick-oxide NMOS at 0.8 to 1.3 V |

### Electrical characteristics

The conditions are those of the 1.2 V block, on the variant's own corners below. Each
output is loaded by a diode-connected sg13_hv_nmos (4/2 um) and 200 fF, and PD is driven
by two thick-oxide inverters on the same supply through 1 kOhm and 20 fF.

| Corner | MOS | Passives and npn | VDD | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 3.3 V | 27 C |
| ss_cold | slow | worst case | 2.97 V | 0 C |
| ff_hot | fast | best case | 3.63 V | 85 C |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output current, each output | corners | 9.19 | 10.07 | 11.12 | uA | X, R36 |
| Output current, each output | corners and crossings | 9.19 | 10.07 | 11.12 | uA | X, R36, R30 |
| Spread of the output current over process | corners and crossings, against tt | -8.7 | | +10.4 | % | X, R36, R30 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-4.3 | | % | X, R36 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 2.97 V, 30 seeds, every output | 8.78 | | 9.43 | uA | X, R30 |
| Output current against load voltage | tt, load diode at 0.76 V and at 1.29 V | 10.05 | | 10.07 | uA | X, R30 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.117 | 0.156 | 0.207 | % | X, R36 |
| Line, (max - min) / Iout over 2.97 to 3.63 V | corners | 0.0084 | 0.0089 | 0.0109 | % | X, R36 |
| Excursion of IOUT0 through supply steps over 2.97 to 3.63 V, 100 ns edges | corners and crossings | 6.09 | 6.50 | 7.01 | % | X, R36, R30 |
| Supply step to IOUT0 back within 1 % | corners and crossings | 0.30 | 0.31 | 0.33 | us | X, R36, R30 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.55 | 0.65 | 0.78 | us | X, R36 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.61 | | 0.83 | us | X, R36, R30 |
| Wake-up, PD edge to every output within 1 % | corners with Rf 15 % short and 15 % long | 0.54 | | 0.84 | us | X, R31 |
| Peak output current during a wake | corners | 11.2 | 12.9 | 15.5 | uA | X, R36 |
| Peak output current over its final value | corners | 1.22 | 1.28 | 1.39 | | X, R36 |
| Peak output current over its final value | crossings and 30 seeds at ss and 0 C | 1.20 | | 1.30 | | X, R30 |
| Peak output current over its final value | corners with Rf 15 % short and 15 % long | 1.14 | | 1.48 | | X, R31 |
| Output current after a 100 us VDD ramp, PD low | corners, and ff_hot ramped to 2.97 V | 9.19 | 10.07 | 11.12 | uA | X, R36 |
| Phase margin of the core loop | corners | 68.5 | 69.3 | 71.0 | deg | X, R36 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 66.3 | | 76.1 | deg | X, R30 |
| Loop unity-gain frequency | corners and the two crossings | 1.08 | 1.54 | 1.72 | MHz | X, R36, R30 |
| Supply current less the four outputs | corners | 39.1 | 42.8 | 47.3 | uA | X, R36 |
| Power-down supply current | ff_hot | | | 7.3 | nA | X, R36 |
| Output current noise density, IOUT0 | 1 kHz, corners | 11.4 | 12.7 | 13.3 | pA/rtHz | X, R32 |
| Output current noise density, IOUT0 | 100 kHz, corners | 4.09 | 4.65 | 4.97 | pA/rtHz | X, R32 |
| Output current noise density, IOUT0 | 1 MHz, corners | 3.58 | 4.04 | 4.37 | pA/rtHz | X, R32 |
| Output current noise density, IOUT0 | 10 MHz, corners | 1.28 | 1.36 | 1.46 | pA/rtHz | X, R32 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 56.0 | | 84.0 | % | X, R36 |

The power-down current at tt and ss_cold is 3.9 nA and 2.4 nA, and the supply current at
ss_cold and ff_hot 39.1 and 47.3 uA, from the wake runs of the model testbench in R36.
The OTA's output branches carry twice the current they had before the output filter, which
adds 4 uA to the active current. The wake overshoots to 1.22 to 1.39 times the final
current, as the curve below shows, under the 1.5 of the wakeup_peak row and above the 1.2
of its stretch at tt and ff_hot. On the schematic blocks (R29) it peaked at 1.14 to 1.31,
and without the filter at 1.82 to 1.88. With Rf 15 % short the peak at ff_hot reaches
1.48 (R31).

The output noise on the drawn blocks (R32) rises against the schematic blocks with the
filter by 4.5 % at most, at 100 kHz at tt, and by 1.9 % at most at ss_cold and ff_hot,
compared point by point at 10 points a decade from 1 kHz to 10 MHz with a rerun of R26's
variant runs on the tree of commit 1bc898d, which gave R26's figures again. Against the
blocks before the filter (R25) the noise at 100 kHz at tt is 8.7 % higher, above the 5 %
that the filter's plan allowed, which signoff/pending lists. At ss_cold and ff_hot the
noise at the four frequencies below is lower than before the filter.

| Frequency | tt before | tt drawn | ss_cold before | ss_cold drawn | ff_hot before | ff_hot drawn |
|---|---|---|---|---|---|---|
| 1 kHz | 12.36 | 12.66 | 12.15 | 11.37 | 13.80 | 13.27 |
| 100 kHz | 4.283 | 4.655 | 4.283 | 4.089 | 4.989 | 4.972 |
| 1 MHz | 4.146 | 4.042 | 4.051 | 3.582 | 4.607 | 4.373 |
| 10 MHz | 1.378 | 1.359 | 1.296 | 1.278 | 1.466 | 1.461 |

### Curves

Output current against temperature at each corner (R37, the drift testbench, IOUT0):

![Iout against temperature, 3.3 V variant](plots/hv_iout_temperature.png)

The first wake at each corner (R37, the wakeup testbench, IOUT0):

![Wake-up, 3.3 V variant](plots/hv_wakeup.png)

Output current against VDD at each corner (R37, the line testbench, IOUT0):

![Iout against VDD, 3.3 V variant](plots/hv_iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R37, the mismatch testbench):

![Mismatch spread, 3.3 V variant](plots/hv_mismatch.png)

`make plots` writes these with the 1.2 V block's curves, from the last `signoff run
signoff/skybiasgen_hv.toml`.

### Area

Every block of the variant is drawn. The top is not, so its area is the drawn cells in the
floorplan below, in two rows with 6 um routing channels between the cells and between the
rows.

| Part | Size | Area | Source |
|---|---|---|---|
| sbg_core, shared with the 1.2 V block | 79.06 by 110.76 um | 8756.7 um2 | L, R2 |
| sbg_ota_hv | 102.10 by 118.84 um | 12133 um2 | L, R34 |
| sbg_mirror_hv | 113.32 by 30.70 um | 3478.9 um2 | L, R34 |
| sbg_startup_hv | 114.77 by 77.97 um | 8948.6 um2 | L, R34 |
| sbg_outbank_hv | 81.40 by 74.24 um | 6043.1 um2 | L, R34 |
| Drawn cells together | | 39360 um2 | |
| Whole block, floorplan estimate | 274.56 by 202.81 um | 55684 um2, of which 16324 um2 is channels and spare room | |

| Row | Cells, from the left | Height |
|---|---|---|
| top | sbg_startup_hv, then sbg_mirror_hv | 77.97 um |
| channel | VG, VA | 6 um |
| bottom | sbg_core, then sbg_ota_hv, then sbg_outbank_hv, 6 um apart | 118.84 um |

The routes between the cells in this floorplan are about 210 um for VG, 185 um for VA,
155 um for VB, 45 um for TAIL and 25 um for PD. At the 1.2 V block's 0.11 fF/um they give
the top's estimated loads of 23, 20, 17, 5 and 3 fF (40, 15, 15, 10 and 5 fF before, which
also stood in for the blocks' own wiring). The OTA's 88 rppd segments take most of its
area, and the output bank's two cap_cmim 3134 um2 of its 6043 um2.

The variant's blocks, rendered from their GDS by scripts/render_block.py:

| sbg_mirror_hv | sbg_outbank_hv |
|---|---|
| ![sbg_mirror_hv](sbg_mirror_hv.png) | ![sbg_outbank_hv](sbg_outbank_hv.png) |

| sbg_ota_hv | sbg_startup_hv |
|---|---|
| ![sbg_ota_hv](sbg_ota_hv.png) | ![sbg_startup_hv](sbg_startup_hv.png) |

### Model

The same module, skybiasgen_va, serves the variant. The model testbench fits it at the
variant's corners, at the same temperatures as for the 1.2 V block. These figures come
from R36:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.065 | 4.997e-06 | -5.634e-07 | 2.873e-10 | 142.3 | 42.8 | 3.9 | 0.0001 % | 0.156 % |
| ss_cold | 9.2023 | 2.082e-05 | -5.643e-07 | 2.479e-10 | 169.0 | 39.1 | 2.4 | 0.0001 % | 0.117 % |
| ff_hot | 11.138 | -4.924e-06 | -5.603e-07 | 5.541e-10 | 118.6 | 47.3 | 7.8 | 0.0004 % | 0.207 % |

The model's drift lies within 0.0006 points of the transistors' drift over the same
eleven temperatures at every corner. Its temperature law is nearly a parabola here,
because the linear term is small.

## Sources

Every figure above names its source and run. X is all five blocks extracted, with
estimated wire loads between them, and L is a drawn block's extraction alone. No figure
comes from the model except in the model's own table.

| Run | What was run |
|---|---|
| R2 | `signoff run signoff/sbg_core.toml` on commit 9cee76f, SIGNOFF PASS; the core is unchanged since, and the `.ci/run` of R15 gave the same core_current and area |
| R4 | `signoff sim signoff/skybiasgen.toml noise --corner C` for each corner, on commit 9cee76f |
| R9 | `signoff sim signoff/skybiasgen_hv.toml noise --corner C` for each corner, on the circuits and testbenches of commit 4a70ee6 |
| R11 | `signoff run signoff/skybiasgen.toml` from `.ci/run` on a clean clone of commit 05678fa, SIGNOFF PASS |
| R12 | `signoff run signoff/skybiasgen_hv.toml` from the same `.ci/run`, SIGNOFF OPEN with the row wakeup_peak pending |
| R13 | `make crossings` on the tree of commit 05678fa (its circuits and testbenches), recorded in doc/crossings.rst |
| R14 | `make -o extract crossings-hv` on the same tree, beside R13, recorded in doc/crossings.rst |
| R15 | `signoff run signoff/skybiasgen.toml` from `.ci/run` on a clean clone of commit c064a42, SIGNOFF PASS, on all five extractions |
| R16 | `signoff run signoff/sbg_blocks.toml` from the same `.ci/run`, SIGNOFF PASS |
| R17 | `make crossings` on the circuits and testbenches of commit c064a42, all five blocks extracted, recorded in doc/crossings.rst |
| R18 | `signoff run signoff/skybiasgen_hv.toml` from the `.ci/run` of R15, SIGNOFF OPEN with the row wakeup_peak pending; every figure equal to R12's but the mismatch (0.0125 against 0.0160), because the 1.2 V blocks' new dummies change what each fixed seed draws for the variant too (with the 1.2 V circuit files of bb4f37c put back, `signoff sim signoff/skybiasgen_hv.toml mismatch --corner tt` gave 0.0160 again) |
| R19 | `signoff run signoff/skybiasgen.toml` in the work tree of commit c97cea1, SIGNOFF PASS, on all five extractions |
| R20 | `signoff run signoff/sbg_blocks.toml` in the same tree, SIGNOFF PASS |
| R21 | `signoff run signoff/skybiasgen_hv.toml` in the work tree of commit 274145e, whose circuits and testbenches equal those of c97cea1, SIGNOFF PASS |
| R22 | `make crossings` on the tree of commit 274145e (the circuits and testbenches of c97cea1), all five blocks extracted, recorded in doc/crossings.rst |
| R23 | `make crossings-hv` on the tree of commit 3c773ee, whose variant circuits and testbenches equal those of c97cea1, recorded in doc/crossings.rst |
| R24 | `make rf-spread` on the tree of commit 274145e, recorded in doc/crossings.rst |
| R25 | `signoff sim signoff/NAME.toml noise` and `supply_step` at each corner, for both blocks, on the circuits of commit d1c5df6 (before the output filter) with the testbenches of c97cea1 |
| R26 | `signoff sim signoff/NAME.toml noise` at each corner, for both blocks, on commit c97cea1 (the variant's on 3c773ee, whose variant circuits are the same) |
| R27 | `signoff run signoff/sbg_blocks_hv.toml` in a clean clone of commit 4218b2e, SIGNOFF PASS |
| R28 | `signoff run signoff/skybiasgen_hv.toml` in the same clone, on all five extractions, SIGNOFF PASS; `.ci/run` on a clean clone of commit cf40edd gave the same values.csv for R27, R28 and the 1.2 V block's configuration |
| R29 | `signoff run signoff/skybiasgen_hv.toml` in a work tree of commit 1bc898d, the variant's four blocks as schematics, SIGNOFF PASS |
| R30 | `make crossings-hv` on the circuits and testbenches of commit 4218b2e, all five blocks extracted, recorded in doc/crossings.rst |
| R31 | `make rf-spread` on the same circuits and testbenches, recorded in doc/crossings.rst |
| R32 | `signoff sim signoff/skybiasgen_hv.toml noise` at each corner on the circuits and testbenches of commit 4218b2e |
| R33 | `signoff run signoff/sbg_blocks.toml` in a work tree whose circuits, drawing scripts and testbenches equal those of commit f52680c, SIGNOFF PASS |
| R34 | `signoff run signoff/sbg_blocks_hv.toml` in the same way, SIGNOFF PASS |
| R35 | `signoff run signoff/skybiasgen.toml` in the same way, on all five extractions, SIGNOFF PASS; the 1.2 V block's crossings, Rf spread and noise (R22, R24 and R26) were run on the OTA before the ptap strips beside its pair, and were not repeated |
| R36 | `signoff run signoff/skybiasgen_hv.toml` in the same way, on all five extractions, SIGNOFF PASS (a first attempt, run beside R33 to R35 on the same eight cores, stopped on signoff's 30-minute time-out in the drift testbench at tt); the variant's crossings, Rf spread and noise (R30, R31 and R32) were run on the start-up cell before its ptaps under xvp and across the load column's top, and were not repeated |
| R37 | `.ci/run` on a clean clone of commit dd41534, every configuration SIGNOFF PASS, with values.csv of signoff/skybiasgen.toml and signoff/skybiasgen_hv.toml equal to R35's and R36's; `make plots` in that clone wrote the eight curves, of which only the two wakes differ from the files that R19 and R28 had written |
