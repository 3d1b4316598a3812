# Fine core crossings over mismatch

This file is written by `make folder-mismatch` (scripts/folder_mismatch.sh and
tools/crossing_sigma.py) from one `signoff sim signoff/safefold.toml fine_core_dc --corner slow_cold
--samples 40` run of commit 3191ee2 on the extracted fine core, with ideal ladder taps. 40 samples
were read.
Each crossing is taken against its own sample's line through p = 16 to 48, so gain and offset are
removed. The line is extrapolated towards the ends, so the crossing sigma grows there; the sigma
of one code step is the figure that DNL follows.

| Figure | Value | Plan's budget |
|---|---|---|
| Largest crossing sigma, p = -8 to 72 | 0.563 LSB (8.79 mV) | 6.4 mV (quads, tails, loads, ring) |
| Largest sigma of one code step, p = 0 to 64 | 0.090 LSB | |
| RMS sigma of one code step, p = 0 to 64 | 0.067 LSB | 0.27 LSB with the comparators |

| p | Crossing sigma (LSB) | Crossing sigma (mV) |
|---|---|---|
| -8 | 0.545 | 8.51 |
| -7 | 0.523 | 8.17 |
| -6 | 0.509 | 7.96 |
| -5 | 0.503 | 7.87 |
| -4 | 0.507 | 7.92 |
| -3 | 0.503 | 7.87 |
| -2 | 0.507 | 7.93 |
| -1 | 0.515 | 8.05 |
| 0 | 0.527 | 8.24 |
| 1 | 0.525 | 8.20 |
| 2 | 0.525 | 8.20 |
| 3 | 0.531 | 8.30 |
| 4 | 0.537 | 8.40 |
| 5 | 0.542 | 8.48 |
| 6 | 0.550 | 8.60 |
| 7 | 0.558 | 8.72 |
| 8 | 0.563 | 8.79 |
| 9 | 0.540 | 8.43 |
| 11 | 0.479 | 7.48 |
| 12 | 0.447 | 6.98 |
| 13 | 0.403 | 6.30 |
| 14 | 0.358 | 5.59 |
| 15 | 0.322 | 5.02 |
| 16 | 0.297 | 4.65 |
| 17 | 0.242 | 3.78 |
| 18 | 0.194 | 3.03 |
| 19 | 0.174 | 2.72 |
| 20 | 0.182 | 2.84 |
| 21 | 0.161 | 2.51 |
| 22 | 0.147 | 2.29 |
| 23 | 0.148 | 2.32 |
| 24 | 0.163 | 2.54 |
| 25 | 0.161 | 2.52 |
| 26 | 0.166 | 2.60 |
| 27 | 0.180 | 2.82 |
| 28 | 0.197 | 3.09 |
| 29 | 0.204 | 3.19 |
| 30 | 0.216 | 3.37 |
| 31 | 0.231 | 3.61 |
| 32 | 0.244 | 3.82 |
| 33 | 0.237 | 3.70 |
| 34 | 0.226 | 3.53 |
| 35 | 0.217 | 3.39 |
| 36 | 0.208 | 3.25 |
| 37 | 0.175 | 2.74 |
| 38 | 0.150 | 2.34 |
| 39 | 0.147 | 2.29 |
| 40 | 0.164 | 2.57 |
| 41 | 0.144 | 2.26 |
| 42 | 0.135 | 2.11 |
| 43 | 0.144 | 2.25 |
| 44 | 0.164 | 2.56 |
| 45 | 0.165 | 2.58 |
| 46 | 0.183 | 2.86 |
| 47 | 0.220 | 3.44 |
| 48 | 0.265 | 4.14 |
| 49 | 0.282 | 4.40 |
| 50 | 0.311 | 4.86 |
| 51 | 0.350 | 5.46 |
| 52 | 0.392 | 6.12 |
| 53 | 0.426 | 6.65 |
| 54 | 0.461 | 7.20 |
| 55 | 0.495 | 7.73 |
| 56 | 0.521 | 8.14 |
| 57 | 0.533 | 8.33 |
| 58 | 0.542 | 8.46 |
| 59 | 0.549 | 8.57 |
| 60 | 0.552 | 8.62 |
| 61 | 0.521 | 8.15 |
| 62 | 0.487 | 7.61 |
| 63 | 0.459 | 7.18 |
| 64 | 0.443 | 6.92 |
| 65 | 0.440 | 6.87 |
| 66 | 0.448 | 7.00 |
| 67 | 0.465 | 7.27 |
| 68 | 0.489 | 7.65 |
| 69 | 0.497 | 7.77 |
| 70 | 0.512 | 7.99 |
| 71 | 0.535 | 8.35 |
| 72 | 0.560 | 8.74 |
