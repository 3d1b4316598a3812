# End crossings, attempt 2: end-fold balance currents from a replica pair

To make up for the missing outer residual, the dummy folds' tails and the balance tails were lowered by a current that follows that residual with temperature. In each folder two quarter-size copies of a quad pair sit on adjacent taps (refp0 and refp1, refn1 and refn0, 125 mV apart), so their off currents follow the residual of a pair one fold away. A PMOS diode takes the summed off current, and PMOS mirrors put it into the dummy folds' tail nodes (25 units each) and the balance tails (48 units each), which lowers those tails. The ratio of about 1 to 2 keeps the offset of the folds in range unchanged. Folders B to D get 13 new devices and folder_a 11 (it has no balance quad). No port changes.

| Device | Size | Note |
|---|---|---|
| MRPA, MRPB, MRNA, MRNB | nfet_01v8_lvt W = 16, nf = 2, L = 0.15 | replica pairs at the quad density |
| MRTP, MRTN | nfet_01v8 W = 36, nf = 18, L = 1 | 22.5 uA each |
| MRD | pfet_01v8 W = 2, L = 2 | diode for the off currents |
| MRS0P, MRS0N, MRS5P, MRS5N (folder_a: MRS0P, MRS0N, MRS6P, MRS6N) | pfet_01v8 W = 50, nf = 25, L = 2 | dummy tails |
| MRS6P, MRS6N (folders B to D) | pfet_01v8 W = 96, nf = 48, L = 2 | balance tails |

| Corner | end_error_max_lsb | tap_skew_ps | gain_min | tau_max_ps | dnl_lsb |
|---|---|---|---|---|---|
| tt | 0.42 (1.96 before) | 19.8 (6.48 before) | 0.458 | 327.1 | 0.106 |
| slow_cold | 0.62 (0.64 before) | 12.1 (7.75 before) | 0.736 | 301.5 | 0.111 |
| fast_hot | 0.32 (4.25 before) | 33.5 (5.78 before) | 0.228 | 359.5 | 0.085 |

Runs: `signoff sim signoff/safefold.toml fine_core_dc` and `folder_pole` at each corner on a copy of the schematics of commit b755b60 (with the estimated wire loads of that time) with these changes, in the same round as `doc/attempts/folder_gain_2.md`. `signoff/pending` of commit f66a3f1 records the three end-crossing figures (0.42, 0.62 and 0.32 LSB) and the skew range (12 to 34 ps) without naming the corners. The corners and the other columns are from the logs of those runs. The change adds 0.18 mA at tt (the eight replica tails), and the macro's power went from 15.46 to 15.79 mW at tt. The headroom rows held at slow_cold (tail 8.92 mV, cascode 135.9 mV, source 556.3 mV, trim 58.0 mV).

Before the replica, fixed finger counts were tried. The best worst case over the three corners was 1.74 LSB (dummy tails 64 of 72 fingers, balance 56 and 58). The best fast_hot figure, 0.65 LSB, came with 2.0 LSB at slow_cold, because a fixed current matches the residual at one temperature only.

Analysis: the replica meets the row at tt and fast_hot and misses by 0.12 LSB at slow_cold. There the rest is the bow that the baseline already has (crossings 2 to 12 about +0.55 LSB and 52 to 62 about -0.55 LSB against the interior line), not the dummies. The change was not adopted because the tap skew rose above its 10 ps row at every corner. The phase delays drift steadily across the taps (484 ps at S0 to 451 ps at S15 at fast_hot, against a flat 456 to 458 ps before). Plain finger-count reweighting with no new devices did the same (44.5 ps at fast_hot), while lighter dummies alone (10.5 ps) or a lighter balance alone (6.4 ps) barely moved it. A 0.8 pF capacitor on the mirror gate, restoring the common-gate currents, or moving the bench's operating point by 0.6 LSB changed nothing, and the cause was not found in that round.
