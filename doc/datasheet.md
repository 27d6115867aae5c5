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
5 % back, so the outputs drift by at most 0.16 %.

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
branch current. The OTA then settles the loop. The outputs overshoot to at most 1.36
times their final current for about 100 ns, which a next stage sees, and are within 1 %
of their final value 0.43 to 0.63 us after the PD edge. The same sense starts the block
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
| Output current, each output | corners | 9.16 | 10.01 | 11.08 | uA | X, R15 |
| Output current, each output | corners and crossings | 9.14 | 10.01 | 11.11 | uA | X, R15, R17 |
| Spread of the output current over process | corners and crossings, against tt | -8.7 | | +11.0 | % | X, R15, R17 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-3.4 | | % | X, R15 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 1.08 V, 30 seeds, every output | 8.97 | | 9.35 | uA | X, R17 |
| Output current against load voltage | tt, load diode at 0.35 V and at 0.76 V | 9.85 | | 10.03 | uA | X, R17 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.038 | 0.038 | 0.157 | % | X, R15 |
| Line, (max - min) / Iout over 1.08 to 1.32 V | corners | 0.23 | 0.43 | 0.52 | % | X, R15 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.43 | 0.49 | 0.63 | us | X, R15 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.49 | | 0.64 | us | X, R15, R17 |
| Peak output current during a wake | corners | 12.5 | 12.7 | 13.1 | uA | X, R15 |
| Peak output current over its final value | corners | 1.18 | 1.27 | 1.36 | | X, R15 |
| Peak output current over its final value | crossings and 30 seeds at ss and 0 C | 1.05 | | 1.495 | | X, R17 |
| Output current after a 100 us VDD ramp, PD low | corners | 9.16 | 10.01 | 11.08 | uA | X, R15 |
| Phase margin of the core loop | corners | 66.1 | 66.5 | 68.2 | deg | X, R15 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 61.5 | | 70.4 | deg | X, R17 |
| Loop unity-gain frequency | corners and the two crossings | 1.41 | 1.84 | 2.21 | MHz | X, R15, R17 |
| Supply current less the four outputs | corners | 35.8 | 40.1 | 45.0 | uA | X, R15 |
| Power-down supply current | ff_hot | | | 60.8 | nA | X, R15 |
| Power-down supply current | ff_hot with PD from 1.08 V logic | | | 63.7 | nA | X, R17 |
| Output current noise density, IOUT0 | 1 kHz, corners, circuits before the drift trim | 32.2 | 34.3 | 36.4 | pA/rtHz | E, R4 |
| Output current noise density, IOUT0 | 1 MHz, corners, circuits before the drift trim | 4.60 | 5.14 | 5.90 | pA/rtHz | E, R4 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 56.7 | | 84.6 | % | X, R15 |
| Core reference current, both branches fed equally | corners | 9.14 | 10.00 | 11.02 | uA | L, R2 |

The power-down current at tt and ss_cold is 1.9 nA and 0.1 nA, from the wake runs of the
model testbench in R15, which start from zero with PD high. The peak of 1.495 times the
final current at ff MOS, 0 C and worst-case passives lies just under the 1.5 that the
wakeup_peak row holds at the locked corners. The noise figures come from the schematic
blocks before the drift trim, because no row uses the noise testbench and it is not part
of the runs. The supply current at ss_cold and ff_hot comes from the same runs, at tt from
the active_current row.

The noise figures come from ngspice's .noise at an operating point taken from a 500 us
transient. A breakdown of the same analysis by device, made outside the testbench at
the three corners, puts the flicker noise of the mirror's MB and of the output device on
top at 1 kHz, and the channel thermal noise of the OTA and of MB, shaped by the loop, at
1 MHz. One rppd segment in the same ngspice gave 10.62 nV/rtHz against sqrt(4kTR) of
10.62 nV/rtHz at 27 C, so the resistors make their thermal noise.

## Curves

Output current against temperature at each corner (R15, the drift testbench, IOUT0):

![Iout against temperature](plots/iout_temperature.png)

The first wake at each corner (R15, the wakeup testbench, IOUT0):

![Wake-up](plots/wakeup.png)

Output current against VDD at each corner (R15, the line testbench, IOUT0):

![Iout against VDD](plots/iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R15, the mismatch testbench):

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
| sbg_ota | 47.14 by 50.91 um | 2399.9 um2 | L, R16 |
| sbg_mirror | 59.32 by 30.70 um | 1821.1 um2 | L, R16 |
| sbg_startup | 197.57 by 107.66 um | 21270 um2 | L, R16 |
| sbg_outbank | 39.36 by 18.09 um | 712.0 um2 | L, R16 |
| Drawn cells together | | 34960 um2 | |
| Whole block, floorplan estimate | 347.95 by 110.76 um | 38540 um2, of which 3580 um2 is channels and spare room | |

| Column | Cells | Width |
|---|---|---|
| left | sbg_core | 79.06 um |
| channel | VA, VB | 6 um |
| middle | sbg_ota, sbg_mirror and sbg_outbank stacked from the bottom, 5 um apart | 59.32 um |
| channel | VG, VA, IBN | 6 um |
| right | sbg_startup, mirrored so that its columns face the channel | 197.57 um |

The routes between the cells in this floorplan are about 150 um for VG and for VA, 70 um
for VB, 110 um for IBN and 20 um for PD. At 0.11 fF/um (Metal2 of 0.3 um by the kit's
extraction coefficients, 18.2 aF/um2 and 34.8 aF/um of edge, with half again for vias)
they give the top's estimated loads of 17, 17, 8, 12 and 3 fF.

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
figures come from R15:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.007 | 1.139e-06 | -1.667e-07 | 5.611e-10 | 105.8 | 40.1 | 1.9 | 0.0008 % | 0.039 % |
| ss_cold | 9.1538 | -1.516e-05 | -5.954e-08 | -5.893e-10 | 136.3 | 35.8 | 0.1 | 0.0005 % | 0.157 % |
| ff_hot | 11.074 | 1.496e-05 | -1.439e-07 | 1.352e-09 | 93.7 | 45.0 | 60.8 | 0.0004 % | 0.118 % |

The model's drift lies within 0.0006 points of the transistors' drift over the same
eleven temperatures at every corner. The linear term a1 was -9.6e-05/K at tt before the
OTA trim, and -5.8e-06/K with the four other blocks as schematics.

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
| Output current, each output | corners | 9.19 | 10.07 | 11.12 | uA | E, R18 |
| Output current, each output | corners and crossings | 9.19 | 10.07 | 11.12 | uA | E, R18, R14 |
| Spread of the output current over process | corners and crossings, against tt | -8.7 | | +10.4 | % | E, R18, R14 |
| Output current with mismatch, three sigma | tt, 30 fixed seeds, IOUT0 | | +-3.7 | | % | E, R18 |
| Output current with mismatch | ss MOS, worst-case passives, 0 C, 2.97 V, 30 seeds, every output | 8.88 | | 9.49 | uA | E, R14 |
| Output current against load voltage | tt, load diode at 0.76 V and at 1.29 V | 10.05 | | 10.07 | uA | E, R14 |
| Drift, (max - min) / mean over 0 to 85 C | corners | 0.115 | 0.158 | 0.203 | % | E, R18 |
| Line, (max - min) / Iout over 2.97 to 3.63 V | corners | 0.0066 | 0.0066 | 0.0084 | % | E, R18 |
| Wake-up, PD edge to every output within 1 % | corners, two wakes each | 0.74 | 0.74 | 0.78 | us | E, R18 |
| Wake-up, PD edge to every output within 1 % | crossings, 30 seeds at ss and 0 C, MB 2.5 mV off MA | 0.74 | | 0.80 | us | E, R18, R14 |
| Peak output current during a wake | corners | 16.7 | 18.7 | 20.9 | uA | E, R18 |
| Peak output current over its final value | corners | 1.82 | 1.85 | 1.88 | | E, R18 |
| Peak output current over its final value | crossings and 30 seeds at ss and 0 C | 1.67 | | 2.10 | | E, R14 |
| Output current after a 100 us VDD ramp, PD low | corners, and ff_hot ramped to 2.97 V | 9.19 | 10.07 | 11.12 | uA | E, R18 |
| Phase margin of the core loop | corners | 63.8 | 63.8 | 68.5 | deg | E, R18 |
| Phase margin of the core loop | crossings ff at 0 C and ss at 85 C | 59.7 | | 69.4 | deg | E, R14 |
| Loop unity-gain frequency | corners and the two crossings | 1.24 | 1.50 | 1.63 | MHz | E, R18, R14 |
| Supply current less the four outputs | corners | 35.4 | 38.8 | 42.9 | uA | E, R18 |
| Power-down supply current | ff_hot | | | 7.4 | nA | E, R18 |
| Output current noise density, IOUT0 | 1 kHz, corners, circuits before the drift trim | 11.6 | 12.4 | 13.7 | pA/rtHz | E, R9 |
| Output current noise density, IOUT0 | 1 MHz, corners, circuits before the drift trim | 3.96 | 4.27 | 4.72 | pA/rtHz | E, R9 |
| Kick release, share of the final branch current | 0 and 85 C, three-sigma shifts summed | 55.9 | | 83.8 | % | E, R18 |

The power-down current at tt and ss_cold is 1.1 nA and 0.5 nA, and the supply current at
ss_cold and ff_hot 35.4 and 42.9 uA, from the wake runs of the model testbench in R18. The
wake overshoots to 1.82 to 1.88 times the final current for about 100 ns, as the curve
below shows, which misses the 1.5 of the wakeup_peak row (pending). At ff MOS, 0 C and worst-case passives the peak is 2.10 and the wake-up 0.76 us,
which was 1.22 us with the kick of 36 units.

### Curves

Output current against temperature at each corner (R18, the drift testbench, IOUT0):

![Iout against temperature, 3.3 V variant](plots/hv_iout_temperature.png)

The first wake at each corner (R18, the wakeup testbench, IOUT0):

![Wake-up, 3.3 V variant](plots/hv_wakeup.png)

Output current against VDD at each corner (R18, the line testbench, IOUT0):

![Iout against VDD, 3.3 V variant](plots/hv_iout_vdd.png)

The 30 fixed-seed mismatch samples of IOUT0 at tt, sorted (R18, the mismatch testbench):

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
from R18:

| Corner | I0 (uA) | a1 (1/K) | a2 (1/K2) | a3 (1/K3) | tau (ns) | iactive (uA) | ipd (nA) | Worst error | Model drift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.065 | 4.440e-06 | -5.631e-07 | 3.199e-10 | 160.5 | 38.8 | 1.1 | 0.0002 % | 0.158 % |
| ss_cold | 9.2023 | 2.028e-05 | -5.643e-07 | 2.499e-10 | 169.3 | 35.4 | 0.5 | 0.0001 % | 0.115 % |
| ff_hot | 11.138 | -5.482e-06 | -5.571e-07 | 8.340e-10 | 162.2 | 42.9 | 7.5 | 0.0008 % | 0.204 % |

The model's drift lies within 0.0009 points of the transistors' drift over the same
eleven temperatures at every corner. Its temperature law is nearly a parabola here,
because the linear term is small.

## Sources

Every figure above names its source and run. X is all five blocks extracted, with
estimated wire loads between them. E is the extracted core with the other four blocks
of its block as schematics (transistors with estimated wire loads between and inside
them), the variant's source. L is a drawn block's extraction alone, and no figure comes
from the model except in the model's own table.

| Run | What was run |
|---|---|
| R2 | `signoff run signoff/sbg_core.toml` on commit 9cee76f, SIGNOFF PASS; the core is unchanged since, and the `.ci/run` of R15 gave the same core_current and area |
| R4 | `signoff sim signoff/skybiasgen.toml noise --corner C` for each corner, on commit 9cee76f |
| R9 | `signoff sim signoff/skybiasgen_hv.toml noise --corner C` for each corner, on the circuits and testbenches of commit 4a70ee6 |
| R10 | `tclsh scripts/device_area.tcl skybiasgen_hv`, W x L of every device summed |
| R11 | `signoff run signoff/skybiasgen.toml` from `.ci/run` on a clean clone of commit 05678fa, SIGNOFF PASS |
| R12 | `signoff run signoff/skybiasgen_hv.toml` from the same `.ci/run`, SIGNOFF OPEN with the row wakeup_peak pending |
| R13 | `make crossings` on the tree of commit 05678fa (its circuits and testbenches), recorded in doc/crossings.rst |
| R14 | `make -o extract crossings-hv` on the same tree, beside R13, recorded in doc/crossings.rst |
| R15 | `signoff run signoff/skybiasgen.toml` from `.ci/run` on a clean clone of commit c064a42, SIGNOFF PASS, on all five extractions |
| R16 | `signoff run signoff/sbg_blocks.toml` from the same `.ci/run`, SIGNOFF PASS |
| R17 | `make crossings` on the circuits and testbenches of commit c064a42, all five blocks extracted, recorded in doc/crossings.rst |
| R18 | `signoff run signoff/skybiasgen_hv.toml` from the `.ci/run` of R15, SIGNOFF OPEN with the row wakeup_peak pending; every figure equal to R12's but the mismatch (0.0125 against 0.0160), because the 1.2 V blocks' new dummies change what each fixed seed draws for the variant too (with the 1.2 V circuit files of bb4f37c put back, `signoff sim signoff/skybiasgen_hv.toml mismatch --corner tt` gave 0.0160 again) |
