# skybiasgen

skybiasgen is a 10 uA temperature-stable bias current reference in IHP SG13G2 for a
radio SoC. It wakes from power-down to within 1 % of its final current in under 2 us,
so the PLL and VCO that it biases can be duty-cycled with it. Four PMOS outputs each
source 10 uA into the diode-connected NMOS input of a next stage.

The core is a Banba ratiometric reference. Two npn13G2 branches at 1:8 (QA of 8 units,
QB of 64) are each shunted by an rppd resistor Rb, and QB has Ra in series. One
NMOS-input OTA forces the branch nodes VA and VB equal through a PMOS mirror, so each
branch carries dVBE/Ra plus VBE/Rb. Zero current is a second stable state, so a start-up
cell kicks VG down at every wake and on a VDD ramp, senses when the npn conduct, and
then lets go. Each block's OTA pair is a little unequal on purpose, which trims the
outputs' drift to 0.23 % at most.

```
  PD ──► sbg_startup ──────────────┐ VG (kick, power-down pull-up)
         PD buffer, kick, sense    │
           ▲ VA         │ IBN      ▼
           │            │      sbg_mirror ──────────► sbg_outbank ──► IOUT0..IOUT3
           │            │      MA   MB   MC              4 units of MA
           │            │       │    │    └── IBN ──► sbg_ota (tail)
           │            │       ▼    ▼                 INN ◄── VA
           └──────────── sbg_core VA   VB              INP ◄── VB
                         QA+RbA  Ra+QB+RbB             OUT ──► VG
```

skybiasgen_hv is the same reference for a 3.3 V I/O domain (2.97 to 3.63 V). It keeps the
drawn core and builds the other four blocks in the kit's thick-oxide devices. Its OTA has
a PMOS input pair, because VA and VB sit at one VBE, and its start-up cell takes its
bias from VG. The start-up cells of both blocks pre-pull VG to just above the units'
threshold before a weak kick, which bounds the outputs' overshoot.

```
  PD ──► sbg_startup_hv ───────────┐ VG (pre-pull, kick, power-down pull-up)
         PD buffer, kick, sense    │
           ▲ VA                    ▼
           │                 sbg_mirror_hv ────────► sbg_outbank_hv ──► IOUT0..IOUT3
           │                 MA   MB   MC              4 units of MA
           │                  │    │    └── TAIL ──► sbg_ota_hv (PMOS pair)
           │                  ▼    ▼                 INN ◄── VA
           └──────────── sbg_core VA   VB            INP ◄── VB
                                                     OUT ──► VG
```

## Ports

Both blocks have the same ports.

| Port | Direction | skybiasgen | skybiasgen_hv |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | 2.97 to 3.63 V |
| VSS | supply | ground | ground |
| PD | input | power-down, active high, from logic on its own supply (1.08 to 1.32 V) | power-down, active high, from logic of the same 3.3 V domain |
| IOUT0 to IOUT3 | output | 10 uA each, sourced into a diode-connected NMOS (0.35 to 0.75 V) | 10 uA each, sourced into a diode-connected thick-oxide NMOS (0.8 to 1.3 V) |

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| sbg_core | VA VB VSS | QA of 8 and QB of 64 unit npn13G2 with a dummy ring, RbA and RbB of 16 unit rppd segments, Ra of 2; drawn by scripts/draw_core.py, netlist written by scripts/gen_core.tcl, both from the counts in scripts/sbg_core.units |
| sbg_ota | INP INN OUT IBN VDD VSS | one-stage OTA, NMOS pair of 80 and 84.8 um2 (xm2 6 % wider for its drift trim), PMOS load, tail mirrored from the IBN diode |
| sbg_mirror | VG VA VB IBN VDD | MA and MB (16/2 um), MC of half a unit into IBN, 1 pF cap_cmim from VG to VDD |
| sbg_startup | PD VG VA IBN VDD VSS | PD buffer, power-down pulls, half-unit branch copy into a replica of two Rb, comparator with a rail-to-rail second stage, a pre-pull of VG stopped by a VG detector, kick through 80 rppd units |
| sbg_outbank | VG IOUT0 IOUT1 IOUT2 IOUT3 VDD | four PMOS units at 15.1/16 of MA's width, dummies at both ends |
| skybiasgen | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 | top level, skybiasgen_open with its loop closed |
| skybiasgen_open | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG | the blocks and the estimated wire loads between them, with the loop open between the OTA output (OUT) and VG; skybiasgen ties the two, and the loop testbench probes between them |

The 3.3 V variant shares sbg_core and has blocks of its own.

| Cell | Ports | Contents |
|---|---|---|
| sbg_ota_hv | INP INN OUT TAIL VDD VSS | current-mirror OTA: PMOS pair of about 160 um2 a device (xm1 1.5 % wider for its drift trim) behind a tail resistor, NMOS loads and mirrors degenerated with rppd and cascoded, PMOS output mirror, clamps for overload |
| sbg_mirror_hv | VG VA VB TAIL VDD | MA and MB (64/2 um in eight fingers), MC of half a unit into TAIL, 1 pF cap_cmim from VG to VDD |
| sbg_startup_hv | PD VG VA VDD VSS | PD buffer, VG pull-up, half-unit branch copy into a replica of two Rb, PMOS-input comparator with a rail-to-rail second stage, both biased from VG, a pre-pull of VG, kick through 108 rppd units |
| sbg_outbank_hv | VG IOUT0 IOUT1 IOUT2 IOUT3 VDD | four thick-oxide units equal to MA, dummies at both ends |
| skybiasgen_hv | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 | top level, skybiasgen_hv_open with its loop closed |
| skybiasgen_hv_open | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG | the blocks and their estimated wire loads, with the loop open between OUT and VG |

Neither block has logic. PD is a level that a transistor-level buffer in the start-up
cell receives, and the kick is analog, so there is no logic testbench, reset test in
Icarus, OpenROAD flow or logic fault.

While PD is high, VG is held at VDD and IBN at VSS, so no branch conducts, and the sense
is reset to "npn off". When PD falls, a pre-pull takes VG to just above the units' threshold and a weak kick
pulls it on until the npn carry 20 % of
the branch current, which is 60 % (85 C) to 77 % (0 C) of the final current, clear of the
dead zone in which both npn are off and the OTA sees no error. The OTA then settles VB
onto VA. The same sense asserts the kick at zero current with PD low, so the block also
starts on a VDD ramp.

## Layout of the core

sbg_core is drawn by scripts/draw_core.py with the kit's PCells and measures 79.06 by
110.76 um (8756.7 um2, the figure sbg_core.area_um2 of `signoff run signoff/sbg_core.toml`).
The other four blocks of either block are not drawn yet.

![sbg_core](doc/sbg_core.png)

The npn array holds 10 rows of 11 units abutted at the PCell's outline: 72 active units
in 8 rows of 9 and a ring of 38 dummies. The 8 QA units sit at the corners of two
rectangles about the array's centre, so QA and QB share one centroid in both axes. Each
unit joins its collector and base in Metal1 beside the emitter, every emitter row is a
Metal2 rail on VSS, and VA and VC leave each column in Metal3 for two Metal4 buses below
the resistor row.

The resistor row holds 36 segments of 1 by 26.2 um at a 2 um pitch. RbA and RbB are
interleaved in ABBA groups, the two Ra segments sit at the centre, and one dummy sits at
each end. Each chain is joined segment to segment at alternating ends by Metal1 straps
that nest, so no strap crosses another. A ring of ptap on VSS surrounds the array and the
row. VA, VB and VSS are labelled on metal; VC stays internal.

Before it writes build/gds/sbg_core.gds, the script checks its placement map and stops
if the unit counts differ from scripts/sbg_core.units or the QA and QB centroids differ,
because matching is invisible to DRC, LVS and simulation. A change of the counts in that
file redraws the core and rewrites circuits/sbg_core.spice.

The extraction (capacitance only, 359 fF of wiring, the figure sbg_core.wiring_fF of the
same run, read net by net from build/extracted/sbg_core.spice) puts 46 fF on VA, of which 23 fF is
to VC, 5 fF on VB and 153 fF on VC (129 fF of it to VSS), whose Metal3 runs up nine
columns of the array. The schematic's estimates were 20, 20 and 10 fF.

## Results

The rows of signoff/skybiasgen.toml and signoff/skybiasgen_hv.toml simulate the extracted
core with the other four blocks of each block as schematics (transistors with estimated
wire loads). core_current is the drawn core alone in signoff/sbg_core.toml. Every figure
comes from the `.ci/run` on a clean clone of commit 05678fa, in which sbg_core and
skybiasgen ended in SIGNOFF PASS and skybiasgen_hv in SIGNOFF OPEN with its wakeup_peak
row pending. doc/datasheet.md holds the same figures with the crossings, the noise and
the model's coefficients.

signoff's own table and values.csv label the rows of both block configurations
"schematic", and its notes name the four other blocks as simulated from their SPICE
netlists. The netlists of every run of those configurations (decks and the model
testbench) hold the extracted sbg_core.

### 1.2 V block

Corners: tt (1.2 V, 27 C), ss_cold (ss MOS, worst-case passives and npn, 1.08 V, 0 C),
ff_hot (ff MOS, best-case passives and npn, 1.32 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot | Core |
|---|---|---|---|---|---|
| Core reference current (core_current) | 8.5 to 11.5 uA | 9.995 uA | 9.136 uA | 11.02 uA | extracted, alone |
| Iout, each output (iout_typ, iout) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.11 uA | 9.26 uA | 11.19 uA | extracted |
| Wake-up to 1 %, worse of two wakes (wakeup) | 2 us (1 us stretch) | 0.48 us | 0.62 us | 0.52 us | extracted |
| Peak output current in a wake over its final value (wakeup_peak, own row) | 1.5 (1.2 stretch) | 1.27 | 1.35 | 1.13 | extracted |
| Drift over 0 to 85 C (drift, drift_flat own row) | 2.5 % (0.3 % own row, 1 % stretch at tt) | 0.080 % | 0.227 % | 0.068 % | extracted |
| Line, VDD 1.08 to 1.32 V (line) | 1.5 % | 0.47 % | 0.56 % | 0.27 % | extracted |
| Mismatch, IOUT0, 30 samples (mismatch) | sigma/mean 0.02 | 0.0144 | | | extracted |
| Phase margin (phase_margin) | 50 deg | 67.1 deg | 66.5 deg | 68.9 deg | extracted |
| Power-down current (pd_current) | 100 nA at ff_hot | | | 74.1 nA | extracted |
| Active current less outputs (active_current) | 50 uA at tt | 40.2 uA | | | extracted |
| Start-up on a 100 us VDD ramp, PD low (startup) | 8.5 to 11.5 uA | 10.11 uA | 9.26 uA | 11.19 uA | extracted |
| Kick release, earliest at 85 C with three-sigma shifts (release_low, own row) | at least 55 % | 56.1 % | 56.1 % | 56.2 % | extracted |
| Kick release, latest at 0 C with three-sigma shifts (release_high, own row) | at most 85 % | 82.6 % | 83.7 % | 82.5 % | extracted |
| Wake-up with MB 2.5 mV off MA (wakeup_imbalance, own row) | 2 us | | 0.62 us | | extracted |
| Model against transistors, worst of six temperatures outside the fit (model) | 1 % | 0.0007 % | 0.0006 % | 0.0004 % | extracted |
| Model drift over 0 to 85 C (model_drift, own row) | 2.5 % | 0.081 % | 0.227 % | 0.068 % | extracted |
| Model Iout at the corner's temperature (model_iout_typ, model_iout, own rows) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.11 uA | 9.26 uA | 11.19 uA | extracted |
| Model drift against the transistors' drift (model_drift_gap, own row) | 0.2 points | 0.0007 | 0.0000 | 0.0005 | extracted |

The stretch wakeup_peak_low (1.2) is missed at tt and ss_cold.

### 3.3 V variant

Corners: tt (3.3 V, 27 C), ss_cold (ss MOS, worst-case passives and npn, 2.97 V, 0 C),
ff_hot (ff MOS, best-case passives and npn, 3.63 V, 85 C), with PD from logic of the
same supply.

| Row | Limit | tt | ss_cold | ff_hot | Core |
|---|---|---|---|---|---|
| Iout, each output (iout_typ, iout) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.07 uA | 9.19 uA | 11.12 uA | extracted |
| Wake-up to 1 %, worse of two wakes (wakeup) | 2 us (1 us stretch) | 0.74 us | 0.78 us | 0.75 us | extracted |
| Peak output current in a wake over its final value (wakeup_peak, own row, pending) | 1.5 (1.2 stretch) | 1.85 | 1.82 | 1.88 | extracted |
| Drift over 0 to 85 C (drift, drift_flat own row) | 2.5 % (0.3 % own row, 1 % stretch at tt) | 0.158 % | 0.115 % | 0.203 % | extracted |
| Line, VDD 2.97 to 3.63 V (line) | 1.5 % | 0.0066 % | 0.0084 % | 0.0084 % | extracted |
| Mismatch, IOUT0, 30 samples (mismatch) | sigma/mean 0.02 | 0.0160 | | | extracted |
| Phase margin (phase_margin) | 50 deg | 63.8 deg | 66.7 deg | 68.5 deg | extracted |
| Power-down current (pd_current) | 100 nA at ff_hot | | | 7.4 nA | extracted |
| Active current less outputs (active_current) | 50 uA at tt | 38.8 uA | | | extracted |
| Start-up on a 100 us VDD ramp, PD low (startup) | 8.5 to 11.5 uA | 10.07 uA | 9.19 uA | 11.12 uA | extracted |
| Start-up on a ramp to 2.97 V at ff_hot, PD low (startup_hot_low, own row) | 8.5 to 11.5 uA | | | 11.12 uA | extracted |
| Kick release, earliest at 85 C with three-sigma shifts (release_low, own row) | at least 55 % | 55.9 % | 56.0 % | 55.9 % | extracted |
| Kick release, latest at 0 C with three-sigma shifts (release_high, own row) | at most 85 % | 83.7 % | 83.8 % | 83.6 % | extracted |
| Wake-up with MB 2.5 mV off MA (wakeup_imbalance, own row) | 2 us | | 0.80 us | | extracted |
| Model against transistors, worst of six temperatures outside the fit (model) | 1 % | 0.0002 % | 0.0001 % | 0.0008 % | extracted |
| Model drift over 0 to 85 C (model_drift, own row) | 2.5 % | 0.158 % | 0.115 % | 0.204 % | extracted |
| Model Iout at the corner's temperature (model_iout_typ, model_iout, own rows) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.07 uA | 9.19 uA | 11.12 uA | extracted |
| Model drift against the transistors' drift (model_drift_gap, own row) | 0.2 points | 0.0002 | 0.0000 | 0.0009 | extracted |

The variant's wakeup_peak row stands in signoff/pending: three attempts, recorded in the
row's out_of_reach and in doc/failures.rst, did not bring the peak under 1.5 with the
wake inside 1 us. The planted fault hv_ota_inputs_swapped (the OTA's inputs swapped in
the top) is caught on iout_typ. The row startup_hot_low keeps the case in which the
crossing runs found the variant locked at 143 uA.

### What moved with the drift trims and the weaker kicks

Against the runs recorded before (clean clone of 2112b40), the 1.2 V block's drift fell
to a quarter or less (0.86, 0.95 and 0.72 % before) and the variant's by about a third
(0.26, 0.17 and 0.32 % before), because each OTA pair is now a little unequal and the
1.2 V output units are 15.1/16 of MA. The 1.2 V block's output current
moved by -0.1 to +0.7 % and its active current by +2.2 uA, from the 5 % more branch
current that its trim draws, and the variant's output current rose by 0.7 to 0.9 %. The
peak over the final current fell from 2.56 to 2.65 to 1.13 to 1.35 (1.2 V) and from 2.71
to 3.25 to 1.82 to 1.88 (variant), the earlier figures from the scratch runs of
doc/failures.rst, at the cost of wake-up
times of 0.48 to 0.62 us (0.38 to 0.53 before) and 0.74 to 0.78 us (0.51 to 0.72 before).
The release tap of the 1.2 V block moved from 25.5 to 24.5 of 32 replica segments to keep
the window inside 55 to 85 %. The mismatch figures moved from 0.0129 to 0.0144 and from
0.0136 to 0.0160. The new and changed devices also change what each fixed seed draws,
and how much of the move comes from that was not separated. Both figures stay inside
0.02, and the variant's 0.016 is above the plan's 0.015 goal.

That `.ci/run` took 14 minutes, and its values.csv of both block configurations equal,
figure by figure, those of the `signoff run` of each made on the same circuits in the
working tree before the commit.

The crossings that the locked corners leave out are recorded for both blocks in
doc/crossings.rst.
Open items are listed in signoff/pending.

## Using it

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with the PDK's OSDI models,
KLayout with the PDK's PCell library, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS
is signed off; while rows stand in signoff/pending the run ends in SIGNOFF OPEN.

Run the wake-up testbench of the 1.2 V block at the typical corner:

    make

The same testbench of the 3.3 V variant runs with `signoff sim signoff/skybiasgen_hv.toml
wakeup --corner tt`. Every testbench serves both blocks. benches/fixture.spice holds the
block under test with its PD driver and next-stage loads, and each configuration picks
its block through its own include, benches/select_skybiasgen.spice or
benches/select_skybiasgen_hv.spice, which sets the parameter block_hv.

Install what CI uses and run the tests (`make test`: rebuild the core netlist and the
core's GDS, run the tests of the project's own measurements, run `signoff run` on each
configuration in signoff/, print signoff/pending):

    .ci/run

`make gds` draws the core into build/gds/sbg_core.gds, `make figures` renders it to
doc/sbg_core.png, and `make extract` writes its extracted netlist to
build/extracted/sbg_core.spice. `make crossings` and `make crossings-hv` extract the
core and repeat the recorded crossing runs of each block on it, in about 15 and 20
minutes. `make plots` draws the datasheet's curves of both blocks into doc/plots from the
last `signoff run` of signoff/skybiasgen.toml and signoff/skybiasgen_hv.toml, and installs
gnuplot where it is missing.

## Model

models/skybiasgen.va gives each output as a cubic in temperature times a first-order
wake state, and the VDD current as the active current times that state plus the
power-down current. benches/model.tcl, a command testbench, fits it at each corner from
the transistors (settled wakes at five temperatures and the wake-up time), compiles it
with OpenVAF into its run folder, and compares it with the transistors at six other
temperatures from 0 to 85 C. Because the fit follows a faulty circuit, the model's own
drift and current are held to the specification's limits as well, and the planted fault
wide_output_units (output units 10 % wider) is caught on model_iout_typ. The same module
and testbench serve the 3.3 V variant at its own corners. The datasheet lists the fitted
coefficients of both blocks.

## Measurements and their tests

The settling time, the peak over the final value, the drift and line spans, the fit and
the model's worst error are measured in Tcl, in benches/measure.tcl. The post script benches/post.tcl of the
wakeup, wakeup_imbalance, drift and line testbenches and the model testbench use it, and
tests/measure_test.tcl runs it on the signals in tests/cases, each with a known answer,
unequal values in both orders where a worst is picked, and missing or garbled input. A
case that fails and is listed in tests/misses is reported as a listed miss and does not
fail `make test`.

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a file, hand-written except sbg_core.spice; the variant's blocks end in _hv |
| scripts/sbg_core.units | the core's unit counts, read by both generators below |
| scripts/gen_core.tcl | writes circuits/sbg_core.spice |
| scripts/draw_core.py | draws the core into build/gds/sbg_core.gds (KLayout) |
| scripts/render_block.py | renders each drawn block's GDS to doc/sbg_NAME.png (KLayout) |
| scripts/crossing.tcl | runs a testbench at a corner pairing that signoff/ does not list |
| benches/ | ngspice testbenches, one for each transistor row, shared by both blocks |
| benches/fixture.spice, benches/select_*.spice | the block under test with its driver and loads, and the includes by which each configuration picks its block |
| benches/measure.tcl, benches/post.tcl | the project's measurements, and the post script of the transient testbenches |
| benches/model.tcl | the model testbench |
| models/skybiasgen.va | the Verilog-A model |
| scripts/plot_datasheet.tcl | draws doc/plots from the last sign-off run of either block (gnuplot) |
| scripts/device_area.tcl | sums the device area of the blocks that are not drawn, of either block |
| tests/measure_test.tcl, tests/cases/ | tests of the measurements and their inputs (some written by tests/cases/generate.tcl) |
| signoff/ | the locked limits, the three configurations (skybiasgen, skybiasgen_hv, sbg_core), and the pending list; sbg_blocks.limits.toml waits for the drawn blocks |
| tests/faults/ | planted faults that signoff applies to a copy |
| doc/ | datasheet, design review, design failures, crossing records, the core's picture and the datasheet's curves (generated) |
