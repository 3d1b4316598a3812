# Ladder current against supply, attempt 2: a longer PMOS source

The PMOS source and its diode were made L = 8 um with W = 1920 um, for less drain conductance at the same Vdsat.

| Corner | ladder_spread_pct_code8 |
|---|---|
| tt | 1.16 |
| slow_cold | 1.32 |
| fast_hot | 1.04 |

Run: `signoff sim signoff/safefold.toml trim_supply` at each corner on a copy of commit 650c28e with this change. The spread grew. At slow_cold the source current moved 1.2% from 1.62 to 1.98 V and the sink current 0.3%, so the source sets the spread.
