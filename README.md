# safefold-adc

safefold-adc is a 6-bit, 200 MS/s folding-and-interpolating ADC, built as a hard macro for a SKY130 receiver in a 400 Mb/s PAM4 plastic-optical-fibre link. It sits at the baud-rate front end of the DSP. Four folding amplifiers with dummy end folds, a 32-resistor interpolation ring and 16 fine comparators resolve the folded signals, and three folded coarse comparators set the region and the flags. The 19 StrongARM latches sample the folded signals directly on the rising clock edge, so there is no track-and-hold. A 4-bit binary-weighted trim DAC sets the reference ladder current, and with it full scale, in 3% steps. The SystemVerilog encoder corrects bubbles, decodes the position of the edge in the cyclic fine code, synchronises it with the coarse region and registers a binary code with overflow and underflow flags.

This is the second cut. The folders were redesigned for sharp folds (weak-inversion quads, common-gate outputs, DC-subtracting current sources and a delay-equalised interpolation ring), and every latch decides with its own offset in the DC benches. The fine core (the four folders and the interpolation ring) is drawn in Magic, passes DRC and LVS, and every bench that holds it simulates its extraction; the other analog blocks are transistors on the schematic. A real-number SystemVerilog model, with its parameters from block runs at the same corner, runs the trim procedure before every bench that judges a trimmed part and carries the SNDR row. The encoder goes through the stock OpenROAD flow, and the power bench simulates its routed netlist. The whole macro converts at every corner. The datasheet is `doc/datasheet.md`. Several of the project's own rows are still unmet (see Status).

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

The figures below come from one `.ci/run` of commit `881d719` in a clean clone with an empty HOME on 2026-12-22: `signoff run signoff/fine_core.toml` ended in SIGNOFF PASS and `signoff run signoff/safefold.toml` in SIGNOFF OPEN, with all planted faults caught and the tests 9 passed, 0 failed. Each figure is the worst over the corners at which the row runs (tt, slow_cold and fast_hot unless the row names fewer). The Source column says what the bench simulates: the extracted fine core alone, the extracted fine core with the other blocks on the schematic (signoff calls these rows "on the schematic", because those blocks are not drawn), the schematic alone, the routed encoder, or the model. The trim code is picked by the procedure on the model at 27 C and 1.8 V for the corner's process: 8 at tt, 4 at slow_cold and 14 at fast_hot, the same codes as the procedure on the transistors. The datasheet (`doc/datasheet.md`) gives every row with its minimum, typical and maximum, its bench and its source, and the main curves.

The drawn fine core (`signoff/fine_core.toml`):

| Check or row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | 0 | 0 | | met |
| LVS against `spice/fine_core.spice` | match | 368 devices and 62 ports match | | met |
| dnl of the fine core's crossings, ideal taps | 0.5 LSB | 0.334 (0.088 at best) | fast_hot | met |
| area | | 121,347 um2 (280 by 433 um) | | |
| wiring capacitance | | 10,148 fF | | |
| fault quad_drain_wrong_output | caught | caught by LVS | | met |

The macro (`signoff/safefold.toml`):

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| converts_typical | 0 gross errors | 0 | tt | extracted fine core, rest schematic | met |
| converts | 0 gross errors | 0 | all | extracted fine core, rest schematic | met |
| dnl, nominal devices | 0.5 LSB | 0.113 | fast_hot | extracted fine core, rest schematic | met |
| inl, nominal devices | 0.75 LSB | 0.346 | fast_hot | extracted fine core, rest schematic | met |
| missing_codes, nominal devices | 0 | 0 | all | extracted fine core, rest schematic | met |
| monotonic, nominal devices | 0 reversals | 0 | all | extracted fine core, rest schematic | met |
| no_missing_code_yield | 0.95 of 40 | 1.0 (40 of 40, latch offsets included) | slow_cold | extracted fine core, rest schematic | met |
| beat_error | 1.5 LSB | 1.003 (0.988 at slow_cold, 0.950 at fast_hot) | tt | extracted fine core, rest schematic | met |
| beat_error_low_supply | 1.5 LSB | 1.477 (1.337 typical, 1.349 slow, 1.477 fast), every input phase: 512 samples at 97.27 MHz | fast, 1.62 V, 85 C | extracted fine core, rest schematic | met |
| beat_error_stretch (printed) | 1.0 LSB | 1.003 | tt | extracted fine core, rest schematic | stretch, missed |
| model_agreement | 0.3 LSB | 0.181 (0.150 at tt, 0.125 at fast_hot) | slow_cold | model against transistors | met |
| full_scale | +-2% | -1.373 (0.738 the other way) | slow_cold, 1.62 V | extracted fine core, rest schematic | met |
| full_scale_untrimmed (printed) | | -14.6% to +13.6% | | extracted fine core, rest schematic | stretch |
| full_scale_drift (printed) | | 4.4% to 5.2% | | extracted fine core, rest schematic | stretch |
| trim_offset | 0.25 LSB | 0.0002 | all | extracted fine core, rest schematic | met |
| sndr | 33 dB | 34.61 (35.45 at tt, 35.28 at slow_cold) | fast_hot | model | met |
| sndr_transistors | 33 dB | 33.52 (34.84 at tt), 128-point record at 98.4375 MHz | fast_hot | extracted fine core, rest schematic | met |
| sndr_model_gap | 0.5 dB | 0.578 (0.440 at fast_hot) | tt | model against transistors | open |
| sndr_stretch (printed) | 35 dB | 34.61 | fast_hot | model | stretch, missed |
| power | 18 mW | 17.72 | tt | extracted fine core, rest schematic, routed encoder | met |
| tail_headroom | 0 mV | 5.7 | slow_cold | extracted fine core (replicas), rest schematic | met |
| follower_headroom | 0 mV | 125.8 | slow_cold | extracted fine core, rest schematic | met |
| logic_bench | 0 failures | 0 (2 listed misses) | | RTL, model front end | met |
| logic_reset | 0 unknown outputs | 0 | | RTL | met |
| flow_violations | 0 | 0 | | routed encoder | met |
| setup_slack | 0 ns | 1.478 (ss_n40C_1v60) | slow | routed encoder | met |
| hold_slack | 0 ns | 0.338 (ff_n40C_1v95) | fast | routed encoder | met |

The project's own rows cover findings of the design review (see `doc/design_review.rst`) and the plan's budgets. Rows marked out of reach carry three recorded attempts in `doc/attempts/`.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| end_crossings (p = -8 to 72) | 0.5 LSB | 2.01 at tt, 1.08 at slow_cold; no figure at fast_hot, where S8 loses its crossings at p = -8 and 72 | tt | extracted fine core | open, three attempts |
| fold_polarity | 0 | 0 | all | extracted fine core | met |
| folder_gain | 0.7 | 0.244 (0.478 at tt, 0.757 at slow_cold) | fast_hot | extracted fine core, schematic preamps | open, out of reach |
| folder_gain_hot | 0.35 | 0.244 | fast_hot | extracted fine core, schematic preamps | open, out of reach |
| folder_tau | 220 ps | 345 (315 at best) | fast_hot | extracted fine core, schematic preamps | open, out of reach |
| tap_skew | 10 ps | 17.1 (15.6 at best) | fast_hot | extracted fine core, schematic preamps | open |
| mid_tracking | 20 mV | 10.6 | slow_cold | extracted fine core, rest schematic | met |
| cascode_headroom | 50 mV | 294.4 | slow_cold | extracted fine core (replicas), rest schematic | met |
| source_headroom | 50 mV | 502.8 | slow_cold | extracted fine core (replicas), rest schematic | met |
| trim_headroom | 50 mV | 54.7 | slow_cold | extracted fine core, rest schematic | met |
| ladder_supply | 0.5% | 0.78 | slow_cold | schematic | open, out of reach |
| model_full_scale (DR-10) | +-0.2% | -0.105 (0.018 the other way) | slow_cold, 1.8 V | model against transistors | met |
| comparator_decisions | 0 | 0 | all | schematic | met |
| coarse_thresholds | 6 LSB | 1.30 | fast_hot | schematic | met |
| slew_offset | +-0.2 LSB | -0.03 | tt | extracted fine core, schematic bias | met |

Planted faults, each a patch applied to a copy: `encoder_bubble_neighbours` (caught by logic_bench, 13,228 failures), `preamp_load_length` (comparator_decisions, 12 wrong decisions), `ladder_taps_crossed` (sndr, 21.8 to 27.4 dB on the model) and, in the fine core's configuration, `quad_drain_wrong_output` (LVS).

Seconds of each bench in the macro's run of that clean clone, summed over its runs, from the run folders through `tools/bench_seconds.py`, because report.json gives only the whole check's time. Each run is one single-threaded ngspice process, and the trimmed benches include the trim procedure on the model and the model's block runs. The benches add up to 16,973 seconds of run time. GNU time gave the whole `.ci/run` (build, tests, both sign-off runs with their faults and the extraction) 18,273 user and 209 system seconds in 68 minutes on 8 cores, over the plan's budget of 10,000 CPU seconds; the overrun stands in `signoff/pending` as cpu_budget. beat_phases, the record that takes every input phase at 1.62 V and 85 C for three processes, takes 6,678 of it, where the one-phase record it replaced took 2,158 in the run of ba91df5. On a 2-core machine that is roughly 154 minutes (its CPU seconds over two cores; not run on such a machine), over CI's 120. A second ladder fault (one segment at the next narrower width) is left out of the sign-off to save about 300 s.

| Bench | Runs | Seconds |
|---|---|---|
| beat_phases | 3 | 6678 |
| beat | 3 | 3378 |
| sndr_record | 2 | 1595 |
| untrimmed | 40 | 1458 |
| sndr | 3 | 904 |
| convert | 3 | 876 |
| trim | 9 | 639 |
| comparator_coarse_tb | 3 | 414 |
| power | 1 | 355 |
| comparator_tb | 3 | 253 |
| transfer | 3 | 143 |
| folder_pole | 3 | 122 |
| fine_core_slew | 1 | 67 |
| headroom | 3 | 59 |
| fine_core_dc | 3 | 20 |
| flow | 1 | 6 (judging the route that `make build` made) |
| trim_supply | 3 | 5 |
| encoder_bench | 1 | under 1, with its build already made by the tests |

![The 16 fine latch inputs against input position at the three corners](doc/plots/fine_latch_inputs.png)

The plot shows the 16 fine latch inputs of the transfer runs of the clean-clone run of commit 881d719 (`tools/plot_latch_inputs.py` on its `build/signoff/safefold/spec`). The folds reach about 390 mV at slow_cold, 240 mV at tt and 120 mV at fast_hot, read from the plot, against 150, 75 and 22 mV in the first cut; beyond the range the outer folds bend away, most at fast_hot, where S8 has no crossing at p = -8 and 72.

## Status

This cut converts at every corner. With the fine core simulated from its extracted layout and nominal devices, it meets every row of the specification's table at the three sign-off corners: DNL, INL, missing codes, monotonicity, the untrimmed yield, the beat error (also at 1.62 V and 85 C with typical, slow and fast transistors, 1.34 to 1.48 LSB, on a record that takes every phase of the input against the clock), the model's agreement with the transistors, full scale with the model's pick, trim offset, SNDR on the model, power with the routed encoder, headroom, and the encoder's bench, reset test, route and slack. The DNL, INL, missing-code and reversal figures are for nominal devices: with device mismatch, DNL and INL exceed them several times over, and at the fast, hot corner most mismatch samples miss codes; the yield with mismatch is shown only at 1.62 V, slow, -20 C (see the datasheet's Limitations). The coarse comparators take their input through an RC that delays it as the fine path delays the fine latches': at full slope, over the three processes, 1.62 to 1.98 V and -20 to 85 C, they decide within -2.54 to +2.13 LSB of the fine path, against the 8 LSB that the encoder's MSB synchronisation holds (`doc/coarse_timing.md`, `make coarse-timing`). Near Nyquist the transistors meet the SNDR row on a coherent 128-point record, 34.84 dB at tt and 33.52 dB at fast_hot, with no noise in the transients; the model reads 0.44 dB above them at fast_hot but 0.58 dB at tt, over the 0.5 dB the project allows (row sndr_model_gap, open). Stretch rows missed: the beat error of 1.0 LSB at tt (1.00 LSB) and the SNDR of 35 dB at fast_hot (34.61 dB). The drawn fine core passes DRC and LVS and meets its own DNL row at the three corners (`signoff/fine_core.toml` ends in SIGNOFF PASS). Everything that is not met stands with its reason in `signoff/pending`, which `signoff run` prints: the folder's own budget rows (gain at tt and fast_hot, the fast_hot floor and the time constant, which three recorded attempts show out of reach with this topology), the ladder current's supply sensitivity (out of reach), the end crossings beyond the range (three recorded attempts; at fast_hot the outermost two are lost, so that row has no figure there), the tap skew of 15.6 to 17.1 ps against 10, the model's SNDR against the transistors' at tt (0.58 dB against 0.5), the misses at the crossed corners, which were run before the fine path was repaired (`doc/crossed_corners.md`), and the sign-off's CPU time, 18,482 seconds against the plan's 10,000 (cpu_budget).

## Fine core layout

![The drawn fine core: four folders side by side under the interpolation ring](doc/plots/fine_core_layout.png)

`layout/fine_core.tcl` draws the fine core with the kit's own device generators in one Magic run (`make layout`). The four folders stand side by side, each with its quads in rows of common-centroid halves (A B B A and C D D C) with dummies and its tails folded under each quad. The ring's 32 segments form one array with the p and n halves interleaved and a dummy at each end, above a row of series resistors on the same pitch, and every tap wire is 19.7 um of met2. The reference and input buses run on met3 below the folders, and the supplies on met4 stripes that reach every strap. The block is about 280 by 433 um. `make layout` also extracts it with capacitance only and merges each device's fingers back into one multi-finger device (`tools/merge_fingers.py`), because the separate fingers of Magic's extraction (3,944 of them) slowed every bench about sixfold; the merged netlist gave the same crossings as signoff's own extraction. `signoff/fine_core.toml` judges the block's DRC, LVS and its DNL row on that netlist.

The pins of the fine core are `vdd`, `vss` and `vbn` and the inputs `vinp`, `vinn` on the left ends of the met3 buses, the 25 ladder taps `r0` to `r24` on the same buses, and the 32 preamp inputs `s0p` to `s15n` at the top edge on met2.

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

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module, for the layout plot), Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with matplotlib and numpy (for the datasheet's plots), and the `signoff` command. `signoff` is the project's sign-off tool. It is not part of this repository and must be installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

Build everything from source, pick the trim code and convert a 115% test tone at the typical corner:

```
make tone
```

Run the tests and the whole sign-off, first of the drawn fine core and then of the macro (this is what CI runs):

```
make test
```

`make build` netlists the xschem schematics, compiles the measurements, the model's benches (`make model`), the co-simulation library and the encoder's gate netlist, routes the encoder through the stock OpenROAD flow (`make flow`, `scripts/flow.sh`; `bash scripts/flow.sh --report` judges the last route again) and writes its routed netlist as kit cells, and draws and extracts the fine core (`make layout`). `signoff run signoff/fine_core.toml` judges the fine core alone: DRC, LVS, its extraction and its DNL row. `$PYTHON_EXE tools/plot_layout.py` redraws `doc/plots/fine_core_layout.png` from the GDS. `python3 tools/plot_datasheet.py build/signoff/safefold/spec` redraws the datasheet's plots from a sign-off run, and `python3 tools/datasheet_table.py build/signoff/safefold/spec "RUN"` rewrites its table. `make test-measures` and `make encoder-bench` run the short tests on their own. To simulate one bench at one corner, use `signoff sim signoff/safefold.toml BENCH --corner tt`.

Two longer runs are kept out of CI and recorded in `doc/`. `make crossed-corners` runs the block benches at the crossings that the operating ranges allow (ss at -20 C and 1.62 V with res low, ff at 85 C and 1.62 V with res high, sf and fs, tt with res high and res low) and the untrimmed yield at ss, -20 C, res low, through `corners/crossed.toml`, and writes `doc/crossed_corners.md`. `make folder-mismatch` runs the fine core over 40 mismatch samples at slow_cold and writes each crossing's sigma to `doc/folder_mismatch.md`.

## Trim procedure

The trim code is picked as a production tester would, at 27 C and 1.8 V. With the trim pins at code 8, the input is ramped slowly through windows around the first and last code edges (codes 1 and 63), and full scale is taken as 64/62 of the distance between them. Because the ladder current is 25 steps plus one step for each code, the full scale of every code is predicted from that ramp, and the code nearest 1.00 V is picked. If that is not code 8, the input is ramped once more at the picked code, and the prediction is made again from both ramps. The sequence runs on the model (`model/trim_tester.sv`, through `scripts/model_trim.sh`) before every bench that judges a trimmed part. The trim bench also runs it on the transistors' own ramps (`meas/trim_procedure.sv`, through `scripts/trim_procedure.sh`) and prints both codes. Both share the prediction and the pick (`meas/trim_pkg.sv`). The datasheet gives the sequence step by step.

## Model

`model/safefold_model.sv` is the real-number model: the folder equations (`model/fold_pkg.sv`, quads as tanh around their ladder taps, folders as alternating sums, the ring as interpolation), with every crossing moved onto the one that the extracted fine core's DC block run measured, three equal poles for each tap from its phase delay at 100 MHz, the preamp's gain and pole, each latch's offset, the comparators' sampling instant, and the encoder RTL itself. Each tap's crossing delay at the beat test's full slope is calibrated against a transient block run of the front end. `scripts/model_blocks.sh` makes the block runs on a sign-off run's netlists at the bench's own corner; no bench shares them with another. The datasheet lists the block runs and what the model takes from each.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, each device with the reason for its size beside it |
| `spice/` | hand-written subcircuits above the leaves, up to `safefold_adc` |
| `layout/` | the Magic script that draws the fine core, and its extraction script |
| `rtl/` | encoder and its d_cosim wrapper |
| `meas/` | SystemVerilog measurements and the trim procedure: convert judge, beat error, DC transfer, SNDR, trim |
| `model/` | the real-number model, its block-run reader, its sine record and its trim tester |
| `flow/` | the encoder's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks of the sign-off benches, with their post scripts, shared pieces in `benches/lib/` and the model's block runs in `benches/model/` |
| `scripts/` | the trim procedure, model and trimmed-bench runners, the SNDR bench, the encoder bench and flow, the longer recorded runs |
| `corners/` | the crossed-corner configuration, kept outside `signoff/` because it has no lock of its own |
| `tb/`, `tests/` | encoder bench and reset test, tests of the measurements, test inputs in `tests/cases/` |
| `signoff/` | sign-off configurations of the macro and of the drawn fine core, the locked limits and the pending list |
| `doc/` | design review table, design failure notes, the recorded crossed-corner and mismatch runs, the records of the attempts on the rows that stay unmet, plots |
| `tools/` | the finger merge of the extraction, the scripts that write the recorded tables, the datasheet's table and plots, and the bench seconds of a run |

The schematics in `xschem/` are the sources of the leaf cells. Edit them in xschem, and `make` netlists them.
