Crossing runs
=============

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and
high supply. The runs below take the other pairings that the specification's ranges
allow, outside CI, on the extracted core with the other four blocks of each block as
schematics. ``make crossings`` and ``make crossings-hv`` first write
``build/extracted/sbg_core.spice`` with ``signoff extract``, and ``scripts/crossing.tcl``
writes each deck from the shared testbench, the block's include and the kit's corner
sections. ``build/crossings/BLOCK/summary.txt`` keeps the printed figures.

1.2 V block
-----------

The runs were first made by ``make crossings`` on the tree of commit 2b3ef62, where all
41 ran to their end in 13 min 19 s and none missed a limit. They were repeated on the
tree of commit 4a70ee6, with the testbenches shared with the variant, in 15 min 12 s
beside other jobs, and every figure in the table came out the same.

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

The phase margin at ff_cold is the lowest on record for this block, 62.4 deg against 67.4 deg at the
worst locked corner, and still 12 deg above the 50 deg limit. With the schematic core,
which has no wire loads on VA, VB and VC (``tclsh scripts/crossing.tcl -core
circuits/sbg_core.spice`` at the same two pairings), the loop read 62.9 and 72.5 deg, so
the extraction costs about 0.5 deg there.

The release point of the kick over 0 and 85 C, with three-sigma shifts of the sense
copy, comparator, OTA and MB, is a row of its own (release_low and release_high) and
runs at the three locked corners in CI.

3.3 V variant
-------------

``make crossings-hv`` ran on the tree of commit 4a70ee6, with the extraction that ``make
crossings`` had just written (``make -o extract crossings-hv``, because the two targets
started together and the second extraction had removed the file under the first). All
41 runs ran to their end in 18 min 54 s beside other jobs, and none missed a limit. PD
comes from logic of the same supply in every run.

That pass drew no mismatch for the thick-oxide devices, because ``scripts/crossing.tcl``
took the mismatch section for the thin-oxide models alone. Once it took both, the 30
seeds were run again with the same arguments (three at a time, outside the make target),
and the table gives their figures. Seeds 1 and 2 of the 1.2 V block, run again the same
way, gave the recorded figures to every printed digit.

.. list-table::
   :header-rows: 1

   * - Run
     - MOS
     - Passives and npn
     - Temperature
     - VDD
     - Testbench
     - Result
   * - ff_cold
     - ff
     - worst case
     - 0 C
     - 3.63 V
     - wakeup, startup, loop
     - 9.13 uA, wake-up 1.22 us; start-up 9.13 uA; phase margin 58.6 deg at 1.58 MHz
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 2.97 V
     - wakeup, startup, loop
     - 11.02 uA, wake-up 0.53 us; start-up 11.02 uA; phase margin 67.1 deg at 1.24 MHz
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 2.97 V
     - wakeup, startup
     - 11.02 uA, wake-up 0.52 us; start-up 11.02 uA
   * - load_08
     - tt
     - typical
     - 27 C
     - 3.3 V
     - wakeup, load diode 8/1 um (0.76 V at 10 uA)
     - 10.00 uA, wake-up 0.65 us
   * - load_13
     - tt
     - typical
     - 27 C
     - 3.3 V
     - wakeup, load diode 1/2.4 um (1.29 V at 10 uA)
     - 9.98 uA, wake-up 0.62 us
   * - ss_cold_mismatch
     - ss, mismatch models
     - worst case, mismatch models
     - 0 C
     - 2.97 V
     - wakeup, seeds 1 to 30
     - every output of every seed 8.79 to 9.37 uA, wake-up 0.97 us at the most

The wake-up at ff_cold, 1.22 us, is the slowest on record for the variant. It meets the
2 us limit but not the 1 us stretch, which the locked corners meet (0.72 us at the most).
The phase margin there, 58.6 deg, is also its lowest, 0.7 deg under the worst locked
corner.

A first pass of the same target, on the blocks before the fix in doc/failures.rst ("Block
locked at 120 to 160 uA after a VDD ramp at 85 C"), found the startup testbench at
160 uA (ss_hot) and 143 uA (ff_hot_low). The ff_hot_low case is now the variant's own row
startup_hot_low, the startup testbench at ff_hot run at 2.97 V, which read 142.8 uA with
the two circuit files of commit bfb7df6 and reads 11.02 uA now (`signoff sim
signoff/skybiasgen_hv.toml startup --corner ff_hot --at vdd=2.97`). No locked corner
pairs slow MOS with best-case passives, so ss_hot stays a crossing run. The release
window of the variant is its own row pair, as for the 1.2 V block.
