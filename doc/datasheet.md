# skybiasgen datasheet

skybiasgen is a 10 uA temperature-stable bias current reference in IHP SG13G2 for a
radio SoC. It wakes from power-down to within 1 % of its final current in about 0.5 us,
so the PLL and VCO that it biases can be duty-cycled with it. Four PMOS outputs each
source 10 uA into the diode-connected NMOS input of a next stage. A 3.3 V variant,
skybiasgen_hv, serves an I/O domain and has its own section below.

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
5 % back, so the outputs drift by at most 0.23 %.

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
falls through VDD/2, a pre-pull of 7 to 14 uA takes the mirror gate to just above the
units' threshold, and a weaker kick then pulls it on until the npn carry 20 % of the
branch current. The OTA then settles the loop. The outputs overshoot to at most 1.35
times their final current for about 100 ns, which a next stage sees, and are within 1 %
of their final value 0.48 to 0.62 us after the PD edge. The same sense starts the block
when VDD ramps up with PD held low.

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
| Output current, each output | corners | 9.26 | 10.11 | 11.19 | uA | E, R11 |
| Output current, each output | corners and crossings | 9.23 | 10.11 | 11.22 | uA | E, R11, R13 |
| Spread of the output current over process | corners and crossings, against tt | -8.7 | | +11.0 | % | E, R11, R13 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-4.3 | | % | E, R11 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 1.08 V, 30 seeds, every output | 9.01 | | 9.51 | uA | E, R13 |
| Output current against load voltage | tt, load diode at 0.35 V and at 0.76 V | 9.95 | | 10.13 | uA | E, R13 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.068 | 0.080 | 0.227 | % | E, R11 |
| Line, (max - min) / Iout over 1.08 to 1.32 V | corners | 0.27 | 0.47 | 0.56 | % | E, R11 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.48 | 0.48 | 0.62 | us | E, R11 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.48 | | 0.68 | us | E, R11, R13 |
| Peak output current during a wake | corners | 12.5 | 12.8 | 12.8 | uA | E, R11 |
| Peak output current over its final value | corners | 1.13 | 1.27 | 1.35 | | E, R11 |
| Peak output current over its final value | crossings and 30 seeds at ss and 0 C | 1.03 | | 1.55 | | E, R13 |
| Output current after a 100 us VDD ramp, PD low | corners | 9.26 | 10.11 | 11.19 | uA | E, R11 |
| Phase margin of the core loop | corners | 66.5 | 67.1 | 68.9 | deg | E, R11 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 62.4 | | 71.1 | deg | E, R13 |
| Loop unity-gain frequency | corners and the two crossings | 1.44 | 1.88 | 2.26 | MHz | E, R11, R13 |
| Supply current less the four outputs | corners | 35.8 | 40.2 | 45.3 | uA | E, R11 |
| Power-down supply current | ff_hot | | | 74.1 | nA | E, R11 |
| Power-down supply current | ff_hot with PD from 1.08 V logic | | | 77.0 | nA | E, R13 |
| Output current noise density, IOUT0 | 1 kHz, corners, circuits before the drift trim | 32.2 | 34.3 | 36.4 | pA/rtHz | E, R4 |
| Output current noise density, IOUT0 | 1 MHz, corners, circuits before the drift trim | 4.60 | 5.14 | 5.90 | pA/rtHz | E, R4 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 56.1 | | 83.7 | % | E, R11 |
| Core reference current, both branches fed equally | corners | 9.14 | 10.00 | 11.02 | uA | L, R2 |

The power-down current at tt and ss_cold is 2.9 nA and 0.3 nA, from the wake runs of the
model testbench in R11, which start from zero with PD high. The peak of 1.55 times the final
current at ff MOS, 0 C and worst-case passives is above the 1.5 that the wakeup_peak row
holds at the locked corners. The noise figures were not run again on the trimmed
circuits, because no row uses the noise testbench and it is not part of the runs. The supply current at
ss_cold and ff_hot comes from the same runs, at tt from the active_current row.

The noise figures come from ngspice's .noise at an operating point taken from a 500 us
transient. A breakdown of the same analysis by device, made outside the testbench at
the three corners, puts the flicker noise of the mirror's MB and of the output device on
top at 1 kHz, and the channel thermal noise of the OTA and of MB, shaped by the loop, at
1 MHz. One rppd segment in the same ngspice gave 10.62 nV/rtHz against sqrt(4kTR) of
10.62 nV/rtHz at 27 C, so the resistors make their thermal noise.

## Curves

Output current against temperature at each corner (R11, the drift testbench, IOUT0):

![Iout against temperature](plots/iout_temperature.png)

The first wake at each corner (R11, the wakeup testbench, IOUT0):

![Wake-up](plots/wakeup.png)

Output current against VDD at each corner (R11, the line testbench, IOUT0):

![Iout against VDD](plots/iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R11, the mismatch testbench):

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
| sbg_ota, sbg_mirror, sbg_startup and sbg_outbank | 4293.1 um2 of devices, an estimate before spacing and routing; 2096 um2 of it is the start-up cell's kick resistor | R5 |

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
figures come from R11:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.111 | -5.830e-06 | -1.529e-07 | 4.834e-10 | 104.7 | 40.2 | 2.9 | 0.0007 % | 0.081 % |
| ss_cold | 9.2514 | -2.386e-05 | -3.119e-08 | -7.317e-10 | 133.8 | 35.8 | 0.3 | 0.0006 % | 0.227 % |
| ff_hot | 11.186 | 9.024e-06 | -1.362e-07 | 1.273e-09 | 111.5 | 45.3 | 74.1 | 0.0004 % | 0.068 % |

The model's drift lies within 0.0007 points of the transistors' drift over the same
eleven temperatures at every corner. The linear term a1 was -9.6e-05/K at tt before the
OTA trim.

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
takes VG quickly to just above the units' threshold, then a kick through 108 rppd units
takes over until the npn carry 20 % of the branch current. The comparator has a PMOS input
pair, and it and its second stage take their bias from VG, so nothing of the cell draws
current in power-down.

The unit's gm/Id and the kick current come from single-device probes and from the start-up
cell's own testbench, made while the blocks were designed and not kept. The kick was 8.0,
10.1 and 12.6 uA at ss_cold, tt and ff_hot with VG held 0.8 V below VDD, when it had 36
units. The kick of 108 units was not measured on its own; its resistance is three times
that.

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
| Output current, each output | corners | 9.19 | 10.07 | 11.12 | uA | E, R12 |
| Output current, each output | corners and crossings | 9.19 | 10.07 | 11.12 | uA | E, R12, R14 |
| Spread of the output current over process | corners and crossings, against tt | -8.7 | | +10.4 | % | E, R12, R14 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-4.8 | | % | E, R12 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 2.97 V, 30 seeds, every output | 8.88 | | 9.49 | uA | E, R14 |
| Output current against load voltage | tt, load diode at 0.76 V and at 1.29 V | 10.05 | | 10.07 | uA | E, R14 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.115 | 0.158 | 0.203 | % | E, R12 |
| Line, (max - min) / Iout over 2.97 to 3.63 V | corners | 0.0066 | 0.0066 | 0.0084 | % | E, R12 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.74 | 0.74 | 0.78 | us | E, R12 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.74 | | 0.80 | us | E, R12, R14 |
| Peak output current during a wake | corners | 16.7 | 18.7 | 20.9 | uA | E, R12 |
| Peak output current over its final value | corners | 1.82 | 1.85 | 1.88 | | E, R12 |
| Peak output current over its final value | crossings and 30 seeds at ss and 0 C | 1.67 | | 2.10 | | E, R14 |
| Output current after a 100 us VDD ramp, PD low | corners, and ff_hot ramped to 2.97 V | 9.19 | 10.07 | 11.12 | uA | E, R12 |
| Phase margin of the core loop | corners | 63.8 | 63.8 | 68.5 | deg | E, R12 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 59.7 | | 69.4 | deg | E, R14 |
| Loop unity-gain frequency | corners and the two crossings | 1.24 | 1.50 | 1.63 | MHz | E, R12, R14 |
| Supply current less the four outputs | corners | 35.4 | 38.8 | 42.9 | uA | E, R12 |
| Power-down supply current | ff_hot | | | 7.4 | nA | E, R12 |
| Output current noise density, IOUT0 | 1 kHz, corners, circuits before the drift trim | 11.6 | 12.4 | 13.7 | pA/rtHz | E, R9 |
| Output current noise density, IOUT0 | 1 MHz, corners, circuits before the drift trim | 3.96 | 4.27 | 4.72 | pA/rtHz | E, R9 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 55.9 | | 83.8 | % | E, R12 |

The power-down current at tt and ss_cold is 1.1 nA and 0.5 nA, and the supply current at
ss_cold and ff_hot 35.4 and 42.9 uA, from the wake runs of the model testbench in R12. The
wake overshoots to 1.82 to 1.88 times the final current for about 100 ns, as the curve
below shows, which misses the 1.5 of the wakeup_peak row (pending). At ff MOS, 0 C and worst-case passives the peak is 2.10 and the wake-up 0.76 us,
which was 1.22 us with the kick of 36 units.

### Curves

Output current against temperature at each corner (R12, the drift testbench, IOUT0):

![Iout against temperature, 3.3 V variant](plots/hv_iout_temperature.png)

The first wake at each corner (R12, the wakeup testbench, IOUT0):

![Wake-up, 3.3 V variant](plots/hv_wakeup.png)

Output current against VDD at each corner (R12, the line testbench, IOUT0):

![Iout against VDD, 3.3 V variant](plots/hv_iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R12, the mismatch testbench):

![Mismatch spread, 3.3 V variant](plots/hv_mismatch.png)

`make plots` writes these with the 1.2 V block's curves, from the last `signoff run
signoff/skybiasgen_hv.toml`.

### Area

| Part | Area | Source |
|---|---|---|
| sbg_core, drawn, shared with the 1.2 V block | 8756.7 um2 (79.06 by 110.76 um) | L, R2 |
| sbg_ota_hv, sbg_mirror_hv, sbg_startup_hv and sbg_outbank_hv | 9103.4 um2 of devices, an estimate before spacing and routing; 2830 um2 of it is the start-up cell's kick resistor | R10 |

The OTA holds 118 rppd segments for its degeneration and its tail, and 3525 um2 of the
devices' area is the OTA's.

### Model

The same module, skybiasgen_va, serves the variant. The model testbench fits it at the
variant's corners, at the same temperatures as for the 1.2 V block. These figures come
from R12:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.065 | 4.440e-06 | -5.631e-07 | 3.199e-10 | 160.5 | 38.8 | 1.1 | 0.0002 % | 0.158 % |
| ss_cold | 9.2023 | 2.028e-05 | -5.643e-07 | 2.499e-10 | 169.3 | 35.4 | 0.5 | 0.0001 % | 0.115 % |
| ff_hot | 11.138 | -5.482e-06 | -5.571e-07 | 8.340e-10 | 162.2 | 42.9 | 7.5 | 0.0008 % | 0.204 % |

The model's drift lies within 0.0009 points of the transistors' drift over the same
eleven temperatures at every corner. Its temperature law is nearly a parabola here,
because the linear term is small.

## Sources

Every figure above names its source and run. E is the extracted core with the other four
blocks of its block as schematics (transistors with estimated wire loads between and inside them), L
is the extracted core alone, and no figure comes from the model except in the model's
own table.

| Run | What was run |
|---|---|
| R2 | `signoff run signoff/sbg_core.toml` on commit 9cee76f, SIGNOFF PASS; the core is unchanged since, and the `.ci/run` of R11 gave the same core_current and area |
| R4 | `signoff sim signoff/skybiasgen.toml noise --corner C` for each corner, on commit 9cee76f |
| R5 | `tclsh scripts/device_area.tcl`, W x L of every device summed |
| R9 | `signoff sim signoff/skybiasgen_hv.toml noise --corner C` for each corner, on the circuits and testbenches of commit 4a70ee6 |
| R10 | `tclsh scripts/device_area.tcl skybiasgen_hv`, W x L of every device summed |
| R11 | `signoff run signoff/skybiasgen.toml` from `.ci/run` on a clean clone of commit 05678fa, SIGNOFF PASS |
| R12 | `signoff run signoff/skybiasgen_hv.toml` from the same `.ci/run`, SIGNOFF OPEN with the row wakeup_peak pending |
| R13 | `make crossings` on the tree of commit 05678fa (its circuits and testbenches), recorded in doc/crossings.rst |
| R14 | `make -o extract crossings-hv` on the same tree, beside R13, recorded in doc/crossings.rst |
