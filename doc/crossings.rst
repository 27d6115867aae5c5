Crossing runs
=============

The locked corners pair slow MOS with cold and low supply, and fast MOS with hot and
high supply. The runs below take some of the other pairings that the specification's
ranges allow, outside CI. Every block that has a layout key in the block's configuration
runs from its extraction, so both blocks run on all five of their extractions. ``make
crossings`` and ``make crossings-hv`` first write ``build/extracted/`` with ``signoff
extract``, and ``scripts/crossing.tcl`` writes each deck from the shared testbench, the
block's include and the kit's corner sections. It stops if a drawn block's extraction is
missing, and names the extracted blocks in every result line. The targets run six
crossings at once (``CROSS_JOBS``), each in its own folder on one ngspice thread, and
``build/crossings/BLOCK/summary.txt`` keeps the printed figures.

1.2 V block
-----------

The runs were first made by ``make crossings`` on the tree of commit 2b3ef62, again on
those of commits 4a70ee6 and 05678fa with the four other blocks as schematics, and on the
circuits of c064a42 with all five extracted. The table gives the runs on the tree of
commit 274145e (the circuits and testbenches of c97cea1, with the output filter), with all
five blocks extracted. All 44 ran to their end, and no figure is outside a limit of the
specification or of an own row. The wake-up stays inside the 1 us stretch at every
crossing in the table. At slow MOS with worst-case passives, 85 C and 1.08 V, which the
table does not hold, it misses the 1 us stretch and stays inside the specification's
2 us.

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
     - wakeup, startup, supply_step, loop
     - 9.14 uA, wake-up 0.54 us, peak 1.18; start-up 9.14 uA; supply steps 6.29 %, back in 0.23 us; phase margin 73.4 deg at 1.90 MHz
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup, supply_step, loop
     - 11.06 uA, wake-up 0.84 us, peak 1.00; start-up 11.06 uA; supply steps 5.69 %, back in 0.27 us; phase margin 78.1 deg at 1.13 MHz
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 1.08 V
     - wakeup, startup, supply_step
     - 11.11 uA, wake-up 0.69 us, peak 1.00; start-up 11.11 uA; supply steps 5.57 %, back in 0.25 us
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
     - 10.03 uA, wake-up 0.68 us, peak 1.05
   * - load_075
     - tt
     - typical
     - 27 C
     - 1.2 V
     - wakeup, load diode 0.8/4 um (0.76 V at 10 uA)
     - 9.85 uA, wake-up 0.67 us, peak 1.04
   * - ss_cold_mismatch
     - ss, mismatch models
     - worst case, mismatch models
     - 0 C
     - 1.08 V
     - wakeup, seeds 1 to 30
     - every output of every seed 8.90 to 9.38 uA, wake-up 0.72 us and peak 1.11 at the most

Before the filter the peak at ff_cold was 1.495 and the phase margin there 61.5 deg at
2.21 MHz. The wake at ss_hot, 0.84 us, is the slowest on record here, against 0.61 us
before the filter. A first run of the same target on commit 4816051, whose bank also
carried 1.0 pF on VG, read 1.16 us there and 1.00 us at ff_hot_low, and that capacitor
was taken out (doc/failures.rst).

The release point of the kick over 0 and 85 C, with three-sigma shifts of the sense
copy, comparator, OTA and MB, is a row of its own (release_low and release_high) and
runs at the three locked corners in CI.

3.3 V variant
-------------

``make crossings-hv`` first ran on the tree of commit 4a70ee6, again on that of 05678fa
after the drift trim and the weaker kick, and on that of 3c773ee with the output filter,
all with the variant's four blocks of its own as schematics. The table gives the runs on
the circuits and testbenches of commit 4218b2e, with all five blocks extracted (R30 of the
datasheet). All 43 runs ran to their end, and none missed a limit of the specification or
of an own row. PD comes from logic of the same supply in every run, and the mismatch seeds
draw the thick-oxide mismatch models too.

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
     - 9.19 uA, wake-up 0.72 us, peak 1.23; start-up 9.19 uA; supply steps 6.95 %, back in 0.32 us; phase margin 66.3 deg at 1.72 MHz
   * - ss_hot
     - ss
     - best case
     - 85 C
     - 2.97 V
     - wakeup, startup, supply_step, loop
     - 11.11 uA, wake-up 0.62 us, peak 1.30; start-up 11.11 uA; supply steps 6.19 %, back in 0.31 us; phase margin 76.1 deg at 1.08 MHz
   * - ff_hot_low
     - ff
     - best case
     - 85 C
     - 2.97 V
     - wakeup, startup, supply_step
     - 11.12 uA, wake-up 0.61 us, peak 1.28; start-up 11.12 uA; supply steps 6.09 %, back in 0.30 us
   * - load_08
     - tt
     - typical
     - 27 C
     - 3.3 V
     - wakeup, load diode 8/1 um (0.76 V at 10 uA)
     - 10.07 uA, wake-up 0.65 us, peak 1.28
   * - load_13
     - tt
     - typical
     - 27 C
     - 3.3 V
     - wakeup, load diode 1/2.4 um (1.29 V at 10 uA)
     - 10.05 uA, wake-up 0.66 us, peak 1.26
   * - ss_cold_mismatch
     - ss, mismatch models
     - worst case, mismatch models
     - 0 C
     - 2.97 V
     - wakeup, seeds 1 to 30
     - every output of every seed 8.78 to 9.43 uA, wake-up 0.83 us and peak 1.26 at the most

Against the runs on the schematic blocks (the tree of commit 3c773ee), the wakes peak 0.07
to 0.10 higher, as at the locked corners, and the supply steps move IOUT0 by about one
point more. The phase margin at ff_cold fell from 68.6 to 66.3 deg, and the loop at ss_hot
crosses at 1.08 MHz (1.30 MHz before), under the plan's 1.5 MHz, with 76.1 deg. Its wake
there still takes 0.62 us. The mismatch seeds spread wider (8.78 to 9.43 uA against 8.94
to 9.47 uA), because each drawn finger draws its own mismatch. Before the filter the
wake-up at ff_cold took 0.76 us and peaked at 2.10. The supply steps at the crossings span
the supply range, as at the locked corners, so they match the locked corners' steps with
the MOS and passives crossed.

A first pass of the same target, on the blocks before the fix in doc/failures.rst ("Block
locked at 120 to 160 uA after a VDD ramp at 85 C"), found the startup testbench at
160 uA (ss_hot) and 143 uA (ff_hot_low). The ff_hot_low case is now the variant's own row
startup_hot_low, the startup testbench at ff_hot run at 2.97 V, which read 142.8 uA with
the two circuit files of commit bfb7df6 and 11.02 uA on those of commit 4a70ee6 (`signoff
sim signoff/skybiasgen_hv.toml startup --corner ff_hot --at vdd=2.97`), and 11.12 uA in
R12 of the datasheet on those of commit 05678fa. No locked corner
pairs slow MOS with best-case passives, so ss_hot stays a crossing run. The release
window of the variant is its own row pair, as for the 1.2 V block.

Rf spread
---------

The output filter's Rf is poly, whose sheet resistance spreads by about 10 % over the
corners, on top of the corner's own shift. ``make rf-spread`` wakes both blocks at the three
locked corners with every segment of Rf 15 % shorter and 15 % longer
(``scripts/crossing.tcl -rf``), from the extractions of both blocks. The 1.2 V block's
runs were made on the tree of commit 274145e (R24 of the datasheet), and a second pass on
the circuits and testbenches of commit 4218b2e (R31) gave the same figures. The variant's
runs below are R31's, with all five blocks extracted. All twelve of each pass ran to their
end.

.. list-table::
   :header-rows: 1

   * - Block
     - Rf
     - tt
     - ss_cold
     - ff_hot
   * - skybiasgen
     - 0.85
     - 0.69 us, peak 1.07
     - 0.71 us, peak 1.11
     - 0.51 us, peak 1.02
   * - skybiasgen
     - 1.15
     - 0.66 us, peak 1.04
     - 0.70 us, peak 1.07
     - 0.42 us, peak 1.00
   * - skybiasgen_hv
     - 0.85
     - 0.63 us, peak 1.37
     - 0.74 us, peak 1.31
     - 0.54 us, peak 1.48
   * - skybiasgen_hv
     - 1.15
     - 0.69 us, peak 1.19
     - 0.84 us, peak 1.14
     - 0.56 us, peak 1.30

Every wake stays inside the 1 us stretch and every peak under the 1.5 of wakeup_peak. A
short Rf raises the variant's peak at ff_hot to 1.48, 0.08 above its value on the
schematic blocks (1.40), so the drawn variant keeps little margin there. A long Rf slows
its wake at ss_cold to 0.84 us.
