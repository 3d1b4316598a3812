# Folder time constant, attempt 1: neutralised preamps

With the weak-inversion folders and the 16 real fine preamps on the ring, the time constant was about 509 ps at slow_cold and 404 ps at fast_hot, most of it the preamps' Miller capacitance on the ring taps. Each fine preamp got a pair of cross-coupled MIM capacitors (1.6 by 1.6 um) from each input to the opposite output, which cancel most of the input pair's gate-drain capacitance (commit b1da7d9).

| Corner | tau_max_ps before | tau_max_ps after |
|---|---|---|
| tt | | 318 |
| slow_cold | 509 | 299 |
| fast_hot | 404 | 330 |

Run: `signoff sim signoff/safefold.toml folder_pole` at each corner on the schematics before and after commit b1da7d9 (figures recorded in `signoff/pending` at commit 95027af). The change was adopted. The time constant fell by about 40% and still missed 220 ps at every corner.
