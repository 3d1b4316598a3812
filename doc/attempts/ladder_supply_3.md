# Ladder current against supply, attempt 3: more margin for the source

The PMOS source and diode were made W = 1920 um at L = 4 um, for 40% less Vdsat and so more margin over saturation at 1.62 V; separately, both NMOS cascodes were made L = 1 um (W = 320 um).

| Change | tt | slow_cold | fast_hot |
|---|---|---|---|
| source W = 1920 um | 0.63 | 0.74 | 0.56 |
| cascodes L = 1 um | 0.63 | 0.75 | 0.56 |

Run: `signoff sim signoff/safefold.toml trim_supply` at each corner on a copy of commit 650c28e with each change. Neither was adopted, for about 5% less spread at twice the area.

Analysis: the source's drain sits at the ladder top, near 1.4 V, so it sees the whole 0.36 V supply step while its diode does not. A PMOS cascode would need about 0.2 V more than the 0.22 V that the source has at 1.62 V, code 15, slow_cold (trim_headroom is 58 mV against 50). The 0.5% budget is out of reach with this topology at this supply.
