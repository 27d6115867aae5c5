Crossing runs
=============

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and
high supply. The runs below take the other pairings that the specification's ranges
allow, outside CI. Every block that has a layout key in the block's configuration runs
from its extraction, so the 1.2 V block runs on all five extractions and the variant on
the extracted core with its other four blocks as schematics. ``make crossings`` and
``make crossings-hv`` first write ``build/extracted/`` with ``signoff extract``, and
``scripts/crossing.tcl`` writes each deck from the shared testbench, the block's include
and the kit's corner sections. It stops if a drawn block's extraction is missing, and
names the extracted blocks in every result line. ``build/crossings/BLOCK/summary.txt``
keeps the printed figures.

1.2 V block
-----------

The runs were first made by ``make crossings`` on the tree of commit 2b3ef62, and again on
those of commits 4a70ee6 and 05678fa with the four other blocks as schematics. The table
gives the runs on the circuits and testbenches of commit c064a42, with all five blocks
extracted, where all 41 ran to their end in 15 min beside a ``.ci/run``. No figure is
outside a limit of the specification or of an own row. The peak over the final current
at ff_cold is 1.495, just under the 1.5 that the wakeup_peak row holds at the locked
corners (1.55 on the tree of 05678fa).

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
     - 9.14 uA, wake-up 0.55 us, peak 1.495; start-up 9.14 uA; phase margin 61.5 deg at 2.21 MHz
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup, loop
     - 11.06 uA, wake-up 0.61 us, peak 1.05; start-up 11.06 uA; phase margin 70.4 deg at 1.41 MHz
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup
     - 11.11 uA, wake-up 0.52 us, peak 1.07; start-up 11.11 uA
   * - pd_low_ctl
     - ff
     - best case
     - 85 C
     - 1.32 V (1.08 V)
     - pdcur
     - 63.7 nA against 100 nA
   * - load_035
     - tt
     - typical
     - 27 C
     - 1.2 V
     - wakeup, load diode 4/1 um (0.35 V at 10 uA)
     - 10.03 uA, wake-up 0.49 us, peak 1.27
   * - load_075
     - tt
     - typical
     - 27 C
     - 1.2 V
     - wakeup, load diode 0.8/4 um (0.76 V at 10 uA)
     - 9.85 uA, wake-up 0.50 us, peak 1.26
   * - ss_cold_mismatch
     - ss, mismatch models
     - worst case, mismatch models
     - 0 C
     - 1.08 V
     - wakeup, seeds 1 to 30
     - every output of every seed 8.97 to 9.35 uA, wake-up 0.64 us and peak 1.41 at the most

The phase margin at ff_cold is the lowest on record for this block, 61.5 deg against 66.1
deg at the worst locked corner, and still 11 deg above the 50 deg limit. It was 62.4 deg
with the four other blocks as schematics. The wake-up and start-up currents sit 1 % lower
than on the tree of 05678fa, as at the locked corners (README.md).

The release point of the kick over 0 and 85 C, with three-sigma shifts of the sense
copy, comparator, OTA and MB, is a row of its own (release_low and release_high) and
runs at the three locked corners in CI.

3.3 V variant
-------------

``make crossings-hv`` first ran on the tree of commit 4a70ee6, and again on that of 05678fa
after the drift trim and the weaker kick. The table gives the runs on the tree of commit
3c773ee, with the output filter, the kick of 40 units in an NWell and the OTA's doubled
output branches, whose variant circuits and testbenches equal those of c97cea1. All 43
runs ran to their end, and none missed a limit of the specification or of an own row.
PD comes from logic of the same supply in every run, and the mismatch seeds draw the
thick-oxide mismatch models too.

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
     - wakeup, startup, supply_step, loop
     - 9.19 uA, wake-up 0.75 us, peak 1.16; start-up 9.19 uA; supply steps 6.05 %, back in 0.29 us; phase margin 68.6 deg at 1.68 MHz
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 2.97 V
     - wakeup, startup, supply_step, loop
     - 11.11 uA, wake-up 0.57 us, peak 1.21; start-up 11.11 uA; supply steps 4.90 %, back in 0.27 us; phase margin 73.8 deg at 1.30 MHz
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 2.97 V
     - wakeup, startup, supply_step
     - 11.12 uA, wake-up 0.57 us, peak 1.20; start-up 11.12 uA; supply steps 5.19 %, back in 0.27 us
   * - load_08
     - tt
     - typical
     - 27 C
     - 3.3 V
     - wakeup, load diode 8/1 um (0.76 V at 10 uA)
     - 10.07 uA, wake-up 0.64 us, peak 1.20
   * - load_13
     - tt
     - typical
     - 27 C
     - 3.3 V
     - wakeup, load diode 1/2.4 um (1.29 V at 10 uA)
     - 10.05 uA, wake-up 0.65 us, peak 1.17
   * - ss_cold_mismatch
     - ss, mismatch models
     - worst case, mismatch models
     - 0 C
     - 2.97 V
     - wakeup, seeds 1 to 30
     - every output of every seed 8.94 to 9.47 uA, wake-up 0.79 us and peak 1.16 at the most

Before the filter the wake-up at ff_cold took 0.76 us and peaked at 2.10, and the phase
margin there was 59.7 deg at 1.63 MHz, 8.9 deg under today's. The supply steps at the crossings span the supply
range, as at the locked corners, so they match the locked corners' steps with the MOS
and passives crossed.

A first pass of the same target, on the blocks before the fix in doc/failures.rst ("Block
locked at 120 to 160 uA after a VDD ramp at 85 C"), found the startup testbench at
160 uA (ss_hot) and 143 uA (ff_hot_low). The ff_hot_low case is now the variant's own row
startup_hot_low, the startup testbench at ff_hot run at 2.97 V, which read 142.8 uA with
the two circuit files of commit bfb7df6 and 11.02 uA on those of commit 4a70ee6 (`signoff
sim signoff/skybiasgen_hv.toml startup --corner ff_hot --at vdd=2.97`), and 11.12 uA in
R12 of the datasheet on those of commit 05678fa. No locked corner
pairs slow MOS with best-case passives, so ss_hot stays a crossing run. The release
window of the variant is its own row pair, as for the 1.2 V block.
