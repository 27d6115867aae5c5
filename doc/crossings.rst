Crossing runs
=============

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and
high supply. The runs below take the other pairings that the specification's ranges
allow, outside CI, on the extracted core with the other four blocks as schematics. They
were made by ``make crossings`` on the tree of commit 2b3ef62, which first writes
``build/extracted/sbg_core.spice`` with ``signoff extract``. ``scripts/crossing.tcl``
writes each deck from the testbench and the kit's corner sections, and
``build/crossings/summary.txt`` keeps the printed figures. All 41 runs ran to their end
in 13 min 19 s, and none missed a limit.

.. list-table::
   :header-rows: 1

   * - Run
     - MOS
     - Passives and npn
     - Temperature
     - VDD (PD logic)
     - Testbench
     - Result
   * - ff_cold
     - ff
     - worst case
     - 0 C
     - 1.32 V
     - wakeup, startup, loop
     - 9.26 uA, wake-up 0.36 us; start-up 9.26 uA; phase margin 62.4 deg at 2.14 MHz
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup, loop
     - 11.06 uA, wake-up 0.38 us; start-up 11.06 uA; phase margin 72.1 deg at 1.30 MHz
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup
     - 11.14 uA, wake-up 0.40 us; start-up 11.14 uA
   * - pd_low_ctl
     - ff
     - best case
     - 85 C
     - 1.32 V (1.08 V)
     - pdcur
     - 74.6 nA against 100 nA
   * - load_035
     - tt
     - typical
     - 27 C
     - 1.2 V
     - wakeup, load diode 4/1 um (0.35 V at 10 uA)
     - 10.12 uA, wake-up 0.41 us
   * - load_075
     - tt
     - typical
     - 27 C
     - 1.2 V
     - wakeup, load diode 0.8/4 um (0.76 V at 10 uA)
     - 9.94 uA, wake-up 0.41 us
   * - ss_cold_mismatch
     - ss, mismatch models
     - worst case, mismatch models
     - 0 C
     - 1.08 V
     - wakeup, seeds 1 to 30
     - every output of every seed 8.98 to 9.49 uA, wake-up 0.54 us at the most

The phase margin at ff_cold is the lowest on record, 62.4 deg against 67.4 deg at the
worst locked corner, and still 12 deg above the 50 deg limit. With the schematic core,
which has no wire loads on VA, VB and VC (``tclsh scripts/crossing.tcl -core
circuits/sbg_core.spice`` at the same two pairings), the loop read 62.9 and 72.5 deg, so
the extraction costs about 0.5 deg there.

The release point of the kick over 0 and 85 C, with three-sigma shifts of the sense
copy, comparator, OTA and MB, is a row of its own (release_low and release_high) and
runs at the three locked corners in CI.
