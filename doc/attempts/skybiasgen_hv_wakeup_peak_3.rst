Variant's wake-up peak, attempt 3: a tighter OTA tail bound
===========================================================

After the kick lets go, VB stands up to 0.22 V above VA and the OTA drives VG down for
about 15 ns more, which adds to the overshoot. A tighter bound on the OTA's tail, of 20
and 28 rppd segments, limits that drive. With 72 kick units it gave worst peaks of 1.92
to 2.23, no better than the kick alone, and it was not kept.

The kept variant has 108 kick units and peaks at 1.82 to 1.88. The row wakeup_peak stays
open in signoff/pending.

Runs: ``signoff sim signoff/skybiasgen_hv.toml wakeup`` at each corner, on the schematic
blocks and the extracted core.
