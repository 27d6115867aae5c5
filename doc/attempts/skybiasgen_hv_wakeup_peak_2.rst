Variant's wake-up peak, attempt 2: an earlier pre-pull stop
===========================================================

The variant's pre-pull stops with the branch current near 45 % of its final value. A
detector twice and four times as wide stops it earlier. With 108 kick units the worst
peak moved only from 1.88 to 1.86 and 1.84. With 144 kick units it fell to 1.60 to 1.63,
still above 1.5, while the wake grew to 1.20 to 1.32 us, past the 1 us stretch. Neither
was kept.

Runs: ``signoff sim signoff/skybiasgen_hv.toml wakeup`` at each corner, on the schematic
blocks and the extracted core.
