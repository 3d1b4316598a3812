# Fine core crossings over mismatch

This file is written by `make folder-mismatch` (scripts/folder_mismatch.sh and
tools/crossing_sigma.py) from one `signoff sim signoff/safefold.toml fine_core_dc --corner slow_cold
--samples 40` run of commit e2c7127 on the schematic, with ideal ladder taps. 40 samples
were read.
Each crossing is taken against its own sample's line through p = 16 to 48, so gain and offset are
removed. The line is extrapolated towards the ends, so the crossing sigma grows there; the sigma
of one code step is the figure that DNL follows.

| Figure | Value | Plan's budget |
|---|---|---|
| Largest crossing sigma, p = -8 to 72 | 0.600 LSB (9.38 mV) | 6.4 mV (quads, tails, loads, ring) |
| Largest sigma of one code step, p = 0 to 64 | 0.083 LSB | |
| RMS sigma of one code step, p = 0 to 64 | 0.064 LSB | 0.27 LSB with the comparators |

| p | Crossing sigma (LSB) | Crossing sigma (mV) |
|---|---|---|
| -8 | 0.582 | 9.09 |
| -7 | 0.573 | 8.95 |
| -6 | 0.571 | 8.93 |
| -5 | 0.576 | 9.00 |
| -4 | 0.581 | 9.09 |
| -3 | 0.586 | 9.16 |
| -2 | 0.592 | 9.26 |
| -1 | 0.599 | 9.35 |
| 0 | 0.600 | 9.38 |
| 1 | 0.595 | 9.30 |
| 2 | 0.590 | 9.22 |
| 3 | 0.584 | 9.12 |
| 4 | 0.579 | 9.04 |
| 5 | 0.550 | 8.59 |
| 6 | 0.519 | 8.12 |
| 7 | 0.487 | 7.61 |
| 8 | 0.459 | 7.18 |
| 9 | 0.434 | 6.78 |
| 10 | 0.410 | 6.41 |
| 11 | 0.386 | 6.04 |
| 12 | 0.365 | 5.70 |
| 13 | 0.333 | 5.20 |
| 14 | 0.298 | 4.66 |
| 15 | 0.269 | 4.20 |
| 16 | 0.247 | 3.85 |
| 17 | 0.213 | 3.33 |
| 18 | 0.186 | 2.90 |
| 19 | 0.168 | 2.62 |
| 20 | 0.163 | 2.55 |
| 21 | 0.140 | 2.19 |
| 22 | 0.141 | 2.21 |
| 23 | 0.169 | 2.64 |
| 24 | 0.205 | 3.21 |
| 25 | 0.200 | 3.13 |
| 26 | 0.194 | 3.02 |
| 27 | 0.195 | 3.04 |
| 28 | 0.201 | 3.14 |
| 29 | 0.190 | 2.97 |
| 30 | 0.181 | 2.83 |
| 31 | 0.181 | 2.82 |
| 32 | 0.188 | 2.93 |
| 33 | 0.188 | 2.93 |
| 34 | 0.201 | 3.15 |
| 35 | 0.225 | 3.52 |
| 36 | 0.245 | 3.84 |
| 37 | 0.232 | 3.63 |
| 38 | 0.217 | 3.40 |
| 39 | 0.206 | 3.22 |
| 40 | 0.197 | 3.07 |
| 41 | 0.149 | 2.34 |
| 42 | 0.112 | 1.75 |
| 43 | 0.116 | 1.81 |
| 44 | 0.155 | 2.43 |
| 45 | 0.173 | 2.71 |
| 46 | 0.207 | 3.23 |
| 47 | 0.244 | 3.81 |
| 48 | 0.279 | 4.36 |
| 49 | 0.291 | 4.54 |
| 50 | 0.308 | 4.81 |
| 51 | 0.331 | 5.16 |
| 52 | 0.353 | 5.52 |
| 53 | 0.366 | 5.71 |
| 54 | 0.377 | 5.89 |
| 55 | 0.390 | 6.10 |
| 56 | 0.405 | 6.33 |
| 57 | 0.413 | 6.46 |
| 58 | 0.426 | 6.66 |
| 59 | 0.448 | 7.01 |
| 60 | 0.476 | 7.43 |
| 61 | 0.485 | 7.58 |
| 62 | 0.494 | 7.71 |
| 63 | 0.502 | 7.84 |
| 64 | 0.511 | 7.99 |
| 65 | 0.515 | 8.05 |
| 66 | 0.516 | 8.06 |
| 67 | 0.522 | 8.15 |
| 68 | 0.527 | 8.23 |
| 69 | 0.522 | 8.16 |
| 70 | 0.517 | 8.07 |
| 71 | 0.520 | 8.13 |
| 72 | 0.533 | 8.33 |
