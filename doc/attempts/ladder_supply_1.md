# Ladder current against supply, attempt 1: current steering and cascodes

Each trim step steers its current to the ladder or to vdd, so that no mirror drain floats, both NMOS mirror banks are cascoded (L = 0.5 um), and the PMOS source that feeds the ladder top is L = 4 um (W = 960 um).

| Corner | ladder_spread_pct_code8 |
|---|---|
| tt | 0.65 |
| slow_cold | 0.78 |
| fast_hot | 0.58 |

Run: trim_supply in the sign-off runs of commits b4f30ad and 11cf6a6 (the same figures in both). Before the change, full scale at code 8 moved from +1.9% at 1.62 V to +4.3% at 1.98 V at tt.
