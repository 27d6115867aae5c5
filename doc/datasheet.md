# skybiasgen datasheet

skybiasgen is a 10 uA temperature-stable bias current reference in IHP SG13G2 for a
radio SoC. It wakes from power-down to within 1 % of its final current in about 0.4 us,
so the PLL and VCO that it biases can be duty-cycled with it. Four PMOS outputs each
source 10 uA into the diode-connected NMOS input of a next stage. A 3.3 V variant,
skybiasgen_hv, serves an I/O domain and has its own section below.

## Design

The core is a Banba ratiometric reference (H. Banba et al., "A CMOS bandgap reference
circuit with sub-1-V operation", IEEE JSSC, May 1999). Two npn13G2 branches at 1:8 (QA
of 8 units, QB of 64) are each shunted by an rppd resistor Rb, and QB has Ra in series.
One NMOS-input OTA forces the branch nodes equal through a PMOS mirror, so each branch
carries dVBE/Ra plus VBE/Rb, and Rb/Ra of 8 sets the zero temperature coefficient. The
four outputs are copies of the mirror's unit.

Zero current is a second stable state. A start-up cell therefore kicks the mirror gate
at every wake and on a VDD ramp, senses against a replica of Rb when the npn conduct, and
then lets go. Nothing of it loads the core after the wake.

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
falls through VDD/2, the kick pulls the mirror gate down with 7 to 14 uA until the npn
carry 20 % of the branch current, and the OTA then settles the loop. The outputs
overshoot to about 2.6 times their final current for about 100 ns, which a next stage
sees, and are within 1 % of their final value 0.36 to 0.54 us after the PD edge. The
same sense starts the block when VDD ramps up with PD held low.

## Electrical characteristics

Unless stated, the conditions are the three sign-off corners below, each output loaded
by a diode-connected NMOS (2/1 um) and 200 fF, and PD driven by the kit's sg13g2_buf_1
through 1 kOhm and 20 fF. Typical is the tt corner. Min and max cover the three corners
and, where named, the crossings of doc/crossings.rst, which pair the MOS corners with
the other passive corner, temperature and supply.

| Corner | MOS | Passives and npn | VDD | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.2 V | 27 C |
| ss_cold | slow | worst case | 1.08 V | 0 C |
| ff_hot | fast | best case | 1.32 V | 85 C |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output current, each output | corners | 9.26 | 10.10 | 11.11 | uA | E, R1 |
| Output current, each output | corners and crossings | 9.26 | 10.10 | 11.14 | uA | E, R1, R3 |
| Spread of the output current over process | corners and crossings, against tt | -8.3 | | +10.3 | % | E, R1, R3 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-3.9 | | % | E, R1 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 1.08 V, 30 seeds, every output | 8.98 | | 9.49 | uA | E, R3 |
| Output current against load voltage | tt, load diode at 0.35 V and at 0.76 V | 9.94 | | 10.12 | uA | E, R3 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.72 | 0.86 | 0.95 | % | E, R1 |
| Line, (max - min) / Iout over 1.08 to 1.32 V | corners | 0.22 | 0.42 | 0.50 | % | E, R1 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.38 | 0.41 | 0.53 | us | E, R1 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.36 | | 0.54 | us | E, R1, R3 |
| Peak output current during a wake | corners | 23.7 | 26.7 | 29.0 | uA | E, R1 |
| Output current after a 100 us VDD ramp, PD low | corners | 9.26 | 10.10 | 11.11 | uA | E, R1 |
| Phase margin of the core loop | corners | 67.4 | 68.8 | 68.8 | deg | E, R1 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 62.4 | | 72.1 | deg | E, R3 |
| Loop unity-gain frequency | corners and the two crossings | 1.30 | 1.67 | 2.14 | MHz | E, R1, R3 |
| Supply current less the four outputs | corners | 34.0 | 38.0 | 42.5 | uA | E, R1 |
| Power-down supply current | ff_hot | | | 71.6 | nA | E, R1 |
| Power-down supply current | ff_hot with PD from 1.08 V logic | | | 74.6 | nA | E, R3 |
| Output current noise density, IOUT0 | 1 kHz, corners | 32.2 | 34.3 | 36.4 | pA/rtHz | E, R4 |
| Output current noise density, IOUT0 | 1 MHz, corners | 4.60 | 5.14 | 5.90 | pA/rtHz | E, R4 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 56.2 | | 83.2 | % | E, R1 |
| Core reference current, both branches fed equally | corners | 9.14 | 10.00 | 11.02 | uA | L, R2 |

The power-down current at tt and ss_cold is 2.8 nA and 0.3 nA, from the wake runs of the
model testbench in R1 and R6, which start from zero with PD high. The supply current at
ss_cold and ff_hot comes from the same runs, at tt from the active_current row.

The noise figures come from ngspice's .noise at an operating point taken from a 500 us
transient. A breakdown of the same analysis by device, made outside the testbench at
the three corners, puts the flicker noise of the mirror's MB and of the output device on
top at 1 kHz, and the channel thermal noise of the OTA and of MB, shaped by the loop, at
1 MHz. One rppd segment in the same ngspice gave 10.62 nV/rtHz against sqrt(4kTR) of
10.62 nV/rtHz at 27 C, so the resistors make their thermal noise.

## Curves

Output current against temperature at each corner (R1, the drift testbench, IOUT0):

![Iout against temperature](plots/iout_temperature.png)

The first wake at each corner (R1, the wakeup testbench, IOUT0):

![Wake-up](plots/wakeup.png)

Output current against VDD at each corner (R1, the line testbench, IOUT0):

![Iout against VDD](plots/iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R1, the mismatch testbench):

![Mismatch spread](plots/mismatch.png)

The drawn core, rendered from its GDS:

![sbg_core](sbg_core.png)

`make plots` writes the four curves from the last `signoff run signoff/skybiasgen.toml`
in build/signoff, and `make figures` renders the core. Both scripts mark the PNG files
as generated.

## Area

| Part | Area | Source |
|---|---|---|
| sbg_core, drawn | 8756.7 um2 (79.06 by 110.76 um) | L, R2 |
| sbg_ota, sbg_mirror, sbg_startup and sbg_outbank | 2401.4 um2 of devices, an estimate before spacing and routing | R5 |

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
figures come from R6:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.096 | -9.551e-05 | -2.567e-07 | 9.499e-10 | 89.1 | 38.0 | 2.8 | 0.0010 % | 0.86 % |
| ss_cold | 9.2376 | -1.060e-04 | -1.574e-07 | -3.790e-10 | 115.7 | 34.0 | 0.3 | 0.0006 % | 0.95 % |
| ff_hot | 11.168 | -8.550e-05 | -2.143e-07 | 3.195e-09 | 81.6 | 42.5 | 71.6 | 0.0017 % | 0.72 % |

The model's drift lies within 0.0003 points of the transistors' drift over the same
eleven temperatures at every corner.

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
takes VG quickly to just above the units' threshold, then the kick of 8 to 13 uA takes
over until the npn carry 20 % of the branch current. The comparator has a PMOS input
pair, and it and its second stage take their bias from VG, so nothing of the cell draws
current in power-down.

The unit's gm/Id and the kick current come from single-device probes and from the start-up
cell's own testbench, made while the blocks were designed and not kept. The kick was 8.0,
10.1 and 12.6 uA at ss_cold, tt and ff_hot with VG held 0.8 V below VDD.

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
| Output current, each output | corners | 9.13 | 9.99 | 11.02 | uA | E, R7 |
| Output current, each output | corners and crossings | 9.13 | 9.99 | 11.02 | uA | E, R7, R8 |
| Spread of the output current over process | corners and crossings, against tt | -8.6 | | +10.3 | % | E, R7, R8 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-4.1 | | % | E, R7 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 2.97 V, 30 seeds, every output | 8.79 | | 9.37 | uA | E, R8 |
| Output current against load voltage | tt, load diode at 0.76 V and at 1.29 V | 9.98 | | 10.00 | uA | E, R8 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.17 | 0.26 | 0.32 | % | E, R7 |
| Line, (max - min) / Iout over 2.97 to 3.63 V | corners | 0.0072 | 0.0093 | 0.0103 | % | E, R7 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.51 | 0.64 | 0.72 | us | E, R7 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.52 | | 1.22 | us | E, R7, R8 |
| Peak output current during a wake | corners | 24.7 | 29.8 | 35.8 | uA | E, R7 |
| Output current after a 100 us VDD ramp, PD low | corners, and ff_hot ramped to 2.97 V | 9.13 | 9.99 | 11.02 | uA | E, R7 |
| Phase margin of the core loop | corners | 59.3 | 61.7 | 65.8 | deg | E, R7 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 58.6 | | 67.1 | deg | E, R8 |
| Loop unity-gain frequency | corners and the two crossings | 1.24 | 1.50 | 1.58 | MHz | E, R7, R8 |
| Supply current less the four outputs | corners | 35.2 | 38.6 | 42.6 | uA | E, R7 |
| Power-down supply current | ff_hot | | | 7.4 | nA | E, R7 |
| Output current noise density, IOUT0 | 1 kHz, corners | 11.6 | 12.4 | 13.7 | pA/rtHz | E, R9 |
| Output current noise density, IOUT0 | 1 MHz, corners | 3.96 | 4.27 | 4.72 | pA/rtHz | E, R9 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 56.3 | | 84.4 | % | E, R7 |

The wake-up at ff MOS, 0 C and worst-case passives (1.22 us) is the only figure on record
above the 1 us stretch target. The power-down current at tt and ss_cold is 1.1 nA and
0.5 nA, and the supply current at ss_cold and ff_hot 35.2 and 42.6 uA, from the wake runs
of the model testbench in R7. The wake overshoots to 2.7 to 3.2 times the final current
for about 100 ns, as the curve below shows.

### Curves

Output current against temperature at each corner (R7, the drift testbench, IOUT0):

![Iout against temperature, 3.3 V variant](plots/hv_iout_temperature.png)

The first wake at each corner (R7, the wakeup testbench, IOUT0):

![Wake-up, 3.3 V variant](plots/hv_wakeup.png)

Output current against VDD at each corner (R7, the line testbench, IOUT0):

![Iout against VDD, 3.3 V variant](plots/hv_iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R7, the mismatch testbench):

![Mismatch spread, 3.3 V variant](plots/hv_mismatch.png)

`make plots` writes these with the 1.2 V block's curves, from the last `signoff run
signoff/skybiasgen_hv.toml`.

### Area

| Part | Area | Source |
|---|---|---|
| sbg_core, drawn, shared with the 1.2 V block | 8756.7 um2 (79.06 by 110.76 um) | L, R2 |
| sbg_ota_hv, sbg_mirror_hv, sbg_startup_hv and sbg_outbank_hv | 7214.6 um2 of devices, an estimate before spacing and routing | R10 |

The OTA holds 118 rppd segments for its degeneration and its tail, and 3525 um2 of the
devices' area is the OTA's.

### Model

The same module, skybiasgen_va, serves the variant. The model testbench fits it at the
variant's corners, at the same temperatures as for the 1.2 V block. These figures come
from R7:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.9904 | -1.274e-05 | -5.649e-07 | 3.417e-10 | 139.8 | 38.6 | 1.1 | 0.0002 % | 0.26 % |
| ss_cold | 9.1349 | 2.975e-06 | -5.658e-07 | 2.699e-10 | 156.2 | 35.2 | 0.5 | 0.0001 % | 0.17 % |
| ff_hot | 11.054 | -2.253e-05 | -5.590e-07 | 8.699e-10 | 110.9 | 42.6 | 7.5 | 0.0008 % | 0.32 % |

The model's drift lies within 0.0008 points of the transistors' drift over the same
eleven temperatures at every corner. Its temperature law is nearly a parabola here,
because the linear term is small.

## Sources

Every figure above names its source and run. E is the extracted core with the other four
blocks of its block as schematics (transistors with estimated wire loads between and inside them), L
is the extracted core alone, and no figure comes from the model except in the model's
own table.

| Run | What was run |
|---|---|
| R1 | `signoff run signoff/skybiasgen.toml` on commit 9cee76f, which ended in SIGNOFF PASS |
| R2 | `signoff run signoff/sbg_core.toml` on the same commit, SIGNOFF PASS |
| R3 | `make crossings` on commit 2b3ef62, recorded in doc/crossings.rst (same circuits and core layout) |
| R4 | `signoff sim signoff/skybiasgen.toml noise --corner C` for each corner, on commit 9cee76f |
| R5 | `tclsh scripts/device_area.tcl`, W x L of every device summed |
| R6 | `signoff run signoff/skybiasgen.toml` from `.ci/run` on a clean clone of commit fe5c0ff, SIGNOFF PASS, whose model testbench measures its sweeps in benches/measure.tcl; every row other than the model's reads as in R1 |
| R7 | `signoff run signoff/skybiasgen_hv.toml` from `.ci/run` on a clean clone of commit 4a70ee6, SIGNOFF PASS. In the same run every figure of the 1.2 V block's values.csv equals, to its last digit, that of a `signoff run signoff/skybiasgen.toml` on commit fa293ff (the circuits and testbenches of fe5c0ff), made before the testbenches were shared |
| R8 | `make -o extract crossings-hv` on the tree of commit 4a70ee6, and its 30 mismatch seeds again with the thick-oxide mismatch models, recorded in doc/crossings.rst |
| R9 | `signoff sim signoff/skybiasgen_hv.toml noise --corner C` for each corner, on the circuits and testbenches of commit 4a70ee6 |
| R10 | `tclsh scripts/device_area.tcl skybiasgen_hv`, W x L of every device summed |
