# Folder gain, attempt 1: weak-inversion quads

The first cut's quads ran in moderate inversion and its loads carried all the DC. The folders were redrawn with nfet_01v8_lvt quads of W = 64 um and L = 0.15 um in weak inversion, a common-gate device on each output with about 0.3 mA standing, DC-subtracting PMOS sources mirrored from the tail bias, and 1.73 kohm res_high_po loads.

| Corner | gain_min | tau_max_ps |
|---|---|---|
| tt | 0.459 | 317.9 |
| slow_cold | 0.736 | 299.3 |
| fast_hot | 0.232 | 329.5 |

Run: `signoff sim signoff/safefold.toml folder_pole` at each corner on the schematics of commit b755b60, with the real preamps on the ring. The gain at slow_cold meets 0.7; tt and fast_hot do not, and fast_hot misses the 0.35 floor.
