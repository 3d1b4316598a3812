# Design failures

Each note gives what failed, its cause and its fix. All runs were on schematics.

## Reference path

- **Follower with no room.** The replica and follower were first pfet_01v8, whose threshold near 1 V put the replica gate below ground and mid 200 mV high. They are pfet_01v8_lvt now.
- **mid 35 mV below the common mode.** The follower ran at a lower current density than its replica and at a larger Vds, with L = 0.5 um. L = 1 um on both, L = 2 um on the PMOS mirrors, and a matched density brought the error within 13 mV at the three corners.
- **Trim DAC ratios off by 20%.** Mirror fingers 3.8 um wide carry more per micron than the 2 um fingers of the bias diode. Every mirror is now built of 2 um fingers at L = 2 um.
- **Ladder span 30% high.** The res_high_po heads add about 80 ohm to each segment. The segment length was set from the measured head and body resistance.
- **Tail Vdsat near 0.25 V.** The first bias diode (W = 4 um) ran at 5 uA/um. It is 16 um (eight fingers) now, and every tail is a multiple of its fingers.

- **Full scale followed the supply (FC-5).** At code 8 full scale moved from +1.9% at 1.62 V to +4.3% at 1.98 V, because the drains of the PMOS source and of both mirror banks followed the supply, and the switched-off fingers' drains floated. Each step now steers its current to the output or to vdd, both banks are cascoded, and the PMOS mirror is L = 4 um. The ladder current now moves 0.57 to 0.80% over the supply range against a budget of 0.5% (first attempt). Matching the diode's drain voltage to the copy's with a cascode in the diode branch was tried and dropped, because its operating point needed gmin stepping at almost every point.
- **Ladder current still 0.78% over supply (FC-5, attempts 2 and 3).** The source side moves about 1.2% from 1.62 to 1.98 V and the sink side about 0.3%, so the PMOS source's drain conductance sets the spread. A longer source (L = 8 um, W = 1920 um) made it worse (1.32% at slow_cold). A wider one (W = 1920 um at L = 4 um, 40% less Vdsat) gave 0.74%, and both cascodes at L = 1 um gave 0.75%, too little for twice the area, so neither was adopted. A PMOS cascode would need about 0.2 V more than the 0.22 V the source has at 1.62 V, code 15, slow_cold. The row stays unmet with its three attempts recorded.

## Fine core

- **No folding.** W = 8.4 um, L = 0.4 um quads in moderate inversion gave almost no fold output, because adjacent folds cancelled. The quads are W = 32 um, L = 0.35 um now.
- **Interior crossing errors near 1.9 LSB.** Ring segments of 850 ohm made the interpolated taps lag by about 90 ps. They are 184 ohm now.
- **Floating ring bodies.** interp_ladder had no vss port, so the resistor bodies floated and every DC point went through gmin stepping. The port was added.
- **Near-sine folds (FC-1).** The first cut's quads ran in moderate inversion and its loads carried all the DC, so the gain at a crossing was 0.22 at slow_cold and 0.086 at fast_hot. The quads are now in weak inversion, the DC is taken by PMOS sources at the common-gate sources, and the loads are 1.73 kohm. The gain is 0.74 at slow_cold but 0.45 at tt and 0.23 at fast_hot, because the lvt model's slope factor is near 1.65, and the time constant is about 500 ps with the 16 preamps on the ring (first attempt).
- **Tails out of saturation at 1.62 V (N-3).** With the input at 0.725 V the dummy and balance pairs left their tails 18 mV short when cold. The bias density was halved (Vdsat 91 to 72 mV) and the quads widened from 48 to 64 um (about 10 mV less Vgs). The margin is +8.5 mV.
- **folder_a crossing moved 0.79 LSB at full slope.** Its odd quad count leaves one tail charge uncancelled. A half-size pair that is always on now cancels it.

- **Beat error over its row at 1.62 V and 85 C, and the transistors under 33 dB near Nyquist.** With the fine core extracted, the beat test at 1.62 V and 85 C read 2.15 LSB at tt (code 8), 2.43 slow with high-resistance passives (code 4) and 1.77 fast with low-resistance passives (code 14), and a coherent 128-point record at 98.4375 MHz read 32.50 dB at tt and 32.57 dB at fast_hot. The errors were largest where the slope is steepest. Block runs of the front end at full slope with parts of the circuit changed one at a time showed three causes: each quad's gate and tail charge kicked the reference ladder's taps (larger tap capacitors halved the extracted error at ff, 85 C, 1.62 V, most of it from the taps near mid; capacitors growing toward the ends made it worse); the wide quads (W = 72 um in eight fingers) and their tails' wiring slowed the fold current; and at 1.62 V and 85 C the load drop pushed the common-gate devices towards triode, and the PMOS bias chain starved the DC sources at ss and -20 C. The fix: tap capacitors of 0.8 pF units on the reference ladder (seven on the mid tap, tapering to one), quads of W = 40 um in four fingers, tails of 4 um fingers at L = 0.5 um from a diode in each folder, DC sources 1.5 times larger and lvt, their bias chain lvt, and loads of L = 25 um. The beat test at 1.62 V and 85 C now reads 1.29, 1.18 and 1.27 LSB and the record 35.04 and 33.55 dB (runs of `signoff sim` on the working tree; the clean-clone figures are in the README).
- **Power 18.02 mW with the repaired folders.** The folders' own tail diodes, at 20 uA each, and the 46-finger balance tail took power 0.02 mW over its row at tt. The diode branch now runs 9.75 uA in four fingers, which sets the tails to 107 uA, and power is 17.71 mW.

## Fine core layout

- **The beat rows moved between two clean-clone runs of the same design.** Magic writes the extraction's capacitors in a different order on each run. The two netlists held the same devices and capacitors, but the order moved ngspice's roundoff, and a few samples that sit close to a comparator threshold decided the other way: the transistors' peak beat error at tt was 0.924 LSB in the run of 56af5d2 and 1.257 LSB in the run of de1bd58, and the model agreement there 0.036 and 0.297 LSB. `tools/merge_fingers.py` now writes the capacitors in one sorted order, each with its two nets sorted, so that the same layout gives the same netlist and the same figures.

- **Every bench six times slower on the extraction.** Magic extracts each gate finger as a transistor, so the fine core came out with about 6,400 devices where the schematic has 300, and fine_core_dc took 120 s against 10 s. `tools/merge_fingers.py` merges parallel fingers back into one multi-finger device (same finger width, so the same model bin, and the mismatch of the whole gate area) and keeps every extracted capacitance. The merged netlist gave the same crossings as signoff's own extraction to 1e-6 LSB.
- **A top-cell label named the supply.** Copies of the folders' inner labels (xfa_tp0 and so on) placed as points in the top cell left one of them on the vdd net, and the extracted supply was called xfa_tn0. The top cell now carries no inner labels; the flattened extraction takes the children's own labels (xfa/tp0, written xfa_tp0).
- **Replicas floating on the extraction.** The headroom replicas sensed xdut.xcore.xfa.tp0, a schematic name that the flat extraction does not have, so every operating point failed. They sense the extraction's names (xdut.xcore.xfa_tp0) now.
- **DNL row judged on the schematic.** fine_core_dc biased the core through bias_gen, which has no layout, so the row of signoff/fine_core.toml counted as schematic. The bench now holds the bias diode itself.
- **Time constant up a quarter with the wiring.** The drawn folders are 56 um wide and 360 um tall, and the common-gate sources (xp, xn) carry about 225 fF of wiring each, the folder outputs about 72 fF with the ring's rails. The time constant at tt went from 318 to 397 ps and the beat error to 1.50 LSB against 1.5. The tails are now 88 fingers (22% more current, kept in the common-gate devices), the quads 72 um and the loads 1180 ohm, after the recorded folder attempts; the time constant on the extraction is 341 ps at tt.
- **Tap skew 23 ps on the extraction.** The series resistors in front of the preamps were sized on the schematic, where the taps were within 7.7 ps. On the extraction the folder taps lead the middle taps by 5 to 10 ps and folder A's group leads the others by about 10 ps; the spread is 20.6 to 23.6 ps. Narrower ring rails gave 23.9 ps and stronger tails 21.2 ps. Each tap given its own series length from the extracted delays (and a resistor on the middle tap between folders A and B) met the row, 1.8 to 5.7 ps, but the extra resistance raised the beat error at slow_cold from 1.41 to 1.56 LSB, over its 1.5 limit. Only the lengthening the row needs (tap 0 to 13.4 um, tap 1 to 4.1 um, tap 4 to 9.8 um and a 0.6 um resistor on tap 2) gave 5.7 to 9.2 ps with a beat error of 1.48 LSB at slow_cold (1.21 at tt, 1.23 at fast_hot). Neither was adopted: the beat error is the converter's main figure, and on the extraction it is set by the tap bandwidth more than by the delay spread. Less wiring on the common-gate sources, tails and outputs is the way left.

- **A supply stripe with no vias.** A met4 stripe placed at half a folder's width had its centre off the 5 nm grid, so each via3 under it snapped to 0.315 um, below the size that gives a cut, and Magic wrote none. The stripe floated on the extraction, and every whole-macro bench began with a singular matrix and gmin stepping. LVS passed, because the stripe touched no device. Stripe centres are snapped to the grid now, and the extraction has no node that only capacitors reach.

## Comparators

- **Tails at a quarter of their current.** The preamp tail was sized against the old bias diode. Tails are now finger multiples of the present diode.
- **Beat error from the ring's time constant.** With the redesigned folders the beat error was 2.16 LSB at slow_cold and 1.73 at tt. The errors repeated every 64 samples and were smooth in the input phase, so they came from the fine path: the folders' time constant (about 500 ps with the preamps) filters the folded waveform, which a delay fit cannot absorb. About a third of each preamp's 69 fF input capacitance was Miller capacitance that moved with the signal. A 5 fF MIM cap from each input to the opposite output cancels it, the input capacitance falls to 22 to 41 fF, and the beat error is now 1.05 LSB at tt, 1.24 at slow_cold and 0.86 at fast_hot. A smaller input pair gave a similar gain at the cost of offset.
- **Decisions that followed the last result.** The NAND latch loads the StrongARM outputs differently in each state, which gave an offset over 12 mV. Two inverters per side now buffer the StrongARM outputs.
- **Coarse B and C offset of about 100 mV.** The balance-mirror drains sat on outp alone, so the latch kickback became a differential offset. The balance current now flows through lvt devices with matching off devices on outn.
- **C thresholds lost at p = 0 and 64.** A balance device on vinp alone starved its tail at a low input. The balance tail now has two devices, gated by vinp and vinn.
- **Codes 22 to 24 LSB off at some input phases at 1.62 V and 85 C, slow transistors.** The beat test's one record read 1.18 LSB there, but it takes only 64 phases of the input against the clock; a record that takes 512 phases read 23.84 LSB. At full slope the fine path (folders, ring, preamps) took 0.66 to 0.83 ns from the input to the latch inputs and the coarse preamps 0.30 to 0.48 ns, so the coarse latches decided on an input 5 to 7 LSB further on, and with B's static threshold 0.9 LSB inside its window that passed the 8 LSB that the MSB synchronisation holds. Each coarse preamp now takes the input through 6 kohm and a MIM capacitor at its quads' gates, about 0.35 ns. Larger output capacitors were tried first: B's output swings far less inside its window than outside, so they slowed only the inputs entering it. An RC of 2 kohm and 0.12 pF matched the timing but loaded the input with about 0.45 pF a side, which moved the beat error at tt from 0.84 to 0.99 LSB and the model's agreement past 0.3 LSB.

## Encoder and measurements

- **Icarus refused the measurement code.** It has no unpacked structs, so the measurements are built with Verilator.
- **Keywords as names.** `edge`, `before` and `after` are SystemVerilog keywords and were renamed.
- **Transfer lost its row count.** A Verilator `--timing` loop that read the file and waited on clock edges in the same pass ended with a count of zero. The file is now read first and decoded in a second loop.
- **Fit pulled by a planted error.** A single sample 32 LSB off moved the least-squares fit. The judge now fits twice, the second time without samples over 2 LSB from the first fit.
- **Stuck flag stopped the judge.** Flagged samples were left out of the fit, so a record with ovf stuck high had nothing to fit. The fit now takes codes 1 to 62 whatever their flags.
- **vlnggen output name.** With .sv sources vlnggen wrote a file named `.so`. The make rule renames it.
- **vlnggen options.** ngspice read `--top-module` as its own option. The call is `ngspice -- vlnggen ...`.
- **Reset test missed an input register without reset.** It now checks the first clock edge after release while the inputs are still unknown.

## Benches

- **Latch deck five times slower with the front end in it.** Bisecting the latch offsets beside the whole front end took about 40 s a run, because every short transient began with a cold operating point of the front end. The sweep now writes the preamps' output common modes, and the latch deck holds only the latches, the clock buffer and the preamp load resistors (about 10 s).
- **Latch offsets beyond the window.** One of 760 latches in a 40-sample run sat beyond 32 mV, and the measurement refused the run. The bisection window is 128 mV wide now.
- **Missing codes that were not missing.** At half-LSB steps a code narrower than the step can fall between two rows, and the measurement counted it as missing (8 of 40 samples). A code is now missing only when its interpolated edges are out of order.
- **d_cosim found no library in the trimmed benches.** ngspice expands $ROOT in an include path but not in a model's string, and the encoder's path sits two includes down. The trimmed bench script inlines the project's includes.
- **A 110% tone never due over-range at fast_hot.** Full scale is about 5% wide at 85 C, so a 110% tone peaked 0.3 LSB short of the judge's 2 LSB margin beyond the last code. The convert tone is 115%.
- **Every cold DC point through gmin stepping.** signoff runs ngspice in HSPICE compatibility mode, in which a DC sweep solves a whole operating point at each point. At ss and -20 C the front end's operating point needs gmin stepping, so every point paid for it (281 s for a cold transfer sweep against 12 s at tt). Small reproductions pinned three kinds of device: nfet_01v8 mirrors at L = 2 um, the trim DAC's L = 0.15 um switches in deep triode, and nfet_01v8_lvt fingers of 2 um at L = 0.5 um. The bias mirrors are L = 1 um now, and the DC transfers run as slow ramps in a transient, where each point starts from the one before.

- **DC sweep of the whole analog path never converged.** The SR latches and the precharged StrongARM latches are bistable, so every point fell back to a transient operating point and the run timed out. DC benches now stop at the latch inputs (safefold_front).
- **Trim sweeps did not reach overflow.** At code 15 full scale is 1.24 V. The trim sweeps run over +-0.7 V.
- **ngspice vectors lost between analyses.** A vector made by `let` belongs to the plot of its analysis. Values that must outlive an analysis are kept in `set` variables.
- **ngspice variable names.** `$name.suffix` reads `name.suffix` as the variable. The form `{$name}.suffix` works, `${name}` does not.
- **`<` and `>` in ngspice `let` and `if`** are read as redirection. Use `lt` and `gt`.
- **Supply current from an operating point.** The SR latches sit metastable in a plain `op` and draw crowbar current. Currents are read from transients.
- **`tran 1p`** also sets the largest step to 1 ps. The benches give a coarser step.

- **Codes all zero when the encoder's library was missing.** With the co-simulation library not built, ngspice printed that d_cosim could not load it and ran on with the encoder's outputs at zero; the bench stopped only at the beat fit. ngspice's 'Cannot open shared library' and 'failed to load' now void a run.

## Model

- **The model read full scale 0.4% low.** Its first fine core block run sat on ideal taps centred on 1.0 V, and it took the input at the pins equal to the source. In the macro the midpoint follower senses the input through two resistors, which load the 50 ohm sources (the pins see 0.9948 of the source), and the ladder midpoint sits 5 to 15 mV below the input common mode, which moves the end crossings by up to 0.2 LSB. The ladder block run now also measures the input gain, and the fine core block run sits on the ladder taps of code 8 as the ladder run set them. The model's full scale then agrees with the transistors' within 0.02% at tt at the three supplies.
- **Full scale on the transistor ramp moved with the ramp.** The shared bias line carries about 100 pF of tail gates behind the bias filter, so it settles in about 1 us, and a ramp of 0.125 V/us couples into it through the tails' drains. After a fast step to 0.48 V the ladder span was 1.3% wide and took 2 us to settle. The trim windows start from an operating point close to each edge and both edges move together, so at tt and 1.62 V their full scale matched a ramp ten times slower within 0.01%.
- **The model's record was one sample late.** Its first row was written at 5 ns instead of 0, so the beat fit found the sine inverted and 5 ns away. The rows are written at 5 ns times their index, as ngspice's wrdata does.
- **Verilator unrolled the model into 98 MB of C++.** Every function call is inlined by default, and the fitting loops call the folder equations thousands of times. The package functions carry `verilator no_inline_task`, and the model compiles in 6 s.
- **A planted ladder fault that the first model did not see.** One ladder segment at the kit's next narrower width (twice the resistance) moves the taps above it by 2 LSB. With the fine core's block run on ideal taps the model's SNDR at tt fell only from 35.1 to 33.7 dB, inside the 33 dB row, because the model placed the crossings ratiometrically on the faulty ladder. With the block run on the real taps of the picked code, the SNDR falls to 24 to 27 dB at the three corners, and with taps 14 and 15 crossed to 21 to 27 dB. Both faults were caught in the clean-clone run of 56af5d2; the sign-off keeps the crossed taps (`ladder_taps_crossed`) and leaves the segment width out, because each fault of this row costs about 300 CPU seconds and the whole run was near its budget of 9,000.
- **The model's beat error was 0.40 LSB from the transistors' at slow_cold.** Three causes, found by comparing the model's latch inputs with a transient run of the transistor front end at full slope: the crossing delays of the front end vary by up to 40 ps with position and direction, which three linear poles per tap do not give; the comparators sample 160 to 290 ps after the clock pin, through the clock buffer and the StrongARM's aperture, so that the model sampled other points of the sine; and at fast_hot the fine core's crossings near the ends of the range, taken on the taps of code 8, moved by about 1 LSB on the taps of code 14. The model now calibrates each crossing's delay against that transient, samples at the measured instant, and takes the fine core's crossings on the taps of the picked code. The differences became 0.04, 0.10 and 0.14 LSB (tt, slow_cold, fast_hot) in the runs that found them.
- **The encoder missed setup by 7.08 ns at ss_n40C_1v60.** A 16-bit popcount of the corrected ring word is five full adders deep, about 1 ns each at that corner. The encoder now decodes the edge of the ring word directly (pairs of bits compared, each offset bit an OR of a few of them) and clamps the three regions it can align to in parallel; the routed netlist has 125 cells and 1.48 ns of setup slack there.
- **The model sampled about 9 ps early.** Its aperture block run drove one latch from the clock buffer, where the macro's buffer drives 19. On the 128-point record near Nyquist the model's SNDR moves by about 0.45 dB for 4 ps of sampling instant, because a short record's quantization error depends on where its samples fall, so the missing load alone moved the model by a large part of the 0.5 dB that the row sndr_model_gap allows. The block run now loads the clock line with all 19 latches, and the sampling instant moved 9.3 ps later at tt. A slew block run at the record's own amplitude and frequency, tried first, moved the model's SNDR at tt by only 0.08 dB, so the crossing delays' dependence on slope is not what the model missed.
