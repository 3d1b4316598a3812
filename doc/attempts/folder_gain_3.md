# Folder gain, attempt 3: the current into the gain, and other quads

Attempt 2 with the DC-subtracting sources scaled with the tails, so that the extra current raises the gain instead of standing in the common-gate devices, gave a gain of 0.282 at fast_hot and 0.561 at tt (a deck run of fine_core_dc with the changed devices). Single quad pairs with a 90 uA tail, one fold (125 mV) from their crossing, keep these fractions of the crossing slope after both neighbours cancel:

| Quad device (nfet_01v8_lvt) | fast_hot | slow_cold |
|---|---|---|
| W = 64, L = 0.15 | 0.43 | 0.75 |
| W = 32, L = 0.15 | 0.42 | 0.70 |
| W = 48, L = 0.25 | 0.43 | 0.68 |
| W = 64, L = 0.25 | 0.46 | 0.71 |
| W = 128, L = 0.5 | 0.48 | |

Runs: plain ngspice decks at fast_hot and slow_cold with the sign-off header of those corners, on the schematics of commit b755b60.

Analysis: the kit's lvt slope factor is near 1.65, not the 1.25 that the plan assumed, so a quad one fold away is only about 84% switched at 85 C and the neighbouring folds cancel about half of the slope. Longer or wider quads gain at most 12% at fast_hot and lose some when cold, and narrower ones cost the tail headroom. A gain of 0.35 at fast_hot within the 220 ps time constant needs about 1.6 gain per ns against 0.7 now, that is about twice the quad current, and the power row (18 mW, 17.5 mW used) does not hold it. The gain rows at tt and fast_hot are out of reach with this topology.
