# End crossings, attempt 3: outer quads on the ladder end taps

Each of folders B, C and D gets two outer quads, M8 below its lowest fold and M9 above its highest, with the polarity that the next fold would have. They sit on the ladder end taps r0 (p = -16) and r24 (p = 80), so that a dummy fold sees a residual from outside as an interior fold does. The end taps are closer than a fold pitch: 8 LSB beyond folder C's dummies, 12 LSB beyond B's upper and D's lower dummy, and 4 LSB beyond B's lower and D's upper dummy (crossings at p = -12 and 76, which the row does not judge). A quad closer than 16 LSB leaves a larger residual, so the outer quads run weaker than a fold. Folder C's have 19 tail fingers (24 uA). Those of folders B and D have 40 (50 uA), set for their dummy 12 LSB in, so their quad 4 LSB beyond the other dummy over-corrects a crossing that is not judged. The 21 extra fingers of each outer tail have their gates on a port (vbo), which `spice/fine_core.spice` ties to vbn in folders B and D and to vss in folder C, so the three folders stay one cell. folder_a is unchanged, because its dummies at p = -16 and 80 are not judged.

In range both outer quads put their whole current on xn, the side of the balance quad, so the balance quad is cut by the same amount. Its tails are 8 and 9 fingers, plus 42 each on a second port (vbb) that is on in folder C only. The one-finger split was trimmed so that the folds' offset in range is nulled. A finger moves the offset by about 0.17 LSB at fast_hot, and the baseline's offset of about 0.23 LSB in folders B to D is what tilted the fitted line and gave the end error of 0.73 LSB at slow_cold.

Three further changes were needed:

- The balance devices M6A and M6C take their gates from refp2 and refn2 instead of vinp and vinn. With the input gates, their tails lost saturation at the range ends when cold and pushed the slow_cold dummy crossings outward (folder C's at p = -8 by 1.7 LSB without the outer quads and by 0.45 LSB with them). On its own this change lowered the tap skew at tt from 6.3 to 5.0 ps.
- The common-gate bias replica MFP and MFN senses r24 (refphi and refnlo) instead of refp5 and refn0. The outer quads' devices on r24 had only 33 to 36 mV between drain and source at slow_cold. Without this change the tap skew was 13.6 to 14.7 ps and the end error at slow_cold 0.04 LSB higher.
- RM is 17.1 um long instead of 12.69 um, which adds about 20 mV of drain margin for the same devices.

| Device | Before | After |
|---|---|---|
| M8A to M8D, M9A to M9D | none | nfet_01v8_lvt W = 36, nf = 4, L = 0.15 |
| MT8P, MT8N, MT9P, MT9N | none | nfet_01v8 W = 38, nf = 19, L = 1 |
| MT8PX, MT8NX, MT9PX, MT9NX (gate vbo) | none | nfet_01v8 W = 42, nf = 21, L = 1 |
| MT6P, MT6N | 88 and 90 fingers | 8 and 9 fingers |
| MT6PX, MT6NX (gate vbb) | none | nfet_01v8 W = 84, nf = 42, L = 1 |
| M6A, M6C gates | vinp, vinn | refp2, refn2 |
| MFP, MFN gates | refp5, refn0 | refphi, refnlo |
| RM | L = 12.69 | L = 17.1 |
| ports (after refn5) | | refplo, refnlo, refphi, refnhi, vbo, vbb |

In `spice/fine_core.spice` every folder B to D gets r0, r24, r24 and r0 on the four new tap ports. vbo and vbb are vbn and vss in folders B and D and vss and vbn in folder C.

## Results

| Corner | end_error_max_lsb | tap_skew_ps | gain_min | tau_max_ps | core_current_ma | dnl_lsb |
|---|---|---|---|---|---|---|
| tt, baseline | 2.049 | 6.30 | 0.4501 | 226.7 | 6.2836 | 0.101 |
| tt, attempt | 0.225 | 9.19 | 0.4503 | 231.3 | 6.2963 | 0.082 |
| slow_cold, baseline | 0.733 | 8.04 | 0.7208 | 210.4 | 6.1571 | 0.123 |
| slow_cold, attempt | 0.487 | 9.81 | 0.7221 | 215.6 | 6.1693 | 0.060 |
| fast_hot, baseline | 4.442 | 5.64 | 0.2283 | 245.9 | 6.4097 | 0.264 |
| fast_hot, attempt | 0.460 | 8.75 | 0.2266 | 249.2 | 6.4224 | 0.176 |

All crossings are found and in order at every corner (81 found, no order or polarity errors). The preamps' input capacitance rises by about 30 fF per side (1434 to 1466 fF at tt). The core current rises by 13 uA at tt, about 0.02 mW, so the macro's 17.53 mW becomes about 17.55 mW of the 18 mW row.

The intermediate steps, on the same benches:

| Step | end_error_max_lsb (tt, slow_cold, fast_hot) | tap_skew_ps (tt, slow_cold, fast_hot) |
|---|---|---|
| Outer quads 8 LSB beyond every judged dummy (B's upper on r23, D's lower on r1), 28 fingers, balance on the inputs, plain decks | 0.76, 1.38, 0.30 | not run |
| As above with the balance on the mid taps, plain decks | 0.61, 0.89, 0.30 | not run |
| Strength per dummy distance (19 and 40 fingers), replica on refp5 and refn0 | 0.25, 0.53, 0.46 | 14.7, 13.6, 14.1 |
| As above with the replica on r24 | 0.23, 0.49, 0.46 | 9.71, 10.09, 9.30 |
| As above with RM at 17.1 um (the attempt) | 0.225, 0.487, 0.460 | 9.19, 9.81, 8.75 |

With 20 instead of 19 fingers on folder C's outer quads the end error was 0.41 LSB at fast_hot and 0.58 at slow_cold, with 18 fingers 0.56 at fast_hot, and with quads of W = 72 instead of 36 um 0.61 at fast_hot and 0.43 at slow_cold (all before the replica change). With the outer quads' tails all switched off (and the balance back at 88 and 90 fingers) the tap skew at tt was 21.2 ps. This points to the devices on xp and xn themselves, not to the current they carry.

Runs: a clone of commit 3156f19 (`git clone /work/main`, `make build`), first unchanged and then with the changes above, each time `make netlists` and then `signoff sim signoff/safefold.toml fine_core_dc --corner fast_hot,tt,slow_cold --schematic -j 2` and `signoff sim signoff/safefold.toml folder_pole --corner CORNER --schematic`. The plain decks in the table are the sign-off run folder's run.sp with an edited cells.spice, run with the run folder's .spiceinit. Both fine_core_dc runs at slow_cold print one "Starting dynamic gmin stepping" note (the transient's initial point), and both folder_pole runs at slow_cold print 16 (one per AC operating point). The headroom bench cannot run with `--schematic`, because its replicas sense the extraction's flat node names (xdut.xcore.xfc_tp2). The operating point was therefore checked with a plain deck at slow_cold instead. In folder C at p = 32 the common-gate device keeps 0.288 V between drain and source against 0.333 V before, so about 45 mV less cascode margin (159.8 mV on the extraction, 50 mV budget).

## Analysis

On the schematic the row is met at the three corners, with 0.04 LSB to spare at fast_hot and 0.013 LSB at slow_cold. The margin comes from tuning, not from tracking. A quad 8 or 12 LSB beyond a dummy leaves a residual whose ratio to that of a fold 16 LSB away grows as the temperature falls, so a fixed strength that cancels the residual at fast_hot over-corrects at slow_cold. The knobs that were tried (outer tail fingers, outer quad width, the strength of the 4 LSB quads that reach folder C through the ring) all trade fast_hot against slow_cold, and the two figures together stay near 1.0 LSB. The crossing sigma near p = -8 is about 0.55 LSB at slow_cold (`doc/folder_mismatch.md`), far larger than that margin, and the extraction has not been run with the change. A correction that tracks temperature needs a true second dummy 16 LSB beyond each dummy, that is ladder taps at p = -32 and 96. That would cost the trim source its headroom (58 mV against 50 at slow_cold). In folders B and D a full outer quad can replace the balance quad, but folder C needs one at each end and would draw about 0.44 mA more (0.8 mW), more than the 0.47 mW left under the power row. The other tracking correction, the replica of attempt 2, raised the tap skew too.

The change costs almost no power, but it costs the things that are already short on the extraction. On the schematic the tap skew rises by 1.8 to 3.1 ps and stays within its 10 ps row. On the extraction the row is already missed at 20.6 to 23.6 ps, because the wiring on xp and xn scales the spread of the tap delays, and the outer quads add drain capacitance to exactly those nodes. The time constant rises by 3 to 5 ps, the gain at fast_hot falls by 0.7%, and the common-gate device loses about 45 mV of drain margin. In layout each of folders B to D would grow by about one quad and one tail pair (two half-width quads, 160 tail fingers added and 77 taken from the balance), and it would need r0 and r24 brought in from the reference bus and six new pins. The dummy crossings also depend on the neighbouring folders through the ring: weakening the 4 LSB quads in folders B and D moved folder C's crossing at p = -8 by 0.64 LSB at fast_hot. Extracted wiring would therefore move the tuned balance. With this topology the row can be reached on the schematic only by trimming two corners against each other. It is not robust, and it makes the tap skew of the drawn block worse. The change is not proposed for adoption.
