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
outputs' drift over 0 to 85 C, at the three sign-off corners, to at most 0.21 % in the
variant and, with the 2/1 um load, to at most 0.16 % in the 1.2 V block; there the drift
is larger at low supply and with a next-stage input near 0.75 V. The output units'
gates sit behind a short RC filter from VG, so the outputs do not follow VG's overshoot
in a wake.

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
threshold before a weak kick, and the output banks' gate filters keep the outputs from
following VG's overshoot after it.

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
| sbg_ota | INP INN OUT IBN VDD VSS | one-stage OTA, NMOS pair of 80 and 84.8 um2 (xm2 6 % wider for its drift trim) as a common-centroid quad, PMOS load and tail mirror in ABBA rows with end dummies; drawn by scripts/draw_ota.py |
| sbg_mirror | VG VA VB IBN VDD | MA and MB (16/2 um, two fingers each), MC of half a unit into IBN, in one row D A B C B A D, 1 pF cap_cmim from VG to VDD; drawn by scripts/draw_mirror.py |
| sbg_startup | PD VG VA IBN VDD VSS | PD buffer, power-down pulls, half-unit branch copy into a replica of two Rb, comparator with a rail-to-rail second stage, a pre-pull of VG stopped by a VG detector, kick through 80 rppd units; drawn by scripts/draw_startup.py |
| sbg_outbank | VG IOUT0 IOUT1 IOUT2 IOUT3 VDD | four PMOS units at 15.1/16 of MA's width, two fingers each in one row D 0 1 2 3 3 2 1 0 D, their gates on VGO behind Rf (three rppd segments of 1/20 um, 15.7 kOhm) with Cf (0.7 pF cap_cmim) to VDD; drawn by scripts/draw_outbank.py |
| skybiasgen | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 | top level, skybiasgen_open with its loop closed |
| skybiasgen_open | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG | the blocks and the estimated wire loads between them (from the floorplan in doc/datasheet.md), with the loop open between the OTA output (OUT) and VG; skybiasgen ties the two, and the loop testbench probes between them |

The 3.3 V variant shares sbg_core and has blocks of its own.

| Cell | Ports | Contents |
|---|---|---|
| sbg_ota_hv | INP INN OUT TAIL VDD VSS | current-mirror OTA: PMOS pair of about 160 um2 a device (xm1 1.5 % wider for its drift trim) behind a tail resistor, NMOS loads and mirrors degenerated with rppd and cascoded, the mirrors at 1.6 times the loads' current, PMOS output mirror, clamps for overload; drawn by scripts/draw_ota_hv.py |
| sbg_mirror_hv | VG VA VB TAIL VDD | MA and MB (64/2 um in eight fingers), MC of half a unit into TAIL, in one row with end dummies, 1 pF cap_cmim from VG to VDD; drawn by scripts/draw_mirror.py |
| sbg_startup_hv | PD VG VA VDD VSS | PD buffer, VG pull-up, half-unit branch copy into a replica of two Rb, PMOS-input comparator with a rail-to-rail second stage, both biased from VG, a pre-pull of VG, kick through 40 rppd units in an NWell on VDD; drawn by scripts/draw_startup_hv.py |
| sbg_outbank_hv | VG IOUT0 IOUT1 IOUT2 IOUT3 VDD | four thick-oxide units equal to MA, in two rows of 18 fingers with end dummies, their gates on VGO behind Rf (two rppd segments of 1/22 um, 11.5 kOhm) with Cf (3.0 pF) to VDD, and 1.7 pF from VG to VDD; drawn by scripts/draw_outbank_hv.py |
| skybiasgen_hv | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 | top level, skybiasgen_hv_open with its loop closed |
| skybiasgen_hv_open | VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG | the blocks and the estimated wire loads between them (from the variant's floorplan in doc/datasheet.md), with the loop open between OUT and VG |

Neither block has logic. PD is a level that a transistor-level buffer in the start-up
cell receives, and the kick is analog, so there is no logic testbench, reset test in
Icarus, OpenROAD flow or logic fault.

While PD is high, VG is held at VDD and IBN at VSS, so no branch conducts, and the sense
is reset to "npn off". When PD falls, a pre-pull takes VG to just above the units'
threshold and a weak kick pulls it on until the npn carry 20 % of the branch current,
which is 61 % (85 C) to 78 % (0 C) of the final current before any mismatch (the release
testbench in the run of the Results below), clear of the dead zone in which both npn are
off and the OTA sees no error. The OTA then settles VB onto VA. The same sense asserts the
kick at zero current with PD low, so the block also starts on a VDD ramp.

VG overshoots its rest after the kick lets go, because VA and the replica's tap lag the
branch current by 40 to 50 ns. The output units follow VG only through their gate
filter (27 ns in the 1.2 V block, 54 ns in the variant), so the outputs peak at 1.09
times their final current at the corners and 1.18 at the crossings in the 1.2 V block
(R35 and R22 of the datasheet) and 1.39 at the variant's corners (R36), against 1.36 and
1.88 at the corners without it. Below the filter's pole its capacitance hangs on VG and
slows the loop, so the variant's OTA drives its output with twice the current it had, to
keep the loop near 1.5 MHz. The variant's bank also carries 1.7 pF on VG in place of
the gates that it moved, which damps the ring after its stronger kick. The 1.2 V bank
carries none, because the mirror's 1 pF and the filter damp its weaker kick, and 1 pF
more slowed its wake past 1 us at the crossings. No DC current flows in Rf, so the
filter leaves accuracy, drift and mismatch alone.

## Layout

Every leaf of both blocks is drawn by a short KLayout script with the kit's PCells
(`make gds` runs them all into build/gds/). The variant's mirror comes from the 1.2 V
block's script with a table of its own; its OTA, start-up cell and output bank have
scripts of their own.

### Core

sbg_core is drawn by scripts/draw_core.py and measures 79.06 by 110.76 um (8756.7 um2,
the figure sbg_core.area_um2 of `signoff run signoff/sbg_core.toml`).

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

### Mirror, OTA, start-up cell and output bank

Each script draws its block's devices, wires and well or substrate ties, labels every port
on metal, and checks its own placement map before it writes the GDS. scripts/sbg_draw.py
holds the few helpers that they share (a box, a via stack, a gate contact, a label).
Sizes and wiring are the figures NAME.area_um2 and NAME.wiring_fF of `signoff run
signoff/sbg_blocks.toml` in the run of the Results below, and so are the block rows. The
mirror, OTA and start-up cell read as they did before the output filter was drawn.

| Cell | Size | Area | Wiring | Arrangement | Own check before writing |
|---|---|---|---|---|---|
| sbg_mirror | 59.32 by 30.70 um | 1821.1 um2 | 39.9 fF | fingers of 8/2 um in one row D A B C B A D inside an ntap ring on VDD, gates on a Metal2 VG line, each drain net on its own Metal3 track; the 1 pF cap_cmim beside the row | two fingers each of MA and MB, one of MC, a dummy at each end, one centroid for MA, MB and MC |
| sbg_ota | 47.14 by 50.91 um | 2399.9 um2 | 109.2 fF | the input pair as a quad (xm1 xm2 over xm2 xm1), the tail mirror and the PMOS load each as an ABBA row with end dummies, an ntap over the load, a ptap ring, and a ptap strip on each side of the pair, both at the same distance, joined to the ring in Metal1 | finger counts, and one centroid for each pair (the quad in both axes) |
| sbg_startup | 197.57 by 107.66 um | 21270 um2 | 837.8 fF | the eighteen long kick segments in a row at the left, then the keep row, the NMOS and PMOS rows facing one channel, and a band with the eight short kick segments and the 32 replica segments, each resistor row with a dummy at each end; rows end at Metal4 columns on the right, and taps sit about every 35 um | fingers and segments against the schematic, the tap's halves side by side, one centroid for the comparator pair and for its load, and no two nets' drops meeting in a channel |
| sbg_outbank | 64.82 by 23.85 um | 1546.0 um2 | 67.2 fF | fingers of 7.55/2 um in one row D 0 1 2 3 3 2 1 0 D inside an ntap ring, gates on a Metal2 VGO line out to Cf at the right, each output on its own Metal3 track; Rf's three segments above the row in the ring's NWell | two fingers of each output, a dummy at each end, every output's centroid on the row's centre, and Rf's segments against the schematic |

| sbg_mirror | sbg_ota | sbg_outbank |
|---|---|---|
| ![sbg_mirror](doc/sbg_mirror.png) | ![sbg_ota](doc/sbg_ota.png) | ![sbg_outbank](doc/sbg_outbank.png) |

![sbg_startup](doc/sbg_startup.png)

The branch copy in the start-up cell is drawn in two fingers of 8/4 um, as wide as MA's.
Drawn first in four fingers of 4/4 um, it carried 2.3 % more current against MA than in
the schematic, and the kick's release fell to 54.7 % at ss_cold (doc/failures.rst).

Each drawn block's schematic has lost its estimated wire loads, because the extraction
gives them. The top keeps estimates for the wires between the blocks until it is drawn
itself, sized from the floorplan in doc/datasheet.md: 17 fF on VG and on VA, 8 fF on VB,
12 fF on IBN and 3 fF on PD (40, 15, 15, 10 and 5 fF before, which also stood in for the
blocks' own wiring).

signoff/sbg_blocks.toml signs off the four blocks (kind analog, the kit's DRC and LVS
on each) with one row each, simulated on that block's extraction alone at every corner.
A DC figure would read the same for any drawing that LVS accepts, so each row is a
delay or margin that the block's wiring moves, and its limit is that block's share of the
wake-up or loop budget.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ota_phase_margin | OTA phase margin into 2 pF of mirror gates | at least 60 deg (the loop's target) | 76.6 deg | 76.8 deg | 76.9 deg |
| mirror_slew | VG falls 100 mV under the OTA tail's 5 uA | 300 ns (OTA slew) | 33.7 ns | 35.1 ns | 32.2 ns |
| startup_kick_release | VA falls 10 % below the tap, to the kick gate through VDD/2 | 150 ns (kick to the sensed npn current) | 21.2 ns | 21.9 ns | 21.9 ns |
| outbank_settle | worst output to 1 % after a 20 mV step of VG, through the filter, against the mean of the last 200 ns of 2 us | 500 ns (loop settling) | 77.9 ns | 94.3 ns | 62.6 ns |

All four rows hold with a wide margin, and the wiring moves them little. On the
schematics (`signoff sim` of each testbench at tt, with the layout keys of
signoff/sbg_blocks.toml emptied in a copy of the tree of c064a42) they read 76.9 deg,
33.75 ns, 14.2 ns and 5.06 ns, the last for the bank before its filter. The start-up
cell's release delay moves most, with its 838 fF of wiring. The output bank's settling is
its filter's time constant, about 4.6 of them to 1 %.
The planted fault outbank_row_off_centroid types the output row as 0 0 1 1 2 2 3 3, and
the script's own check stops it before a GDS is written.

### The variant's blocks

The variant's four blocks of its own are drawn the same way, in thick-oxide PCells
(pmosHV and nmosHV) under one ThickGateOx box for each group of neighbours. Sizes, wiring
and the block rows are the figures of `signoff run signoff/sbg_blocks_hv.toml` in the run
of the Results below (R34 of the datasheet), SIGNOFF PASS.

| Cell | Size | Area | Wiring | Arrangement | Own check before writing |
|---|---|---|---|---|---|
| sbg_mirror_hv | 113.32 by 30.70 um | 3478.9 um2 | 111.7 fF | drawn by scripts/draw_mirror.py (`-rd cell=sbg_mirror_hv`): 22 fingers of 8/2 um in one row that reads the same from both ends, D A B C A B A B C A B B A C B A B A C B A D, in an ntap ring, with the 1 pF cap_cmim beside it | eight fingers each of MA and MB, four of MC, a dummy at each end, one centroid for MA, MB and MC |
| sbg_ota_hv | 102.10 by 118.84 um | 12133 um2 | 709.3 fF | the pair as a cross-coupled quad of 8-finger PCells (D A B D under D B A D), xm1's fingers 5.075 um against xm2's 5.0 um; the loads (D A B B A A D B B A B A D), mirrors, cascodes and PMOS mirror each in one interdigitated row with end dummies; R3 and R4, R5 and R6, R7 and R8 in ABBA rows with end dummies, the tail resistor in a row of its own; an NWell with an ntap ring over the PMOS rows and a ptap ring with bars across the block | every device's model, size, fingers and nets against the schematic, each resistor chain walked end to end, one centroid for each pair, the interleave of each resistor pair, and no two nets' vertical wires touching |
| sbg_startup_hv | 114.77 by 77.97 um | 8948.6 um2 | 587.2 fF | two rows of MOS that nest into each other between two channels, the comparator pair D A B B A D in its own well on ctail and its loads as a stacked D A B B A D, the copy as one PCell of four 8 um fingers, the replica's 32 segments with the tap's halves in one row with end dummies, the long kick segments across the bottom and the short ones in an island, both in NWells on VDD; ptaps in the N and P rows, one more under the middle of the 40 um xvp at the top of the first channel, one beside the load column's bottom finger and one across its top | every MOS and rppd against the schematic, the copy's finger width against MA's, one centroid for the pair and for the loads, the tap's halves side by side, the kick chain over VDD, and NWell spacing between nets |
| sbg_outbank_hv | 81.40 by 74.24 um | 6043.1 um2 | 198.9 fF | two rows of 18 fingers, each D 0 1 2 3 3 2 1 0 0 1 2 3 3 2 1 0 D, mirrored about the centre line with the four output tracks between them; Rf upright in the ring's NWell at the left, Cg and Cf side by side below | finger counts and widths, Rf's segments and the filter's nets against the schematic, the dummies, every output's centroid on the array's centre in both axes |

| sbg_mirror_hv | sbg_outbank_hv |
|---|---|
| ![sbg_mirror_hv](doc/sbg_mirror_hv.png) | ![sbg_outbank_hv](doc/sbg_outbank_hv.png) |

| sbg_ota_hv | sbg_startup_hv |
|---|---|
| ![sbg_ota_hv](doc/sbg_ota_hv.png) | ![sbg_startup_hv](doc/sbg_startup_hv.png) |

The thick-oxide PCell draws at most 10 um a finger, so the OTA's pair is 16 fingers a
device in place of the schematic's 8 of 10.15 and 10 um, with W, L and xm1's extra 1.5 %
kept. The dummies that the scripts draw are in the schematics, and each drawn block's
estimated wire loads are gone. The start-up cell covers 8949 um2, against 21270 um2 for
the 1.2 V cell. Magic extracts every finger of a multi-finger PCell as a device of its
own, so MA and MB are eight devices each, the OTA's xm1 sixteen, the copy four and the
comparator's xci2 two, the counts that benches/shifted.tcl expects.

signoff/sbg_blocks_hv.toml signs off the four blocks with one row each on its own
extraction (two for the start-up cell), and each limit is that block's share of the
variant's wake-up or loop budget. The four block testbenches serve both blocks: each
block configuration includes its benches/select_NAME.spice, and the testbench takes the
block's cell and levels from it (VG about 0.8 V below VDD, an OTA load of 4.6 pF and
thick-oxide next-stage loads in the variant). The variant's start-up testbench holds VG at
a unit's rest through 1 mS clamped at 20 uA, which stands in for the OTA.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Schematic, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| ota_phase_margin | OTA phase margin into 4.6 pF | at least 60 deg (the loop's target) | 63.8 deg | 62.0 deg | 66.2 deg | 66.9 / 65.3 / 69.1 deg |
| mirror_slew | VG falls 100 mV under the 8 uA that the OTA's output sinks | 600 ns (loop settling) | 24.9 ns | 25.2 ns | 24.5 ns | 25.2 / 25.4 / 24.8 ns |
| startup_kick_release | VA falls 10 % below the tap, to kick_g through VDD/2 | 250 ns (kick and sense) | 113.0 ns | 100.2 ns | 142.7 ns | 93.8 / 81.3 / 121.2 ns |
| startup_pd_release | PD through VDD/2 to VG leaving VDD by 50 mV | 40 ns (PD buffer) | 4.29 ns | 4.66 ns | 3.70 ns | 4.17 / 4.52 / 3.58 ns |
| outbank_settle | worst output to 1 % after a 20 mV step of VG, through the filter | 600 ns (loop settling) | 158.1 ns | 202.7 ns | 118.2 ns | 160.2 / 204.7 / 120.1 ns |

The schematic column is `signoff sim signoff/sbg_blocks_hv.toml BENCH --schematic` at each
corner on the drawn blocks' schematics of commit 4218b2e (dummies in, loads out), except
the mirror's, which was run on the work tree before that commit, before its dummies went
in and with its 5 fF estimate on TAIL. The OTA's wiring costs
2.9 to 3.3 deg, mostly the 40 fF that each of d1 and d2 carries across the pair's quad and
the mirror row. The start-up cell's release is 19 to 22 ns slower, mostly through the 16.7 fF
on sense. The planted fault mirror_hv_row_off_centroid types the mirror's row as two runs of
A A A A B B B B C C, and the script's own check stops it before a GDS is written.

## Results

The rows of signoff/skybiasgen.toml and signoff/skybiasgen_hv.toml simulate all five
blocks of their block from their extractions (signoff's netlists folder of each run holds
sbg_core and the block's four others as extracted), with the top's estimated loads
between them. core_current is the drawn core alone in signoff/sbg_core.toml, and the block
rows above are in signoff/sbg_blocks.toml and signoff/sbg_blocks_hv.toml. The 1.2 V
block's figures come from `signoff run` of signoff/skybiasgen.toml and
signoff/sbg_blocks.toml in work trees whose circuits, drawing scripts and testbenches
equal those of commit f52680c (R35 and R33 of the datasheet), and the variant's from R36
and R34 in the same way. Each run ended in SIGNOFF PASS. sbg_core and its figures are
unchanged since the datasheet's R2. doc/datasheet.md holds the same figures with the crossings, the noise and
the model's coefficients.

signoff's own table and values.csv label the rows of both whole-block configurations
"schematic", although the netlists of every run are the five extractions.

### 1.2 V block

Corners: tt (1.2 V, 27 C), ss_cold (ss MOS, worst-case passives and npn, 1.08 V, 0 C),
ff_hot (ff MOS, best-case passives and npn, 1.32 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Core reference current (core_current), core alone | 8.5 to 11.5 uA | 9.995 uA | 9.136 uA | 11.02 uA |
| Iout, each output (iout_typ, iout) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.01 uA | 9.16 uA | 11.08 uA |
| Wake-up to 1 %, worse of two wakes (wakeup) | 2 us (1 us stretch) | 0.68 us | 0.71 us | 0.47 us |
| Peak output current in a wake over its final value (wakeup_peak, own row) | 1.5 (1.2 stretch) | 1.05 | 1.09 | 1.01 |
| Drift over 0 to 85 C (drift, drift_flat own row) | 2.5 % (0.3 % own row, 1 % stretch at tt) | 0.038 % | 0.157 % | 0.117 % |
| Line, VDD 1.08 to 1.32 V (line) | 1.5 % | 0.43 % | 0.52 % | 0.23 % |
| Supply steps over 1.08 to 1.32 V, 100 ns edges, worst excursion of IOUT0 (supply_step_excursion, own row) | 20 % (10 % stretch) | 6.04 % | 6.36 % | 5.58 % |
| Supply steps, back within 1 % (supply_step_recovery, own row) | 1 us | 0.24 us | 0.24 us | 0.25 us |
| Mismatch, IOUT0, 30 samples (mismatch) | sigma/mean 0.02 | 0.0101 | | |
| Phase margin (phase_margin) | 50 deg | 75.9 deg | 76.1 deg | 76.0 deg |
| Power-down current (pd_current) | 100 nA at ff_hot | | | 60.8 nA |
| Active current less outputs (active_current) | 50 uA at tt | 40.1 uA | | |
| Start-up on a 100 us VDD ramp, PD low (startup) | 8.5 to 11.5 uA | 10.01 uA | 9.16 uA | 11.08 uA |
| Kick release, earliest at 85 C with three-sigma shifts (release_low, own row) | at least 55 % | 56.7 % | 56.8 % | 56.8 % |
| Kick release, latest at 0 C with three-sigma shifts (release_high, own row) | at most 85 % | 83.6 % | 84.6 % | 83.5 % |
| Wake-up with MB 2.5 mV off MA (wakeup_imbalance, own row) | 2 us | | 0.71 us | |
| Imbalance applied in that wake, MB against MA over every finger (imbalance_applied, own row) | at least 2.1 % | | 2.74 and 2.80 % | |
| Model against transistors, worst of six temperatures outside the fit (model) | 1 % | 0.0007 % | 0.0005 % | 0.0004 % |
| Model drift over 0 to 85 C (model_drift, own row) | 2.5 % | 0.039 % | 0.157 % | 0.118 % |
| Model Iout at the corner's temperature (model_iout_typ, model_iout, own rows) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.01 uA | 9.16 uA | 11.08 uA |
| Model drift against the transistors' drift (model_drift_gap, own row) | 0.2 points | 0.0006 | 0.0001 | 0.0005 |

Every stretch row is met. The planted faults are caught: swapped_sense_inputs (the
comparator's inputs swapped in the schematic and in the layout script) on iout_typ at
12.32 uA, wide_output_units (output fingers of 8.3 um in both) on model_iout_typ at
10.96 uA, and one_finger_shifted (the imbalanced wake shifting one finger of each device)
on imbalance_applied at 1.37 %.

Against the run of commit c064a42, before the output filter, only the wake and the rows
that the filter moves have changed: the wake-up took 0.49, 0.63 and 0.43 us and peaked at
1.27, 1.36 and 1.18, the imbalanced wake took 0.63 us, the phase margin read 66.5,
66.1 and 68.2 deg, and supply steps moved IOUT0 by 6.0 to 6.7 % for 0.18 to 0.20 us (the
supply-step testbench on the tree of d1c5df6). The filter's capacitance hangs on VG
below its pole, so the loop now crosses at 1.30 to 1.63 MHz (loop testbench, R35; 1.54 MHz
at tt against 1.84 MHz before), and the wake settles a little slower at tt and ss_cold. The mismatch
moved from 0.0113 to 0.0101 because the bank's new devices change what the fixed seeds
draw. The other figures moved in their last digit at most (the drift at ff_hot from 0.118
to 0.117 %, the model's error at tt from 0.0008 to 0.0007 %).

R35 differs from R19, whose OTA had no ptap strips beside its pair, in the loop, the
supply steps and the model's fourth digits alone. The strips add 0.1 to 0.3 fF to each of
the OTA's signal nets in its extraction. R19's phase margin read 75.6, 76.2 and 75.5 deg
and its crossing 1.35 to 1.61 MHz (75.5 deg at 1.35 MHz at ff_hot again in `signoff sim
signoff/skybiasgen.toml loop --corner ff_hot` on commit f8c5309). In that run and in
R35's at ff_hot IOUT0 reads 11.0806 uA at the loop's operating point, and the loop gain at
10 Hz 32.67 dB against 32.37 dB, so the operating point that the loop testbench's 500 us
transient reaches differs a little; what differs was not looked into. R19's supply steps
moved IOUT0 by 6.35 and 5.57 % at ss_cold and ff_hot.

### What moved between the schematic blocks and their extractions

When the four blocks were first drawn, the run on their extractions (clean clone of
c064a42, before the output filter) moved against the run with the four blocks as
schematics (clean clone of 05678fa, whose figures equal those of bb4f37c), row by row:

| Row | Moved by | Why |
|---|---|---|
| iout_typ, iout, startup, model_iout | -1.0 to -1.1 % (10.11 to 10.01 uA at tt) | with only the core, mirror and output bank extracted the outputs fell by about 0.6 % (`signoff sim` of wakeup at each corner); the kit's devices estimate their junctions in a schematic (pre_layout=1) and take the drawn ones in an extraction. The extracted OTA's output sat 0.4 to 0.5 mV higher than the schematic's in its own testbench (block_ota). The shares were not separated further |
| drift, drift_flat, model_drift | 0.080, 0.227 and 0.068 % to 0.038, 0.157 and 0.118 % | the trims of the OTA pair and the output units move with the same changes; not separated |
| wakeup | +0.006 and +0.011 us at tt and ss_cold, -0.084 us at ff_hot | the blocks' own wiring (838 fF in the start-up cell) in place of the estimates; not separated |
| wakeup_peak | +0.004, +0.015 and +0.049 | as wakeup |
| line | -0.04 points at every corner | not looked into |
| mismatch | 0.0144 to 0.0113 | each finger now draws its own mismatch, and the fixed seeds draw other values |
| phase_margin | -0.4 to -0.8 deg | not separated; the extracted OTA alone lost 0.3 deg in its own testbench |
| pd_current | 74.1 to 60.8 nA | not looked into beyond the junction estimate named for iout |
| active_current | -0.09 uA | follows the branch current |
| release_low, release_high | +0.6 and +0.9 points | the copy drawn in 8 um fingers carries 0.7 % less current against MA than the schematic's one device (a DC probe of the extracted devices at ss and 0 C) |
| wakeup_imbalance | +0.010 us | as wakeup |
| model, model_drift_gap | under 0.0001 points | the model follows the transistors |

### 3.3 V variant

Corners: tt (3.3 V, 27 C), ss_cold (ss MOS, worst-case passives and npn, 2.97 V, 0 C),
ff_hot (ff MOS, best-case passives and npn, 3.63 V, 85 C), with PD from logic of the
same supply.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Iout, each output (iout_typ, iout) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.07 uA | 9.19 uA | 11.12 uA |
| Wake-up to 1 %, worse of two wakes (wakeup) | 2 us (1 us stretch) | 0.65 us | 0.78 us | 0.55 us |
| Peak output current in a wake over its final value (wakeup_peak, own row) | 1.5 (1.2 stretch) | 1.28 | 1.22 | 1.39 |
| Drift over 0 to 85 C (drift, drift_flat own row) | 2.5 % (0.3 % own row, 1 % stretch at tt) | 0.156 % | 0.117 % | 0.207 % |
| Line, VDD 2.97 to 3.63 V (line) | 1.5 % | 0.0089 % | 0.0109 % | 0.0084 % |
| Supply steps over 2.97 to 3.63 V, 100 ns edges, worst excursion of IOUT0 (supply_step_excursion, own row) | 20 % (10 % stretch) | 6.50 % | 7.01 % | 6.09 % |
| Supply steps, back within 1 % (supply_step_recovery, own row) | 1 us | 0.31 us | 0.33 us | 0.30 us |
| Mismatch, IOUT0, 30 samples (mismatch) | sigma/mean 0.02 | 0.0145 | | |
| Phase margin (phase_margin) | 50 deg | 69.3 deg | 68.5 deg | 71.0 deg |
| Power-down current (pd_current) | 100 nA at ff_hot | | | 7.3 nA |
| Active current less outputs (active_current) | 50 uA at tt | 42.8 uA | | |
| Start-up on a 100 us VDD ramp, PD low (startup) | 8.5 to 11.5 uA | 10.07 uA | 9.19 uA | 11.12 uA |
| Start-up on a ramp to 2.97 V at ff_hot, PD low (startup_hot_low, own row) | 8.5 to 11.5 uA | | | 11.12 uA |
| Kick release, earliest at 85 C with three-sigma shifts (release_low, own row) | at least 55 % | 56.0 % | 56.2 % | 56.0 % |
| Kick release, latest at 0 C with three-sigma shifts (release_high, own row) | at most 85 % | 83.8 % | 84.0 % | 83.7 % |
| Wake-up with MB 2.5 mV off MA (wakeup_imbalance, own row) | 2 us | | 0.82 us | |
| Imbalance applied in that wake, MB against MA over every finger (imbalance_applied, own row) | at least 2.1 % | | 2.97 and 3.14 % | |
| Model against transistors, worst of six temperatures outside the fit (model) | 1 % | 0.0001 % | 0.0001 % | 0.0004 % |
| Model drift over 0 to 85 C (model_drift, own row) | 2.5 % | 0.156 % | 0.117 % | 0.207 % |
| Model Iout at the corner's temperature (model_iout_typ, model_iout, own rows) | 9.5 to 10.5 uA (tt), 8.5 to 11.5 uA | 10.07 uA | 9.19 uA | 11.12 uA |
| Model drift against the transistors' drift (model_drift_gap, own row) | 0.2 points | 0.0001 | 0.0000 | 0.0005 |

The wakeup_peak row is met at every corner, and its stretch of 1.2 is missed at tt and
ff_hot (1.28 and 1.39), which signoff/pending lists. The planted fault
hv_ota_inputs_swapped (the OTA's inputs swapped in the top) is caught on iout_typ, and
hv_filter_shorted (the bank's gate line and Cf wired to VG in the schematic and in the
layout script, which shorts Rf) on wakeup_peak. The row startup_hot_low keeps the case in
which the crossing runs found the variant locked at 143 uA.

R36 differs from R28, whose start-up cell had no ptaps under xvp and across the load
column, in the phase margin at tt and the model testbench's tau alone. R28 read 71.2 deg
at 1.41 MHz at tt, and so did `signoff sim signoff/skybiasgen_hv.toml loop --corner tt` on
commit f8c5309, against R36's 69.3 deg at 1.54 MHz. The two extractions of the cell differ
by under 0.01 fF on VG. In that run and in R36's at tt IOUT0 reads 10.065 uA at the loop's
operating point, and the loop gain at 10 Hz 77.08 dB against 77.80 dB, so the operating
point that the loop testbench's 500 us transient reaches differs; what differs was not
looked into. R28's tau read 142.0 and 118.8 ns at tt and ff_hot.

### What moved between the variant's schematic blocks and their extractions

Against `signoff run signoff/skybiasgen_hv.toml` with the four blocks as schematics (R29,
in a work tree of commit 1bc898d), the run on the five extractions (R28) moved row by
row as follows. R29 gives the mismatch as 0.0147, not the 0.0100 that R21 recorded for
the same circuits and testbenches. That difference was not looked into.

| Row | Moved by | Why |
|---|---|---|
| iout_typ, iout, startup, startup_hot_low, model_iout | under 0.005 % (9.1934 to 9.1933 uA at ss_cold, 11.1146 to 11.1151 uA at ff_hot) | not looked into; the 1.2 V block's outputs fell by 1 % when its blocks were drawn |
| wakeup | +0.010, +0.007 and +0.023 us | the blocks' own wiring in place of the estimates; not separated |
| wakeup_peak | +0.084, +0.078 and +0.080 | the drawn start-up cell lets the kick go about 20 ns later (its own row, 93.8 to 113.0 ns at tt on the schematic and the extraction), so VG overshoots further; not separated further |
| drift, drift_flat, model_drift | 0.159, 0.115 and 0.211 % to 0.156, 0.117 and 0.207 % | not separated |
| line | +0.0023, +0.0024 and -0.0022 points | not looked into |
| supply_step_excursion | 5.42, 5.67 and 5.19 % to 6.50, 7.01 and 6.09 % | the drawn wiring on VG and in the bank; not separated |
| supply_step_recovery | +0.028, +0.026 and +0.034 us | as supply_step_excursion |
| mismatch | 0.0147 to 0.0145 | each finger now draws its own mismatch, and the fixed seeds draw other values |
| phase_margin | +0.6, -2.1 and -1.5 deg | the OTA's drawn wiring, which costs 2.9 to 3.3 deg in its own testbench; not separated further |
| pd_current | 9.4 to 7.3 nA | not looked into |
| active_current | under 0.01 uA | follows the branch current |
| release_low, release_high | +0.1 to +0.2 points where both runs read the release | not separated; the release testbench now looks for the release only on VG's ramp, because in the first run on the extractions the kick gate dipped at the start of a transient and release_high read 739.6 % at tt (doc/failures.rst) |
| wakeup_imbalance | +0.009 us | as wakeup |
| imbalance_applied | unchanged | the same shift on each of MB's eight fingers |
| model, model_drift_gap | under 0.0001 points | the model follows the transistors |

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

Install what CI uses and run the tests (`make test`: rebuild the core netlist and every
block's GDS, run the tests of the project's own measurements, run `signoff run` on each
configuration in signoff/, print signoff/pending and a summary line for each step):

    .ci/run

On this machine it takes about 25 minutes (1520 s for commit cf40edd). `make gds` draws every block into build/gds/,
`make figures` renders each to doc/sbg_NAME.png, and `make extract` writes the extracted
netlists to build/extracted/. `make crossings` and `make crossings-hv` extract the drawn
blocks and repeat the recorded crossing runs of each block on them, six at once
(`CROSS_JOBS=6`; the variant's 43 took 10 minutes here), and `make rf-spread` wakes both
blocks at the three corners with the output filter's Rf 15 % short and long. `make plots` draws the datasheet's curves of both blocks into doc/plots from the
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
wide_output_units (output units 10 % wider, in the schematic and the layout script) is
caught on model_iout_typ. The same module
and testbench serve the 3.3 V variant at its own corners. The datasheet lists the fitted
coefficients of both blocks.

## Measurements and their tests

The settling time, the peak over the final value, the excursion about a final value, the
drift and line spans, the fit and the model's worst error are measured in Tcl, in
benches/measure.tcl. The post script benches/post.tcl of the wakeup, wakeup_imbalance,
drift, line, supply_step and block_outbank testbenches and the model testbench use it, and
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
| scripts/draw_mirror.py, draw_ota.py, draw_startup.py, draw_outbank.py | draw the other four blocks of the 1.2 V block into build/gds/ (KLayout); draw_mirror.py draws sbg_mirror_hv too, from its own table |
| scripts/draw_ota_hv.py, draw_startup_hv.py, draw_outbank_hv.py | draw the variant's OTA, start-up cell and output bank (KLayout) |
| scripts/sbg_draw.py | the drawing helpers that those scripts share |
| scripts/render_block.py | renders each drawn block's GDS to doc/sbg_NAME.png (KLayout) |
| scripts/crossing.tcl | runs a testbench at a corner pairing that signoff/ does not list, optionally with the output filter's Rf scaled |
| benches/ | ngspice testbenches, one for each transistor row, shared by both blocks; supply_step.sp steps VDD over its range while the block is active, and noise.sp writes IOUT0's noise spectrum |
| benches/fixture.spice, benches/select_*.spice | the block under test with its driver and loads, and the includes by which each configuration picks its block |
| benches/measure.tcl, benches/post.tcl | the project's measurements, and the post script of the transient testbenches |
| benches/model.tcl | the model testbench |
| benches/shifted.tcl | the release and imbalanced-wake testbenches, which find every finger of each shifted device by its nets |
| benches/block_*.sp | the testbenches of the drawn blocks' own rows, each serving both blocks |
| models/skybiasgen.va | the Verilog-A model |
| scripts/plot_datasheet.tcl | draws doc/plots from the last sign-off run of either block (gnuplot) |
| tests/measure_test.tcl, tests/cases/ | tests of the measurements and their inputs (some written by tests/cases/generate.tcl) |
| signoff/ | the locked limits, the five configurations (skybiasgen, skybiasgen_hv, sbg_core, sbg_blocks, sbg_blocks_hv), and the pending list |
| tests/faults/ | planted faults that signoff applies to a copy |
| doc/ | datasheet, design review, design failures, crossing records, the records of the variant's peak attempts (doc/attempts/), the drawn blocks' pictures and the datasheet's curves (generated) |
