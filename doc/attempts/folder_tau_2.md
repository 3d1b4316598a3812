# Folder time constant, attempt 2: stronger tails

Every fold tail was raised by 25% with the quads widened to 72 um and the loads lowered to about 1180 ohm, so that the extra current stands in the common-gate devices and the output resistance falls (the same change as `folder_gain_2.md`).

| Corner | tau_max_ps, schematic | tau_max_ps, extracted, tails 22% stronger |
|---|---|---|
| tt | 272.9 | 341 |
| slow_cold | 259.7 | 322 |
| fast_hot | 283.9 | 353 |

Runs: `signoff sim signoff/safefold.toml folder_pole` at each corner on a copy of the schematics of commit b755b60 with the change; then the sign-off run of commit 6ce44cc with the change at 22% (88 fingers) and the extracted fine core, whose wiring had raised the time constant at tt from 318 to 397 ps. The change was adopted. The drawn wiring takes back most of what the current gave.
