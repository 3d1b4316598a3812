# safefold-adc datasheet

safefold-adc is a 6-bit, 200 MS/s folding-and-interpolating analog-to-digital converter, delivered as a hard macro for the SKY130 process. It digitises the 400 Mb/s PAM4 signal of a plastic-optical-fibre receiver at the baud rate. The input is sampled directly by the comparators on the rising clock edge, so there is no track-and-hold in front of it. Four folding amplifiers and a 32-resistor interpolation ring give 16 fine comparators, three folded coarse comparators set the region and the flags, and a SystemVerilog encoder registers a binary code with overflow and underflow flags. A 4-bit trim sets full scale in 3% steps. You pick the trim code once, at test, with the procedure given below.

## Pins

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | | 1.62 to 1.98 V, analog and encoder |
| vss | supply | | ground |
| vinp, vinn | input | analog | differential input, 1.00 V peak-to-peak at 1.0 V common mode, each driven through 50 ohm |
| iref | input | analog | 20 uA reference current into the macro |
| trim0 to trim3 | input | vdd logic | full-scale trim code, binary, trim3 the MSB; code 8 is nominal |
| clk | input | vdd logic | 200 MHz sampling clock; the rising edge is the sampling instant |
| rst_n | input | vdd logic | active-low reset of the encoder; every output is 0 while it is low |
| code0 to code5 | output | vdd logic | registered binary code, code5 the MSB, valid 1.5 clock cycles after its sample |
| ovf | output | vdd logic | input above full scale; code reads 63 |
| unf | output | vdd logic | input below full scale; code reads 0 |

The code of the sample taken at a rising clock edge is registered on the falling edge one and a half cycles later (7.5 ns at 200 MHz), so read it on the rising edge after that. Load each output with no more than 20 fF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Sample rate | | 200 | | MS/s |
| Reference current | | 20 | | uA |
| Input common mode | | 1.0 | | V |
| Full scale, differential peak-to-peak, after trim | 0.98 | 1.00 | 1.02 | V |
| Source impedance, each input | | 50 | | ohm |

The limits are held at three corners: tt (typical process, 1.8 V, 27 C), slow_cold (slow process, 1.62 V, -20 C, high resistors and capacitors) and fast_hot (fast process, 1.98 V, 85 C, low resistors and capacitors).

## Performance

Every figure names the bench that measured it and what that bench simulates: transistors with the fine core (four folders and the interpolation ring) extracted from its layout and the other analog blocks on their schematics, the schematic alone, the routed encoder, or the real-number model with parameters from block runs at the same corner.

<!-- table start: written by tools/datasheet_table.py, do not edit by hand -->
Figures from the clean-clone run of .ci/run on commit 881d719 on 2026-12-22. Min, typ and max are over the corners and supplies at which the row runs; typ is the value at tt (27 C and 1.8 V where the row has supply points).

| Parameter | Min | Typ | Max | Unit | Limit | Bench | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Conversion at typical: samples off by over 2 LSB or with a wrong flag, transistors | 0 | 0 | 0 |  | at most 0 | convert | extracted fine core, other blocks schematic | met |
| Conversion at every corner: samples off by over 2 LSB or with a wrong flag, transistors | 0 | 0 | 0 |  | at most 0 | convert | extracted fine core, other blocks schematic | met |
| Worst \|DNL\| after trim, DC transfer of the whole analog path, transistors, nominal devices | 0.083 | 0.083 | 0.113 | LSB | at most 0.5 | transfer | extracted fine core, other blocks schematic | met |
| Worst \|INL\| after trim, DC transfer of the whole analog path, transistors, nominal devices | 0.202 | 0.202 | 0.346 | LSB | at most 0.75 | transfer | extracted fine core, other blocks schematic | met |
| Missing codes after trim, transistors, nominal devices | 0 | 0 | 0 |  | at most 0 | transfer | extracted fine core, other blocks schematic | met |
| Code reversals in the DC transfer after trim, transistors, nominal devices | 0 | 0 | 0 |  | at most 0 | transfer | extracted fine core, other blocks schematic | met |
| Share of 40 mismatch samples with no missing code, 1.62 V, slow, -20 C, before trim, transistors | 1 |  | 1 |  | at least 0.95 | untrimmed | extracted fine core, other blocks schematic | met |
| Beat test peak error, 96.875 MHz at 96% of full scale, 70 cycles at 200 MS/s, after gain, offset and delay fit, transistors | 0.95 | 1.003 | 1.003 | LSB | at most 1.5 | beat | extracted fine core, other blocks schematic | met |
| Beat test peak error, stretch, transistors | 0.95 | 1.003 | 1.003 | LSB | at most 1 | beat | extracted fine core, other blocks schematic | stretch, missed |
| Model against transistors on the beat test peak error | 0.125 | 0.15 | 0.181 | LSB | at most 0.3 | beat | model against transistors | met |
| Full scale against 1.00 V with the code the procedure picks at 27 C, each process corner and supply, transistors | -1.373 | -0.701 | 0.738 | % | -2 to 2 | trim | extracted fine core, other blocks schematic | met |
| Full scale against 1.00 V before trim (printed), transistors | -14.607 | -0.701 | 13.569 | % | printed | trim | extracted fine core, other blocks schematic | printed |
| Full-scale drift from 27 C to -20 C and 85 C with the 27 C code (printed), transistors | 4.44 | 4.646 | 5.185 | % | printed | trim | extracted fine core, other blocks schematic | printed |
| Mid-scale offset moved by the trim between codes 0 and 15 at 27 C and 1.8 V, each process corner, transistors | 0.000122 | 0.000131 | 0.000214 | LSB | at most 0.25 | trim | extracted fine core, other blocks schematic | met |
| SNDR at 98.388671875 MHz, coherent 4096-point record, model with block parameters of the same corner | 34.61 | 35.448 | 35.448 | dB | at least 33 | sndr | model | met |
| SNDR, stretch, model | 34.61 | 35.448 | 35.448 | dB | at least 35 | sndr | model | stretch, missed |
| Power of the analog path and the encoder together, transistors | 17.721 | 17.721 | 17.721 | mW | at most 18 | power | extracted fine core, other blocks schematic | met |
| Least Vds minus Vdsat of the folder tails over the input range, transistors | 5.703 |  | 5.703 | mV | at least 0 | headroom | extracted fine core, other blocks schematic | met |
| Least Vds minus Vdsat of the midpoint follower over the input range, transistors | 125.834 |  | 125.834 | mV | at least 0 | headroom | extracted fine core, other blocks schematic | met |
| Failures of the self-checking encoder bench around the model | 0 | 0 | 0 |  | at most 0 | encoder_bench | RTL | met |
| Unknown encoder outputs after reset in Icarus | 0 | 0 | 0 |  | at most 0 | encoder_bench | RTL | met |
| Routing and DRC violations of the encoder through the stock OpenROAD flow | 0 | 0 | 0 |  | at most 0 | flow | routed encoder | met |
| Worst setup slack of the routed encoder, slow and fast corners, 5% derate | 1.478 | 1.478 | 1.478 | ns | at least 0 | flow | routed encoder | met |
| Worst hold slack of the routed encoder, slow and fast corners, 5% derate | 0.338 | 0.338 | 0.338 | ns | at least 0 | flow | routed encoder | met |
| Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | | | | LSB | at most 0.5 | fine_core_dc | extracted fine core | not measured |
| Interpolated signals with the wrong sign between crossings, extracted fine core | 0 | 0 | 0 |  | at most 0 | fine_core_dc | extracted fine core | met |
| Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | 0.244 | 0.478 | 0.757 |  | at least 0.7 | folder_pole | extracted fine core, schematic preamps | missed, out of reach after three attempts |
| Largest folder time constant with its real load (DR-3 budget), extracted fine core | 315.211 | 336.472 | 344.995 | ps | at most 220 | folder_pole | extracted fine core, schematic preamps | missed, out of reach after three attempts |
| Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | 5.712 | 5.712 | 10.552 | mV | at most 20 | headroom | extracted fine core, other blocks schematic | met |
| Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | 0 | 0 | 0 |  | at most 0 | comparator_tb | schematic | met |
| Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | 0.306 | 0.505 | 1.304 | LSB | at most 6 | comparator_coarse_tb | schematic | met |
| Crossing shift of folder_a at full input slope against the even folders, from its odd quad count, extracted fine core | -0.028 | -0.028 | -0.028 | LSB | -0.2 to 0.2 | fine_core_slew | extracted fine core | met |
| Model's full scale against the transistors' at the picked code (DR-10), extracted fine core | -0.105 | -0.055 | 0.018 | % | -0.2 to 0.2 | trim | model against transistors | met |
| Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | 0.584 | 0.662 | 0.782 | % | at most 0.5 | trim_supply | schematic | missed, out of reach after three attempts |
| Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | 0.244 |  | 0.244 |  | at least 0.35 | folder_pole | extracted fine core, schematic preamps | missed, out of reach after three attempts |
| Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | 15.59 | 15.59 | 17.103 | ps | at most 10 | folder_pole | extracted fine core, schematic preamps | missed |
| Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | 294.352 |  | 294.352 | mV | at least 50 | headroom | extracted fine core, other blocks schematic | met |
| Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | 502.849 |  | 502.849 | mV | at least 50 | headroom | extracted fine core, other blocks schematic | met |
| Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | 54.75 |  | 54.75 | mV | at least 50 | headroom | extracted fine core, other blocks schematic | met |
| Beat test peak error at 1.62 V and 85 C over every input phase: 512 samples at 97.27 MHz, 0.70 degrees apart, each process with its corner's passives and its picked code, extracted fine core | 1.337 | 1.337 | 1.477 | LSB | at most 1.5 | beat_phases | extracted fine core, other blocks schematic | met |
| SNDR of a coherent 128-point record at 98.4375 MHz and 0.45 V, extracted fine core | 33.523 | 34.838 | 34.838 | dB | at least 33 | sndr_record | extracted fine core, other blocks schematic | met |
| Model's SNDR against the transistors' on the same 128-point record | 0.44 | 0.578 | 0.578 | dB | at most 0.5 | sndr_record | model against transistors | missed |
<!-- table end -->

## Main curves

The plots are made by `tools/plot_datasheet.py` from the run named above the table, and `doc/plots/fine_core_layout.png` by `tools/plot_layout.py` from the GDS that `make layout` draws.

![DNL and INL against code after trim at the three corners](plots/transfer_dnl_inl.png)

DNL and INL after trim, from the DC transfer of the whole analog path with every latch deciding with its own offset (bench transfer, transistors with the extracted fine core).

![Beat-test error against sample time, transistors and model](plots/beat_error.png)

Error of each sample of the beat test (96.875 MHz at 96% of full scale, 70 input cycles) after the fit of gain, offset and delay, for the transistors and for the model on the same stimulus (bench beat).

![Output spectrum of the model at 98.388671875 MHz](plots/sndr_spectrum.png)

Spectrum of a coherent 4096-point record of the model at 98.388671875 MHz and 0.45 V (-0.9 dBFS), with the code that the trim procedure picked (bench sndr).

![Full scale against trim code at 27 C and 1.8 V](plots/full_scale_trim.png)

Full scale against trim code from the ladder block run of each process corner at 27 C and 1.8 V, with the code that the procedure picked.

![The drawn fine core](plots/fine_core_layout.png)

The fine core as drawn by `layout/fine_core.tcl`: four folders side by side under the interpolation ring, about 280 by 433 um.

## Trimming full scale

Trim full scale once for each part, at 27 C and 1.8 V, with a slow input ramp and the code outputs. Full scale is the distance between the first and last code edges (the input at which the output first reaches code 1 and code 63), times 64/62.

1. Power the part, apply the 20 uA reference current and the 200 MHz clock, hold the trim pins at code 8 and release rst_n.
2. Ramp the differential input from -0.586 V to -0.375 V and from 0.375 V to 0.586 V, slowly enough that the output settles at each step (a step of 1/32 LSB per clock is ample). Note the input at which the code first reaches 1 and the input at which it first reaches 63.
3. Compute full scale at code 8, F8 = (last edge - first edge) x 64 / 62. The ladder current is 25 fixed steps plus one step for each code, so code c gives about F8 x (25 + c) / 33. Pick the code whose predicted full scale lies nearest 1.00 V.
4. If that code is not 8, set it, ramp the input in windows 3 LSB either side of the predicted edges, and predict every code again from a straight line through the two measured codes. Repeat until the picked code is one that you have measured, at most four ramps.
5. Program the picked code. It holds full scale within 2% from 1.62 to 1.98 V at 27 C (-1.3% to +0.7% over the corners). Full scale falls by 3.2 to 3.8% from 27 C to -20 C and rises by 4.4 to 6.2% to 85 C, which the code does not correct.

The sign-off runs this sequence on the real-number model (`model/trim_tester.sv`), and checks the model's pick against the same sequence on the transistors' own ramps (`meas/trim_procedure.sv`).

## Using the model

`model/safefold_model.sv` is a real-number SystemVerilog model of the macro for chip-level simulations. Its ports are those of the macro, with the inputs as reals: `vinp` and `vinn` are the open-circuit voltages of the two 50 ohm sources that drive the pins, and the encoder is the real RTL. It advances its analog path in 2.5 ps steps, so give it a timescale of 1 ps or finer. It reads its parameters at time zero from a folder of block runs given as `+blocks=FOLDER`:

| File | Block run | What the model takes from it |
|---|---|---|
| ladder.dat, input.dat | reference path at every trim code | ladder taps, full scale, the input pins' DC gain from the sources |
| core.dat, core_code.dat | extracted fine core on the ladder taps of one code | every fine crossing, end crossings included, and each folder's slope and fold height |
| pole.dat | fine core with its preamps and latches, AC at each tap's crossing | the bandwidth of each tap (three equal poles), the preamp's gain and pole, the input pole |
| latch_offsets.dat | latches by bisection at the preamps' output common mode | each fine latch's offset |
| aperture.dat | a latch with the clock buffer, which drives all 19 latches as in the macro | the sampling instant after the clock pin |
| slew.dat, slew_code.dat | the front end at the beat test's full slope | each crossing's delay at full slope, against the model's own |

`scripts/model_blocks.sh` makes these runs at a given temperature and supply on the netlists of a sign-off run. A model built from one corner's runs is valid at that corner only.

The model reproduces the transistors' full scale within 0.2% and the beat test's peak error within 0.3 LSB at the three corners (rows model_full_scale and model_agreement). On a coherent 128-point record at 98.4375 MHz and 0.45 V it reads SNDR 0.58 dB above the transistors at tt, over the 0.5 dB of row sndr_model_gap, and 0.44 dB above them at fast_hot. A record that short moves by about 0.45 dB for 4 ps of sampling instant, because its quantization error depends on where its samples fall. In the previous cut the transistors' peak beat error moved by up to 0.33 LSB with the simulator's roundoff, because a few samples sat close to a comparator threshold; that was not run again on this cut.

## Limitations

The first six items are rows of the sign-off that are not met. Each stands in `signoff/pending` with its reason, and those marked out of reach carry three recorded attempts in `doc/attempts/`. The last two say what the met rows do not show.

- The folder gain at a crossing is 0.48 at tt and 0.24 at fast_hot against the 0.7 of the plan's budget (out of reach), and the folder time constant is 315 to 345 ps against 220 ps (out of reach). The beat error, which those budgets serve, holds its row at the three sign-off corners, and at 1.62 V and 85 C with typical, slow and fast transistors it reads 1.34 to 1.48 LSB against 1.5 on a record of 512 samples at 97.27 MHz that takes every phase of the input against the clock. The coarse comparators decide within -2.54 to +2.13 LSB of the fine path at full slope over the processes, supplies and temperatures (`doc/coarse_timing.md`), against the 8 LSB that the encoder holds.
- The crossings beyond the range (p = -8 to 0 and 64 to 72) move up to 2.0 LSB at tt, and at fast_hot the outermost two (S8 at p = -8 and 72) are lost. Every crossing in range is found at each corner, and a 115% tone converts without a gross error at every corner.
- On the 128-point record the model reads SNDR 0.58 dB above the transistors at tt, against 0.5 dB (0.44 dB at fast_hot); see the model above.
- The delays from the input to the 16 preamp inputs spread by 15.6 to 17.1 ps on the extracted fine core, against 10 ps.
- The ladder current moves by 0.78% from 1.62 to 1.98 V at slow_cold, against a budget of 0.5% (out of reach). Full scale with the picked code still holds 2% at every supply.
- Beyond the three sign-off corners, at ss, -20 C and 1.62 V with low-resistance resistors, 3 of 40 mismatch samples have no missing code before trim, and at ff, 85 C and 1.62 V with high-resistance resistors the folders' common-gate devices lose saturation (`doc/crossed_corners.md`, run on commit 3191ee2, before the fine path was repaired, and not run again since).
- The linearity rows (worst DNL, worst INL, missing codes, code reversals) hold for nominal devices. With device mismatch, DNL and INL exceed these figures several times over, and at the fast, hot corner most mismatch samples miss codes; the yield with mismatch is shown only at 1.62 V, slow, -20 C. In 10 fixed-seed mismatch samples, each trimmed by the procedure (`signoff sim signoff/safefold.toml transfer --samples 10` on commit ca3be17), DNL was 0.78 to 1.48 LSB and INL 1.1 to 2.2 LSB at tt, where 5 of the 10 missed codes, and at fast_hot DNL was 1.39 to 2.46 LSB and INL 2.0 to 3.2 LSB, with every sample missing 2 to 10 codes; none reversed a code. Before trim, at tt and code 8, 18 of 40 fixed-seed samples had no missing code (`signoff sim signoff/safefold.toml untrimmed --corner tt`), against 40 of 40 at the row's 1.62 V, slow, -20 C.
- The SNDR row is judged on the model. On a coherent 128-point record at 98.4375 MHz the transistors read 34.84 dB at tt and 33.52 dB at fast_hot, 0.52 dB above the row there, and the model reads 0.44 to 0.58 dB above them. The transients carry no noise, so a real part reads lower.
