Variant's wake-up peak, attempt 1: a weaker kick
================================================

The variant's outputs peaked at 2.71 to 3.25 times their final current with the first
kick of 36 rppd units. VG falls at 3 to 5 mV/ns under the kick, while VA and the replica
tap lag the branch current by about 50 ns, so the comparator lets go only after the
branch has overshot. A kick of 72 units gave a worst peak of 2.28 (wake 0.67 us) and 108
units gave 1.82 to 1.88 at tt, ss_cold and ff_hot (wake 0.74 to 0.80 us). The 108 units
are kept. A still weaker kick would push the wake past the 1 us stretch before it met
the bound of 1.5, as it did in the 1.2 V block (48 units: 1.48 at a 0.99 us wake).

Runs: ``signoff sim signoff/skybiasgen_hv.toml wakeup`` at each corner, on the schematic
blocks and the extracted core.
