# safefold-adc

safefold-adc is a 6-bit, 200 MS/s folding-and-interpolating ADC, built as a hard macro for a SKY130 receiver in a 400 Mb/s PAM4 plastic-optical-fibre link. It sits at the baud-rate front end of the DSP. Four folding amplifiers with dummy end folds, a 32-resistor interpolation ring and 16 fine comparators resolve the folded signals, and three folded coarse comparators set the region and the flags. The 19 StrongARM latches sample the folded signals directly on the rising clock edge, so there is no track-and-hold. A 4-bit binary-weighted trim DAC sets the reference ladder current, and with it full scale, in 3% steps. The SystemVerilog encoder corrects bubbles, counts the cyclic fine code, synchronises it with the coarse region and registers a binary code with overflow and underflow flags.

This is the second cut. The folders were redesigned for sharp folds (weak-inversion quads, common-gate outputs, DC-subtracting current sources and a delay-equalised interpolation ring), every latch decides with its own offset in the DC benches, and the trim code is picked by a SystemVerilog tester sequence at 27 C and 1.8 V before every bench that judges a trimmed part. Every analog block is transistors on the schematic, and the whole macro converts at every corner. The model, the SNDR bench, the encoder flow and the fine core layout are not built yet, and several rows are still unmet (see Status).

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Resolution | | 6 | | bit |
| Sample rate | | 200 | | MS/s |
| Full scale, differential peak-to-peak | | 1.00 | | V |
| Input common mode | | 1.0 | | V |
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | | 85 | C |
| Reference current into iref | | 20 | | uA |
| Trim step, of nominal full scale | | 3 | | % |
| Trim range (codes 0 to 15) | -24 | | +21 | % |
| Latency, sample to code | | 1.5 | | clock cycles |

## Block diagram

```
 vinp,vinn ──┬──────────────────────────────┬──────────────────────────────────┐
 (50 ohm)    │                              │                                  │
             ▼                              ▼                                  ▼
       cm_follower ──mid──► ref_ladder ─taps─► fine_core ──S0..S15──► 16 preamp + latch ──┐
             ▲              ▲    │           (folder_a, 3 x folder,                       │
 iref ─► bias_gen ─► trim_dac    │            interp_ladder)                              ├─► encoder ─► code[5:0]
 trim[3:0] ───────────┘          └─taps p=0,16,32,48,64─► 3 coarse preamp + latch (A,B,C) ─┘   (SV)     ovf, unf
 clk ─► clock_buffer ──────────────────────────────────────► latches, encoder          rst_n ─┘
```

Input position is counted as p = 32 + Vd / 15.625 mV, so full scale runs from p = 0 to p = 64 and code k covers p from k to k + 1. Fine comparator m decides the sign of the interpolated signal S(m), which crosses zero at p = m + 16i. Coarse A is high above p = 32, B between 16 and 48, and C between 0 and 64.

## Results

The figures below come from one `signoff run signoff/safefold.toml` of commit `5d3a331`, made by `.ci/run` in a clean clone with an empty HOME on 2026-12-20. Every figure is from the schematic, with the kit's junction areas and estimated wire loads. No block is drawn or extracted yet. Each figure is the worst over the corners at which the row runs (tt, slow_cold and fast_hot unless the row names fewer). Rows after trim run at the code that the trim procedure picked at 27 C and 1.8 V for the corner's process: 8 at tt, 4 at slow_cold and 14 at fast_hot. The run ended in SIGNOFF OPEN, with both planted faults caught. A later clean-clone run of `b4f30ad`, after the measurements were made to share one sweep reader and decoder, gave the same figures.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| converts_typical | 0 gross errors | 0 | tt | met |
| converts | 0 gross errors | 0 | all | met |
| dnl | 0.5 LSB | 0.103 | fast_hot | met |
| inl | 0.75 LSB | 0.304 | slow_cold | met |
| missing_codes | 0 | 0 | all | met |
| monotonic | 0 reversals | 0 | all | met |
| no_missing_code_yield | 0.95 of 40 | 0.975 (39 of 40, latch offsets included) | slow_cold | met |
| beat_error | 1.5 LSB | 1.236 (1.048 at tt, 0.858 at fast_hot) | slow_cold | met |
| beat_error_stretch (printed) | 1.0 LSB | 1.236 | slow_cold | stretch, missed |
| model_agreement | 0.3 LSB | not measured, no model | | open |
| full_scale | +-2% | -1.377 (0.705 the other way) | slow_cold, 1.62 V | met |
| full_scale_untrimmed (printed) | | -14.7% to +13.4% | | stretch |
| full_scale_drift (printed) | | 4.4% to 5.5% | | stretch |
| trim_offset | 0.25 LSB | 0.0001 | all | met |
| sndr | 33 dB | not measured, no model | | open |
| power | 18 mW | 15.46 | tt | met |
| tail_headroom | 0 mV | 8.5 | slow_cold | met |
| follower_headroom | 0 mV | 126.7 | slow_cold | met |
| logic_bench | 0 failures | 0 (2 listed misses) | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_violations, setup_slack, hold_slack | | not measured, no flow | | open |

The project's own rows cover findings of the design review (see `doc/design_review.rst`) and the plan's budgets.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| end_crossings (p = -8 to 72) | 0.5 LSB | 4.25 (0.64 at slow_cold) | fast_hot | open |
| fold_polarity | 0 | 0 | all | met |
| folder_gain | 0.7 | 0.232 (0.736 at slow_cold) | fast_hot | open |
| folder_gain_hot | 0.35 | 0.232 | fast_hot | open |
| folder_tau | 220 ps | 330 (299 at slow_cold) | fast_hot | open |
| tap_skew | 10 ps | 7.7 | slow_cold | met |
| mid_tracking | 20 mV | 10.7 | slow_cold | met |
| cascode_headroom | 50 mV | 134.9 | slow_cold | met |
| source_headroom | 50 mV | 556.2 | slow_cold | met |
| trim_headroom | 50 mV | 58.0 | slow_cold | met |
| ladder_supply | 0.5% | 0.78 | slow_cold | open |
| comparator_decisions | 0 | 0 | all | met |
| coarse_thresholds | 6 LSB | 1.20 | fast_hot | met |
| slew_offset | +-0.2 LSB | -0.04 | tt | met |

![The 16 fine latch inputs against input position at the three corners](doc/plots/fine_latch_inputs.png)

The plot shows the 16 fine latch inputs of the transfer runs of that sign-off (`tools/plot_latch_inputs.py` on its `build/signoff/safefold/spec`). The folds reach about 380 mV at slow_cold, 220 mV at tt and 110 mV at fast_hot, against 150, 75 and 22 mV in the first cut.

Seconds of each bench in that run, summed over its runs, from the run folders through `tools/bench_seconds.py`, because report.json gives only the whole check's time (620 s on 8 cores). Each run is one single-threaded ngspice process, and the trimmed benches include their trim procedure. The total is about 4,300 CPU seconds, and the two planted faults took 17 s more.

| Bench | Runs | Seconds |
|---|---|---|
| beat | 3 | 1459 |
| convert | 3 | 1262 |
| untrimmed | 40 | 471 |
| power | 1 | 371 |
| comparator_tb | 3 | 295 |
| comparator_coarse_tb | 3 | 215 |
| trim | 9 | 124 |
| transfer | 3 | 54 |
| folder_pole | 3 | 30 |
| fine_core_slew | 1 | 22 |
| headroom | 3 | 14 |
| fine_core_dc | 3 | 7 |
| trim_supply | 3 | 3 |
| encoder_bench | 1 | under 1, with its build already made by the tests |

## Status

This cut converts at every corner and meets every row of the specification that has a transistor bench: DNL, INL, missing codes, monotonicity, the untrimmed yield, the beat error, full scale with the picked code, trim offset, power, headroom and the logic rows, all on the schematic. Everything that is not met or not built is listed with its reason in `signoff/pending`, which `signoff run` prints. The open points are the folder's own budget rows (gain at tt and fast_hot, time constant, the end crossings beyond the range at fast_hot), the ladder current's supply sensitivity, the misses at the crossed corners (`doc/crossed_corners.md`, among them the untrimmed yield at ss, -20 C, res low), and the parts not built yet: the fine core layout and its extraction, the real-number model and the SNDR bench, the encoder's OpenROAD flow and the layout and model faults.

## Pins

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | | 1.62 to 1.98 V |
| vss | supply | | ground |
| vinp, vinn | input | analog | differential input, 1.00 V peak-to-peak at 1.0 V common mode, driven through 50 ohm per side |
| iref | input | analog | 20 uA reference current into the macro |
| trim0 to trim3 | input | vdd logic | full-scale trim code, binary, trim3 the MSB; code 8 is nominal |
| clk | input | vdd logic | 200 MHz sampling clock; the rising edge is the sampling instant |
| rst_n | input | vdd logic | active-low reset of the encoder; every output is 0 while it is low |
| code0 to code5 | output | vdd logic | registered binary code, code5 the MSB, valid 1.5 clock cycles after its sample |
| ovf | output | vdd logic | input above full scale; code reads 63 |
| unf | output | vdd logic | input below full scale; code reads 0 |

## Commands

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Verilator, Icarus Verilog, Yosys and the `signoff` command. `signoff` is the project's sign-off tool. It is not part of this repository and must be installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Build everything from source, pick the trim code and convert a 115% test tone at the typical corner:

```
make tone
```

Run the tests and the whole sign-off (this is what CI runs):

```
make test
```

`make build` netlists the xschem schematics, compiles the measurements, the co-simulation library and the encoder's gate netlist. `make test-measures` and `make encoder-bench` run the short tests on their own. To simulate one bench at one corner, use `signoff sim signoff/safefold.toml BENCH --corner tt`.

Two longer runs are kept out of CI and recorded in `doc/`. `make crossed-corners` runs the block benches at the crossings that the operating ranges allow (ss at -20 C and 1.62 V with res low, ff at 85 C and 1.62 V with res high, sf and fs, tt with res high and res low) and the untrimmed yield at ss, -20 C, res low, through `corners/crossed.toml`, and writes `doc/crossed_corners.md`. `make folder-mismatch` runs the fine core over 40 mismatch samples at slow_cold and writes each crossing's sigma to `doc/folder_mismatch.md`.

## Trim procedure

The trim code is picked as a production tester would, at 27 C and 1.8 V. With the trim pins at code 8, the input is ramped slowly through windows around the first and last code edges (codes 1 and 63), and full scale is taken as 64/62 of the distance between them. Because the ladder current is 25 steps plus one step for each code, the full scale of every code is predicted from that ramp, and the code nearest 1.00 V is picked. If that is not code 8, the input is ramped once more at the picked code, and the prediction is made again from both ramps. The procedure is `meas/trim_procedure.sv`, and `scripts/trim_procedure.sh` runs it on the transistors of a sign-off run.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, each device with the reason for its size beside it |
| `spice/` | hand-written subcircuits above the leaves, up to `safefold_adc` |
| `rtl/` | encoder and its d_cosim wrapper |
| `meas/` | SystemVerilog measurements and the trim procedure: convert judge, beat error, DC transfer, trim |
| `benches/` | ngspice decks of the sign-off benches, with their post scripts and shared pieces in `benches/lib/` |
| `scripts/` | the trim procedure and trimmed-bench runners, the encoder bench, the longer recorded runs |
| `corners/` | the crossed-corner configuration, kept outside `signoff/` because it has no lock of its own |
| `tb/`, `tests/` | encoder bench and reset test, tests of the measurements, test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design failure notes, the recorded crossed-corner and mismatch runs, plots |
| `tools/` | the scripts that write the recorded tables and plots, and the bench seconds of a run |

The schematics in `xschem/` are the sources of the leaf cells. Edit them in xschem, and `make` netlists them.
