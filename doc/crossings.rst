Crossing runs
=============

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and
high supply. The runs below take the other pairings that the specification's ranges
allow, on the schematic, outside CI. They were made by ``make crossings`` on the
circuits of commit 888fa2c (``scripts/crossing.tcl`` writes each deck from the
testbench and the kit's corner sections, and ``build/crossings/summary.txt`` keeps the
printed figures). Every run below ran to its end, and none missed a limit.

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
     - wakeup, startup
     - 9.26 uA, wake-up 0.36 us; start-up 9.26 uA
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup
     - 11.06 uA, wake-up 0.38 us; start-up 11.06 uA
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup
     - 11.14 uA, wake-up 0.38 us; start-up 11.14 uA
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
     - every output of every seed 8.93 to 9.56 uA, wake-up 0.53 us at the most

The release point of the kick over 0 and 85 C, with three-sigma shifts of the sense
copy, comparator, OTA and MB, is a row of its own (release_low and release_high) and
runs at the three locked corners in CI.
