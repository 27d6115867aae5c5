Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and
again where the first cut changed it. Reviewers had only the specification and the
plan, worked concrete cases at the worst corner, and reported only faults that they
could show. The tables keep each fault, its severity, what was done, and the row or
recorded run that covers it. Rows are the limits file's; runs of ``make crossings`` are
recorded in ``doc/crossings.rst``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drift at tt and ss_cold with Rb/Ra of 10. The kit's npn gives VBE falling by
       about 1.4 mV/K and dVBE growing faster than T, so core drift alone reached 1.2 to
       2.8 % against the 2.5 % limit.
     - high
     - Rb/Ra set on the kit's model: 16 unit segments for each Rb and 2 for Ra (8.0),
       confirmed by the temperature sweep of the whole block.
     - drift and drift_typ rows
   * - 2
     - Wake-up at ss_cold with the kick released at 30 to 45 % of the final current.
       Both npn are still off, VB - VA is under 0.3 mV, and a small adverse OTA offset
       takes the core back to zero.
     - high
     - The kick holds until the npn carry 20 % of the branch current, sensed against a
       replica of Rb, which is 60 % (85 C) to 77 % (0 C) of the final current at every
       corner.
     - wakeup and startup rows; crossings ff_cold, ss_hot, ff_hot_low; 30 mismatch
       samples of wakeup at ss_cold
   * - 3
     - Mismatch at tt, 30 samples. The first budget summed to 1.8 to 1.9 %, which reads
       above 2.0 % in 16 to 30 % of 30-sample draws.
     - medium
     - QA of 8 units and QB of 64, OTA input devices of 80 um2, load devices of 32 um2,
       PMOS units of 32 um2.
     - mismatch row; phase_margin row
   * - 4
     - Iout at ff_hot with best-case rppd reached 11.4 to 11.55 uA against 11.5 uA.
     - medium
     - Rb/Ra from the kit's model and long-channel PMOS units. Iout at ff_hot is
       11.11 uA.
     - iout row; crossings load_035 and load_075
   * - 5
     - PD high at 1.08 V from the control logic while VDD is 1.32 V at ff_hot. An
       ordinary first inverter passes 100 nA.
     - medium
     - The first PD inverter has a 0.15/8 um PMOS.
     - pd_current row; crossing pd_low_ctl
   * - 6
     - Active current booked the OTA at 7.5 uA, but MC and the tail draw 10 uA.
     - low
     - Budget corrected.
     - active_current row

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The wake-up testbench of the plan starts from a DC solution with PD high, so a
       sense node that holds the "npn conducting" level as stored charge after an active
       period is never exercised. Such a block would stay at zero current after its
       second wake.
     - high
     - The wakeup testbench wakes twice, the second time after 1 us of power-down, and
       prints the worse time. The start-up cell resets its sense to "npn off" and holds
       the kick gate low while PD is high.
     - wakeup row
   * - 8
     - The kick's lower release limit of 50 % ignored MA/MB mismatch. In the dead zone
       VA and VB are I Rb, so a three-sigma MA/MB mismatch (2.1 % of current, 12 mV at
       half current) exceeds the npn signal there.
     - high
     - The release is held at 55 % or more including mismatch: 60.5 % at 85 C
       nominal and 56.2 % with three-sigma shifts of the sense copy, comparator, OTA and
       MB summed. A 1 pF capacitor at VG damps the ring after the kick, which otherwise
       fell back below the release point with MB off MA.
     - release_low row; wakeup_imbalance row (ss_cold, MB 2.5 mV either side of MA)

Review of the first cut's start-up changes
------------------------------------------

The first cut changed the plan's start-up cell: a kick of 7 to 14 uA instead of 20 to
50 uA, a comparator with a second stage and an always-on keep, and 1 pF at VG. A
reviewer with only the specification, the plan and the change worked the release
window, the kick, power-down, active current, wake-up time and the loading of VG and VA
at ss_cold, ff_hot and the crossings, by hand on single-device simulations of the kit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Release at 0 C at ss_cold: 80.5 % nominal, and 84.8 to 85.7 % with three sigma
       of the comparator (13 mV), the sense copy against MA (2.0 mV, left out of the
       change's budget) and the spread of the final current (also left out), against
       the 85 % limit.
     - medium
     - Comparator pair and load of 16 um2 a device (4.5 mV at three sigma), a copy of
       64 um2 (1.4 mV), and the tap moved to 25.5 of 32 segments. The release row now
       sums three sigma of the copy, comparator, OTA and MB linearly: 56.2 to 83.2 %
       at the three corners. The npn area and the replica resistors are not in the sum.
     - release_low and release_high rows

The reviewer worked these cases and found that they held: the lower end of the window
at 85 C (57 to 58 % with three sigma), the kick letting go at every corner (68 mV of
tap above VA when settled, against about 31 mV of offsets), the comparator's input
range and tail current at the release, the kick asserting at zero current and on a VDD
ramp, the reset in power-down and the wake after an active period, power-down current
(about 76 nA with PD at 1.08 V and VDD at 1.32 V), active current (37.4 uA), wake-up time
(0.65 us or less by hand), the loading of VG and VA after the wake, and phase margin with
the 1 pF.

Review of the layout and configuration plan
-------------------------------------------

Once the first cut was in, the plan gained the drawn core, its own configuration of kind
analog with the row core_current, the model and the datasheet. A reviewer with only the
specification, the plan, the kit notes, the locked limits and the netlists read it for
faults between those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The model row alone. model.err_pct is the only locked row on the model, and the
       model is refitted from whatever circuit it is given, so with Ra of 3 segments
       (about 4.5 % drift at 8.6 uA) it follows the transistors and err_pct stays near
       0.1 %. A model with no temperature law at all also passes, because the
       transistors drift under 1 %.
     - high
     - The project's own rows hold the model's figures to the specification's limits:
       model.drift_pct at most 2.5 %, model.iout_ua within 9.5 to 10.5 uA at tt and 8.5
       to 11.5 uA at every corner, and the model's drift within 0.2 points of the
       transistors' drift over the same eleven temperatures.
     - rows model_drift, model_iout_typ, model_iout and model_drift_gap; fault
       wide_output_units
   * - 11
     - A circuit fault once the core is drawn. Every row then simulates the extraction
       of the GDS, so a patch to circuits/sbg_core.spice or its generator changes only
       the LVS reference and moves no figure, and a failed match in the models
       configuration is a crash, which is no catch.
     - high
     - The circuit fault that must move a model figure sits in a block that stays a
       schematic: output units 10 % wider in sbg_outbank.
     - fault wide_output_units, caught on model_iout_typ
   * - 12
     - A layout fault aimed at core_current. With capacitance-only extraction, a layout
       that matches its schematic gives core_current the schematic's value, and a slip
       large enough to move it (a shorted Ra segment, about 14 uA) fails LVS first. QA
       packed into one corner passes DRC, LVS and every simulated figure.
     - medium
     - The layout faults are aimed at LVS and at the layout script's own check of its
       placement map (unit counts, QA and QB centroids), which runs before the GDS is
       written.
     - faults qb_unit_as_dummy (caught by LVS, 63 emitters against 64) and
       qa_site_off_centroid (caught by the placement check) in signoff/sbg_core.toml
   * - 13
     - The core_current sweep at ss_cold. A DC sweep from zero current stalls in the npn
       self-heating at 0 C, and in the dead zone VB - VA is about 1 uV of solver noise,
       so a first rising crossing can land far below 8.5 uA.
     - medium
     - benches/core.sp sweeps the common branch current from 5 to 15 uA, above the dead
       zone at every corner, and takes the last rising crossing. A sweep with no
       crossing fails the row.
     - core_current at tt, ss_cold and ff_hot on the extracted core (9.14 to 11.02 uA)
   * - 14
     - Resistor row straps in ABAB order. Each chain joined at alternating ends gives
       A straps 1-3 and 5-7 against B straps 2-4 and 4-6, which interleave and cross, so
       one Metal1 layer shorts RbA to RbB. VA and VB can't be routed alike either,
       because VB stays in the resistor row.
     - medium
     - ABBA groups, so every strap spans only straps that lie wholly inside it, and each
       sits one level further out than the deepest one that it spans. scripts/draw_core.py
       stops if two spans cross. VA and VC are the routes that run into the array.
     - LVS of the core; drift and wakeup rows on the extracted core
   * - 15
     - Phase margin at the crossings. The loop testbench ran only at the locked
       corners, which pair slow MOS with cold and fast MOS with hot. Fast MOS at 0 C
       with worst-case passives and slow MOS at 85 C with best-case passives had no
       phase margin on record, although the crossing runs woke the block there.
     - low
     - The loop testbench joins the crossing runs at both pairings.
     - crossing runs ff_cold and ss_hot of the loop testbench in ``doc/crossings.rst``

Review of the 3.3 V variant plan
--------------------------------

Once the 1.2 V block was signed off, the plan gained skybiasgen_hv, the same reference
in thick-oxide devices around the drawn core. A reviewer with only the specification,
the plan, the kit notes, the variant's locked limits and the landed netlists worked
cases at the ends of its ranges on single-device probes of the kit's hv models. The
blocks were then built to the fixed plan. They stay inside it (a current-mirror OTA
with degenerated mirrors, a bounded kick after a pre-pull, the start-up principle of
the 1.2 V cell), so no further review was made. The rows named below are those of
``signoff/skybiasgen_hv.toml``, and the crossing runs of ``make crossings-hv`` are
recorded in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - OTA offset against mismatch and phase margin. A current-mirror OTA has four
       matched pairs, and with its NMOS mirrors sized for a 10 MHz pole its offset sigma
       reached 1.22 mV (1.12 % of Iout against 0.7 % budgeted). Mirrors sized for offset
       instead cut the phase margin to 54 to 57 deg.
     - medium
     - Every pair is budgeted. The NMOS loads carry 16 rppd segments, the mirror outputs
       20 and the PMOS mirror 16, so the OTA's offset sigma is 0.72 mV by hand with a
       160 um2 input pair. Cascodes gated from the tail hold the mirror drains, which
       keeps the systematic offset under 0.07 mV.
     - mismatch row (30 seeds at tt); phase_margin at every corner; loop crossings
       ff_cold and ss_hot
   * - 17
     - Loop bandwidth and wake-up with W/L 8 units. Units of 32/4 um run at gm/Id near
       6, and a kick of 7 to 10 uA alone needs about 0.4 us to move the 3.5 pC on VG,
       which puts the wake at the 1 us stretch.
     - medium
     - Units of 64/2 um in eight fingers (gm/Id 10 to 11.7). At each wake a pre-pull
       shorts 28 of the kick's 36 segments until a detector on VG trips, about 0.1 V
       above VG's rest, and the bounded kick takes over.
     - wakeup and wakeup_fast rows; loop at every corner and at both crossings
   * - 18
     - PD driver polarity. The shared stimulus drives PD through sg13g2_buf_1. One hv
       inverter in its place inverts PD, so the wake-up testbench finds no settling and
       the power-down testbench reads the active current.
     - low
     - The variant's driver is a buffer of two hv inverters in benches/fixture.spice.
       pdcur and active check PD's level over their window, and the wake-up post script
       counts PD's falling edges through VDD/2.
     - wakeup and pd_current rows. With the driver cut to one inverter in a scratch copy
       of commit bfb7df6, pdcur at ff_hot stopped with "wake failed before power-down",
       active at tt with "wake failed", and wakeup at tt with "PD fell through 1.65 V 1
       times, not twice"
   * - 19
     - Output VSD with the hv load. The next-stage diode sits at 0.8 to 1.3 V, above VA,
       so each output has less VSD than MA, not more. The drift budget read it the
       wrong way round.
     - low
     - Both budget rows corrected.
     - iout and drift rows; crossings load_08 (diode at 0.76 V) and load_13 (1.29 V)

Review of the drift trims and the 1.2 V pre-pull
------------------------------------------------

The drift trims (a 6 % wider xm2 in the 1.2 V OTA with output units at 15.1/16 of MA, a
1.5 % wider xm1 in the variant's OTA), the 1.2 V start-up cell's pre-pull with a kick of
80 units, the release tap at 24.5 of 32 segments and the variant's kick of 108 units keep
the plan's blocks and ports. A reviewer with only the specification, the plan and a
description of the change worked it on small testbenches of its own built from the
plan's sizes, after the change had been simulated in the whole block. It found no fault
that it could show.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case worked
     - Result
     - Covered by
   * - Detector trip against the units, DC sweep of VG at tt, ss and ff, 0 and 85 C,
       1.08 and 1.32 V
     - trips at a VSG of 0.22 to 0.41 V, with each unit at 2.5 to 7 % of its final
       current and 0.15 to 0.22 V below its rest value, so the pre-pull can't re-engage
       once awake
     - wakeup, wakeup_peak, startup rows
   * - Detector in a wake, transient from power-down
     - the pre-pull lets go with each unit at 5 to 16 % of its final current. The
       reviewer's testbench had no power-down reset on the detector node, which the cell
       has, so its pre-pull started later than the cell's
     - wakeup, wakeup_peak rows
   * - Power-down leakage at ff and 85 C
     - the new devices add a few nA
     - pd_current row (74.1 nA)
   * - Built-in offset of the 10/8 and 10.6/8 um pair on its 5 uA tail
     - 5.0 to 5.3 mV at 0 C, 6.1 to 6.4 mV at 85 C at every corner. Its sign pulls VG
       down in the dead zone, so it helps the start-up
     - drift_flat, iout, wakeup_imbalance rows
   * - Release window and Iout with the tap at 24.5 of 32
     - 60 to 77 % of the final current before shifts, Iout 9.3 to 11.3 uA
     - release_low, release_high, iout rows
   * - Output compliance of the 15.1/2 um units, load at 0.35 and 0.75 V
     - saturated at ss, 0 C and 1.08 V with the load at 0.75 V
     - crossings load_035 and load_075 of doc/crossings.rst
   * - Mismatch with the unequal pair and the narrower units
     - each device's sigma moves by 3 % or less
     - mismatch row (0.0144)

The reviewer did not work the whole block's wake (peak, settling, a ring back above the
detector's trip), the phase margin, the start-up on a VDD ramp or the variant's changes,
because it had no netlists. The rows named in the results of README.md cover those at the
locked corners, and doc/crossings.rst at the crossings.

Review of the layout plan of the other blocks
---------------------------------------------

The plan for drawing the mirror, the OTA, the start-up cell and the output bank, with one
analog configuration for them, layout keys for all five blocks and the circuit faults
planted again in both views, was reviewed before any of them was drawn. That review was
made on the plan as a whole, by a reviewer with the specification, the plan, the kit
notes, the new locked limits and the landed project, and the plan was fixed before the
blocks were drawn to it. Its five cases and what now covers each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Testbenches that reach devices by name. The release and imbalanced-wake
       testbenches shifted MB, the OTA's xm1, the copy xms and the comparator's xcn2 by
       instance path, which an extraction renames and splits into fingers. Shifting one
       finger passes on half the shift.
     - high
     - benches/shifted.tcl (a command testbench) finds every finger of each device by
       its cell, model and nets in the netlists that signoff simulates, shifts each,
       sums their currents, and stops when the count found differs from the drawn count
       (2 for MA, MB, xm1, xms and xcn2; 1 in a schematic). The applied imbalance is the
       own row imbalance_applied (at least 2.1 %).
     - wakeup_imbalance, release_low, release_high and imbalance_applied on the five
       extractions. The planted fault one_finger_shifted (only the first finger shifted)
       is caught on imbalance_applied at 1.37 %, against 2.74 % with every finger
   * - 17
     - Crossing runs after drawing. scripts/crossing.tcl included the schematics of the
       four blocks, which lose their wire loads when drawn.
     - medium
     - The crossing script takes every block with a layout key in the configuration from
       its extraction in build/extracted/ (written by ``make extract``), stops if that
       file is missing, and names the extracted blocks in every result line.
     - ``make crossings`` on the five extractions, recorded in doc/crossings.rst
   * - 18
     - Faults in drawn blocks. The models configuration simulates the extraction
       whatever LVS says, so a schematic-only patch moves nothing.
     - medium
     - swapped_sense_inputs and wide_output_units patch both the schematic and the layout
       script and rebuild with ``make -B gds``. Both patches, applied to a copy of the
       final tree, redrawn with ``make gds``, passed ``signoff run
       signoff/sbg_blocks.toml --only lvs``.
     - the faults check of signoff/skybiasgen.toml (iout_typ at 12.32 uA, model_iout_typ
       at 10.96 uA)
   * - 19
     - Block rows that the layout can't move. Copy ratios and kick currents read the same
       for any drawing that LVS accepts.
     - medium
     - Each block's row is a delay or margin (the OTA's phase margin into 2 pF, the
       mirror gate's slew, the kick's release after the sense, the outputs' settling).
       Each script checks its placement map, and the planted fault
       outbank_row_off_centroid (the output row as 0 0 1 1 2 2 3 3) is caught by that
       check.
     - the four rows and the fault of signoff/sbg_blocks.toml
   * - 20
     - Top wire loads. Removing the top's estimates once the blocks were drawn would leave
       VG, VA and VB as ideal wires until the top is drawn.
     - low
     - The top keeps its estimates between the blocks, resized from the floorplan in
       doc/datasheet.md (17 fF on VG and VA, 8 fF on VB, 12 fF on IBN, 3 fF on PD).
     - every row of signoff/skybiasgen.toml

While drawing, the branch copy moved from four fingers of 4/4 um to two of 8/4 um to
match MA's finger width (doc/failures.rst). The blocks, their ports and the plan's
floorplans are otherwise as planned, so no further review was made.

Review of the output line filter
--------------------------------

Every wake overshot (1.18 to 1.36 times the final current in the 1.2 V block, 1.82 to
1.88 in the variant), so the plan gained a low-pass filter on the output units' gates,
VGO behind Rf with Cf to VDD, in both output banks. A reviewer with the specification,
the plan, the kit notes and the landed project tried it on the schematics and found the
cases below. The numbers in the middle column are the reviewer's trials. The rows are
those of ``signoff/skybiasgen.toml`` and ``signoff/skybiasgen_hv.toml``, and the
crossing runs and the Rf spread are recorded in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A stronger kick behind the filter. The variant at ss_cold with a kick of 36 units and
       Rf of 13 segments fired the kick every 260 ns and woke in 6.99 us, because the units'
       gates no longer damped VG at the kick's speed. wakeup_peak passed at 1.17 on the
       oscillation's mean.
     - high
     - The variant's bank keeps a cap_cmim of 1.7 pF on VG, equal to the gates it moved
       behind Rf, and its kick is 40 units. The 1.2 V bank has none, because with it the
       wake took 1.16 us at the crossing ss_hot, and the runs at every corner and crossing
       show its weaker kick settling without it.
     - wakeup, wakeup_imbalance and wakeup_peak of both blocks at every corner, whose
       settling time reads a wake that never settles as the whole wake, and the crossings
   * - 22
     - The time constant window. With 22 segments (154 ns) the 1.2 V block woke in 1.10 to
       1.23 us, because VGO must come within about 1 mV of its rest and the gate charge
       behind Rf flows back into VG after the pre-pull. The variant's wake is not monotonic
       in the time constant.
     - medium
     - 27 ns in the 1.2 V block (15.7 kOhm, 0.7 pF) and 54 ns in the variant (11.5 kOhm,
       3 pF), each chosen with runs of the whole block at the three corners. The plan's
       60 ns in the 1.2 V block needs 2 pF of Cf with Rf under 20 kOhm, which hangs on VG
       below the filter's pole and slowed the wake to 1.06 us (doc/failures.rst). The
       variant's OTA drives twice the output current for the same reason.
     - wakeup of both blocks; ``make rf-spread`` with Rf 15 % either way
   * - 23
     - Noise from Rf. VG's noise is a flat floor near 57 nV/rtHz from 10 kHz to 1 MHz, and
       15 segments raised IOUT0's noise at 100 kHz by 24 %.
     - medium
     - Rf is 15.7 kOhm in the 1.2 V block and 11.5 kOhm in the variant, where VG's floor
       is lower. On the extractions IOUT0's noise at 100 kHz rose by 2.5 to 4.2 % in the
       1.2 V block and fell or rose by at most 4.0 % in the variant, and every other
       frequency of the four fell or rose by less.
     - the noise testbench of both blocks at every corner, before and after, in
       doc/datasheet.md
   * - 24
     - outbank_settle stops measuring. Its testbench took the final value 450 to 500 ns
       after the step, so a slow filter read too fast.
     - medium
     - The testbench runs 2 us and takes the final value as the mean of the last 200 ns.
       The limit stays at 500 ns.
     - outbank_settle at every corner
   * - 25
     - Supply steps. With the filter the 1.2 V outputs took 0.41 to 0.50 us to come back
       within 1 % after steps over 1.08 to 1.32 V with 100 ns edges, and the variant's
       outputs moved by about half their current through a step of 10 % of VDD.
     - low
     - The variant's kick resistor, which hangs from VG, sits in an NWell on VDD. Over the
       substrate its 400 fF held VG back from VDD (doc/failures.rst). The supply-step
       testbench steps VDD over the supply range at every corner.
     - supply_step_excursion and supply_step_recovery of both blocks; the crossings

The reviewer found that power-down current, the phase margin, PD pulses of 50 ns, the
start-up on a VDD ramp and gate leakage through Rf held with the filter.

A second reviewer, with the specification, the plan and a description of the filter as
built (the sizes above, the variant's kick of 40 units in an NWell, its OTA's doubled
output branches and the supply-step testbench), rebuilt both loops from the plan's sizes
and the kit's models, without the start-up cells, and reported two faults.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Rf's noise between the listed frequencies. In the reviewer's rebuilt 1.2 V loop,
       with an OTA of guessed sizes, VG's floor dips to 44 to 46 nV/rtHz from 250 to
       630 kHz, and IOUT0's noise there rose by up to 5.4 % at tt, 6.2 % at ss_cold and
       6.8 % at ff MOS with worst-case passives at 0 C, and 7.0 % with Rf 15 % long.
     - medium
     - None in this change. The reviewer's fix (two segments and 1.6 pF) woke the 1.2 V
       block in 1.04 us at ff_hot on the schematic bank, which then also carried 1.0 pF on
       VG. The noise testbench writes the whole spectrum, and on the extractions the worst
       change from 1 kHz to 10 MHz at the corners is +4.8 %, near 250 kHz at ss_cold.
       The drawn variant (R32) is 8.7 % above its noise before the filter at 100 kHz at
       tt, which signoff/pending lists.
     - the noise testbench at every corner, before and after, in doc/datasheet.md
   * - 31
     - Loop bandwidth under the budget. The filter adds about 1.7 pF to VG below 6 MHz,
       so the 1.2 V loop crosses under the plan's 2 MHz at ff_hot and at the crossings,
       and the variant's under its 1.5 MHz at ff_hot and the crossings in the reviewer's
       loop. The change gave no wake-up time at the crossings.
     - low
     - The budget is a means to the wake-up time, which the rows hold at every corner
       (0.47 to 0.71 us and 0.52 to 0.77 us) and the crossings and the Rf spread hold
       under 0.85 us. The 1.2 V loop crosses at 1.35 to 1.61 MHz at the corners and 1.13 to
       1.90 MHz at the crossings, with 73 deg or more, and the 1.2 V OTA is unchanged.
       With the variant's blocks drawn (R28, R30 and R31 of the datasheet) its loop
       crosses at 1.39 to 1.58 MHz at the corners and 1.08 MHz at ss_hot, and the wake
       takes 0.55 to 0.78 us at the corners and 0.84 us at the most at the crossings and
       with the Rf spread. signoff/pending lists the bandwidth under the budget.
     - wakeup, wakeup_imbalance and phase_margin rows; the crossings and ``make
       rf-spread``

The second reviewer also found these held: the rppd model passes no current to its body
and changes its resistance by 1.5 ppm/V with it, Rf stays under 20 kOhm at ss_cold
(17.2 kOhm, 19.8 kOhm with 15 % more), the kick of 40 units carries 7.2 to 12.0 uA and
the pre-pull 50 to 73 uA, the variant's OTA keeps at least 0.37 V across its mirrors and
0.46 V across its PMOS output at every corner and crossing, with 0.03 to 0.07 mV of
systematic offset, VGO returns to VDD within 80 ns of PD rising, and the filter adds no
leakage path.
