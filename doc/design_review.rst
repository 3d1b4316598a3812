Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix that went into the plan, and the test or run that would show
the fault if it came back. Findings DR-1 to DR-10 come from that review. The
findings marked N were met while the first cut was built and simulated, and
they are listed here with the same columns. Figures are from schematic runs,
except in the sections on the drawn fine core and its extraction and on the model.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - A fold with no outer neighbour moves 2 to 3 LSB inward at fast_hot,
       because a pair one fold away is only about 90% switched.
     - serious
     - A dummy fold 16 LSB beyond each end fold, the ladder extended to
       p = -16 and 80, and coarse comparators A, B and C in a cycle code for
       the flags.
     - ``benches/fine_core_dc.sp`` prints the eight end crossings against the
       line through the interior ones (row ``end_crossings``, every corner;
       0.27 LSB at tt, 0.29 at fast_hot). ``tb/encoder_tb.sv`` sweeps the
       input from -150% to +150% of full scale. The transfer rows.
   * - DR-2
     - A plain NMOS follower cannot hold mid at 1.0 V at 1.62 V, and a 50 mV
       miss halves the quad slope.
     - serious
     - A PMOS source follower with its well on its source, biased by a matched
       diode-connected replica from the sensed common mode.
     - ``benches/headroom.sp`` prints mid minus the input common mode over a
       110% input at codes 8 and 15 (row ``mid_tracking``, every corner) and
       the follower margin (row ``follower_headroom``).
   * - DR-3
     - The beat budget had no quantization line, and a 120 ps folder pole at a
       gain of 0.7 is not reachable with the real load.
     - serious
     - Rebudgeted: quantization 0.56 LSB, static 0.35, pole 0.15 (220 ps at a
       gain of 0.7), skew 0.2, margin 0.24.
     - ``tests/meas/beat_error.sh`` checks an ideal 6-bit record (0.54 LSB).
       ``benches/folder_pole.sp`` prints gain and time constant with the real
       load (rows ``folder_gain`` and ``folder_tau``). See N-1.
   * - DR-4
     - Small tails and narrow loads give a fold sigma of 10 to 19 mV and a
       missing code in 6 to 73% of samples.
     - serious
     - Budget lines for tails (100 um2 or more, L of 1 um or more), loads
       (5.73 um wide) and resistors.
     - Covered later by a 40-seed folder run at slow_cold. The untrimmed bench
       exists and its row is unmet (see N-5).
   * - DR-5
     - ss with low-resistance resistors lowers the folder gain and raises the
       referred comparator offset, which slow_cold hides.
     - serious
     - The offset budget is set at ss, -20 C, res low.
     - Covered later by a recorded make target running the untrimmed bench at
       ss, res low, 1.62 V, -20 C.
   * - DR-6
     - Judging against an ideal 1.00 V converter gives wrong flags near the
       range ends on a converter whose full scale drifts by design.
     - serious
     - The convert judge fits gain, offset and delay, and counts a flag as
       wrong only more than 2 LSB from the edge or against its own code.
     - ``tests/meas/convert_judge.sh``: records at +2% and -2% full scale and
       with 0.75 LSB INL give no error, a planted 32 LSB error counts once, a
       stuck ovf counts, and missing or garbled records fail.
   * - DR-7
     - Headroom was budgeted at a fixed lowest gate, but the ladder ends move
       with code, resistor corner and temperature.
     - moderate
     - Headroom budgeted at the moved ladder ends and a 110% input.
     - ``benches/headroom.sp`` sweeps codes 8 and 15 with a 110% input. The
       trim source and sink are not reported yet.
   * - DR-8
     - With q >= 8 the coarse correction holds only 7.5 LSB late.
     - moderate
     - r = R - 1 when q >= 9.
     - ``tb/encoder_tb.sv`` moves each coarse threshold by 8 LSB both ways
       (no error allowed) and by 9 LSB (errors required). See N-2.
   * - DR-9
     - The sign-off run takes 50 to 65 minutes and a fault aimed at the yield
       row times out.
     - moderate
     - Latch offsets by bisection, DC-only trim transfers, faults on short
       rows.
     - Covered later by the per-run seconds of report.json in the README.
   * - DR-10
     - The trim leaves full scale up to 1.7% off, and the model's error was not
       bounded.
     - moderate
     - The model's full scale matches the transistors' within 0.2%.
     - Covered later, when the model exists, by the trim bench printing both
       full scales at all nine points.

Findings of the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - N-1
     - Each quad pair sees half of Vd, so adjacent folds are 125 mV apart at
       the pair and overlap. Over quad widths of 16 to 48 um and three loads
       the gain-to-time-constant ratio stayed near 1.1e-3 per ps, so a gain of
       0.7 needs about 640 ps. The cut reaches a gain of 0.22 at slow_cold
       (0.086 at fast_hot), which multiplies the referred comparator offset,
       and with the real fine preamps on the ring its time constant is 271 ps
       at slow_cold.
     - serious
     - The folders were redesigned (FC-1). The gain at slow_cold is now 0.74,
       but 0.45 at tt and 0.23 at fast_hot, and the time constant is about
       500 ps. See the note on the folder below.
     - Rows ``folder_gain`` and ``folder_tau``, unmet and pending.
   * - N-2
     - The outer sides of coarse C hold about 6.5 LSB, not 8, because the fine
       crossings 8 LSB beyond the range sit 1.3 to 1.5 LSB inward.
     - moderate
     - None in the decoder, because the same fine half serves B. The coarse
       comparators are held to 6 LSB.
     - Two listed misses in ``tb/encoder_tb.sv``, row ``coarse_thresholds``.
   * - N-3
     - At slow_cold with a 110% input the lowest quad source sits near 0.1 V,
       and the folder tails lose 27 mV of saturation.
     - serious
     - The bias density was halved to 0.625 uA/um, every mirror doubled in
       width, and the quad devices widened to 64 um. The margin is now +8.5 mV
       at slow_cold with a 110% input.
     - Row ``tail_headroom``, unmet and pending.
   * - N-4
     - folder_a's odd quad count leaves one switched tail whose C dV/dt is not
       cancelled. At full slope it moved folder_a's crossing by 0.79 LSB at tt.
     - serious
     - A half-size pair that is always on, with opposite polarity, in
       folder_a. The shift is now -0.08 LSB at tt.
     - ``benches/fine_core_slew.sp`` (row ``slew_offset``, tt).
   * - N-5
     - Before trim, 3 mismatch samples at slow_cold showed 1 to 4 missing
       codes each, with DNL of 1.4 to 2.2 LSB.
     - serious
     - The folder gain (FC-1). With latch offsets included, 40 of 40 samples
       at slow_cold have no missing code.
     - Row ``no_missing_code_yield``, unmet and pending.
   * - N-6
     - No bench puts the extracted fine core back, so every row can pass on
       the schematic while the layout adds skew.
     - serious
     - Once the fine core is drawn, every transistor bench and the model's
       block runs take the extracted netlist, and a missing extraction fails.
     - Listed as pending (``extracted_fine_core``) until the layout exists.
   * - N-7
     - Without a stated trim code, convert runs at code 8, where the 110% sine
       never reaches over-range at slow_cold.
     - moderate
     - The convert judge fails unless the record holds samples due overflow
       and due underflow. Convert and beat will run at the code picked at
       27 C once the procedure exists.
     - ``tests/meas/convert_judge.sh`` (the in-range record must fail).
       convert and beat now run at the code the procedure picks (FC-6).
   * - N-8
     - Full scale at code 8 moves from +1.9% at 1.62 V to +4.3% at 1.98 V at
       tt, so one code may not hold the 2% row at every supply.
     - serious
     - FC-5 and the trim procedure (FC-6).
     - Row ``full_scale`` (met at the nine points) and ``ladder_supply``.
   * - N-9
     - The dummy folds have no outer neighbour of their own. At fast_hot the
       crossing of folder D's dummy at p = -4 moves about 4 LSB inward, the
       interpolated signals S13 to S15 stay positive just above p = 0, and
       codes 0 to 3 decode as up to code 4 (DNL 2.1 LSB at code 3). The
       in-range end crossings are still within 0.3 LSB.
     - serious
     - Sharper folds (FC-1). The crossings from p = -8 to -1 still bunch into
       p = -4.5 to -0.4 at fast_hot, but they stay in order, so codes 0 to 3
       decode right and the transfer rows hold.
     - Rows ``dnl`` and ``inl`` at fast_hot (met). Row ``end_crossings``
       (p = -8 to 72, unmet at fast_hot).


Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and the latch-input sweeps
of a clean-clone sign-off run at tt, slow_cold and fast_hot. The plan was then
revised (Folding amplifier, Budgets, Benches) and reviewed once more by hand
calculation (RV-1 to RV-4). The covering test of each finding is the one that
would show it again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - FC-1
     - The folds are near-sines. Folder gain at a crossing is 0.22 at
       slow_cold, 0.15 at tt and 0.086 at fast_hot, against 0.7, because the
       quads run in moderate inversion and the loads carry all the DC. Through
       that gain the comparator offsets give an adjacent-edge sigma of
       0.73 LSB and a yield of 0.10.
     - serious
     - Quads in weak inversion, the DC part of the fold currents taken by
       ratioed sources, a common-gate device per output with about 0.2 mA
       standing, and the ring segment chosen for gain.
     - ``benches/folder_pole.sp`` prints gain and time constant at every
       tap's crossing with the real preamps (rows ``folder_gain``,
       ``folder_gain_hot`` and ``folder_tau``). Row ``no_missing_code_yield``.
   * - FC-2
     - At fast_hot the uncancelled residual beyond the last dummy fold moves
       folder D's dummy crossing about 5 LSB inward, so codes 0 to 3 decode
       wrongly (DNL 2.08 LSB, 4 reversals), while ``end_crossings`` passed
       because it judged only the in-range crossings.
     - serious
     - Sharp folds (FC-1), and the fine core bench judges every crossing
       from p = -8 to 72.
     - ``benches/fine_core_dc.sp`` (row ``end_crossings`` over p = -8 to 72,
       and ``dnl_lsb`` of the fine core's own crossings, the locked row of
       ``signoff/fine_core.toml``). Rows ``dnl``, ``inl`` and ``monotonic``.
   * - FC-3
     - Latch offsets are in no bench. The 0.8 um2 StrongARM pair (about 5 mV)
       adds about 3.8 mV input-referred through the first cut's gains.
     - serious
     - The transfer and untrimmed benches find each latch's offset by
       bisection on the latches of the same run, driven at the preamp's output
       common mode and resistance, and decide with it.
     - ``benches/transfer.sp`` and ``benches/untrimmed.sp`` print the latch
       part beside the figures. ``tests/meas/transfer.sh`` checks the offset
       input with known answers.
   * - FC-4
     - The sign-off took about 15,000 CPU seconds, so it would not finish
       within CI's 120 minutes on a 2-core machine.
     - serious
     - A budget of 9,000 CPU seconds for the whole run, faults and extraction
       included. DC transfers as slow ramps with interpolated crossings, trim
       ramps in windows around the edges that the procedure reads.
     - The seconds of each bench in the README, from the clean-clone run.
   * - FC-5
     - Full scale at code 8 moves from +1.9% at 1.62 V to +4.3% at 1.98 V, so
       one code cannot hold 2% at every supply.
     - serious
     - The ladder current may move 0.5% at most from 1.62 to 1.98 V.
     - ``benches/trim_supply.sp`` prints the ladder current at three supplies.
       Row ``full_scale`` at 1.62, 1.8 and 1.98 V with the picked code.
   * - FC-6
     - The rows after trim ran at code 8, where a 110% tone never reaches
       over-range at slow_cold.
     - moderate
     - The trim procedure, a SystemVerilog tester sequence, picks the code at
       27 C and 1.8 V at the bench's process corner, and every bench that
       judges a trimmed part runs it first.
     - ``tests/meas/trim_procedure.sh`` (known answers, a missing or garbled
       ramp fails). Rows ``full_scale``, ``converts``, ``dnl`` and ``beat_error``.
   * - FC-7
     - The leaf schematics were written by a private tool from a private
       format, so a designer edited a file that no tool of the field reads.
     - moderate
     - The xschem schematics are the sources. The writer and its format were
       removed.
     - ``make netlists`` netlists the schematics that are committed.
   * - FC-8
     - Every DC point at -20 C went through dynamic gmin stepping, so a cold
       sweep took 281 s against 12 s at tt.
     - serious
     - See the note below the table. The culprits found in the circuit were
       fixed, and the DC transfers run as slow ramps.
     - The gmin notes in the run logs of the cold benches, and the seconds of
       each bench in the README.
   * - RV-1
     - Gain, time constant and tap skew cannot all be met with a plain ring:
       10 ps of skew needs segments that load the folders to a gain near 0.36.
     - serious
     - A series res_high_po resistor in front of each preamp equalises the
       delays, so the segment is chosen for gain.
     - ``benches/folder_pole.sp`` prints the skew across the 16 preamp inputs
       (row ``tap_skew``).
   * - RV-2
     - With DC subtraction leaving about 110 uA, the common-gate device's 1/gm
       is about 250 ohm and it cuts off on a fold's plateau at 1.98 V.
     - serious
     - About 0.2 mA standing in each common-gate device.
     - ``benches/headroom.sp`` at slow_cold and ``benches/folder_pole.sp`` at
       fast_hot.
   * - RV-3
     - Over 97% switching one fold away at fast_hot cannot be reached, so
       wider quads only add capacitance.
     - moderate
     - Quads sized for an inversion coefficient near 0.3 at fast_hot, with a
       gain floor of 0.35 there.
     - Row ``folder_gain_hot``.
   * - RV-4
     - The CPU budget did not close, and it gave beat less than it measured.
     - moderate
     - Budget lines from the first cut's measured seconds, block benches,
       fine core configuration, flow and faults included.
     - The seconds of each bench in the README.

Gmin stepping at cold (FC-8)
----------------------------

signoff runs ngspice in HSPICE compatibility mode (``ngbehavior=hsa``). In that
mode a DC sweep solves a full operating point at every point instead of
starting Newton from the previous point, so a circuit whose operating point
needs gmin stepping pays for it at every point. Small reproductions at ss and
-20 C showed three kinds of device that stop Newton from converging directly from
a cold start:
nfet_01v8 mirrors at L = 2 um (the bias family is now L = 1 um), the trim
DAC's L = 0.15 um switches in deep triode, and 2 um fingers of nfet_01v8_lvt
at L = 0.5 um in the coarse preamps. The DC transfers, the trim windows and
the headroom sweep are therefore slow ramps in a transient, where every point
starts from the one before. A 10 us ramp over +-0.65 V placed the in-range
crossings within 0.007 LSB of a 1/10 LSB DC sweep at 27 C, and took 3.6 s at
slow_cold, against about 60 s for a half-LSB DC sweep. The whole front end's
operating point still needs one gmin stepping at the start of each analysis when
cold, and its cause was not found in the time given to it.

The folder after FC-1
---------------------

The folders now have quads of nfet_01v8_lvt (W = 64 um, L = 0.15 um) in weak
inversion, a common-gate device on each output with about 0.3 mA standing,
DC-subtracting PMOS sources mirrored from the tail bias, 1.73 kohm res_high_po
loads, and a ring of 260 ohm segments with series resistors of 540 and 140 ohm in
front of the preamps on the folder nodes and the quarter taps. The rows
``folder_gain`` (0.7) at tt and fast_hot, ``folder_gain_hot`` (0.35) and
``folder_tau`` (220 ps) are still unmet. Neutralising the fine preamps' Miller
capacitance (a second attempt on the time constant) brought it from about 500 ps
to about 300 ps and the beat error within its row. The kit's lvt
model gives a subthreshold slope factor near 1.65, not the 1.25 the plan assumed,
so a pair one fold away is only about 84% switched at 85 C and the neighbours
cancel about half of the slope there. The gain at fast_hot is about a third of the
gain at slow_cold, so the 0.35 floor would need about 1.05 when cold. The gain over
time constant is about 1.45 per ns at slow_cold, set by the transconductance of the
quads and the 16 preamps' input capacitance, so 0.7 at 220 ps needs about twice the
tail current or half the preamp capacitance.

The drawn fine core
-------------------

``layout/fine_core.tcl`` draws the four folders side by side below the
interpolation ring, with the input and reference buses on met3 under the
folders, the folder outputs taken up to the ring through a short channel, and
the supplies on met4 stripes that reach every strap of their net. Each quad is a
row of common-centroid halves (A B B A and C D D C) with dummies, the tails fold
into rows of 12 fingers under their quad, and the ring is one array of the 32
segments with the p and n halves interleaved and a dummy at each end, above a
row of series resistors on the same pitch. Every tap wire is 19.7 um of met2.
``make layout`` writes the GDS and a capacitance-only extraction, whose fingers
``tools/merge_fingers.py`` merges back into multi-finger devices.
``signoff/fine_core.toml`` judges DRC, LVS and the DNL row on it, and every
bench of ``signoff/safefold.toml`` that holds the fine core simulates that
extraction. The findings of the drawn block:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L-1
     - The wiring added about 225 fF to each common-gate source (xp, xn) of
       the 360 um tall folders and about 72 fF to each folder output, so the
       time constant at tt rose from 318 to 397 ps and the beat error to
       1.50 LSB against 1.5.
     - serious
     - Tails of 88 fingers (22% more current, kept in the common-gate
       devices), quads of 72 um and 1180 ohm loads. The beat error on the
       extraction is 0.92 LSB at tt and 1.41 at slow_cold (clean-clone run of
       6ce44cc).
     - Rows ``beat_error`` and ``folder_tau`` on the extraction; the power row
       holds the extra current (17.5 mW against 18).
   * - L-2
     - The tap skew is 20.6 to 23.6 ps over the corners on the extraction
       against 6.3 to 7.7 ps on the schematic. The folder taps lead the middle
       taps by 5 to 10 ps and folder A's group leads the others by about
       10 ps.
     - moderate
     - Not fixed. Per-tap series lengths met the row (5.7 to 9.2 ps at the
       least added resistance) but raised the beat error at slow_cold from
       1.41 to 1.48 LSB, and the full equalisation to 1.56 LSB, so the delay
       spread costs the beat error less than the bandwidth that equalising
       it takes. Shorter xp, xn, tail and output wiring is the fix left to do
       (see ``doc/failures.md``).
     - Row ``tap_skew``, pending.
   * - L-3
     - Magic extracts every gate finger as its own device: 6,400 devices
       where the schematic has 300, six times the simulation time.
     - moderate
     - Parallel fingers merged into multi-finger devices with their summed
       junction areas; the crossings match signoff's own extraction.
     - LVS and pex of ``signoff/fine_core.toml`` on the merged netlist.
   * - L-4
     - A quad device's drain drawn to the wrong output line.
     - serious
     - None needed; kept as a planted fault.
     - Fault ``quad_drain_wrong_output`` in ``signoff/fine_core.toml``, caught
       by LVS.


The model and the encoder's route
---------------------------------

The real-number model was checked against the transistors on the beat test,
on full scale at the nine trim points and, block by block, against a transient
of the transistor front end at full slope. The encoder went through the stock
OpenROAD flow at the slow and fast corners. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M-1
     - The model's full scale read 0.4% below the transistors'. The midpoint
       follower's sense resistors load the 50 ohm sources (the pins see 0.995
       of the source), and the ladder midpoint sits 5 to 15 mV below the input
       common mode, which moves the end crossings.
     - serious
     - The ladder block run measures the input gain, and the fine core's block
       run sits on the real ladder taps of the picked code.
     - Row ``model_full_scale`` (DR-10, within 0.2% at the nine points).
   * - M-2
     - The model's beat error was 0.40 LSB from the transistors' at
       slow_cold. The front end's crossing delays vary by up to 40 ps with
       position and direction at full slope, and the comparators sample 160
       to 290 ps after the clock pin, so the model sampled other points of the
       sine.
     - serious
     - Each crossing's delay is calibrated against a transient block run of
       the front end at the beat test's slope, and the model samples at the
       instant that a block run of the latch measures.
     - Row ``model_agreement`` at every corner.
   * - M-3
     - Between the peaks the model's error is smaller than the transistors':
       the beat fit's rms error is 0.38 to 0.48 LSB against 0.53 to 0.58 LSB,
       so its SNDR may read about 1 to 2 dB high.
     - moderate
     - See M-7.
     - The beat bench prints the fit's rms error of both records.
   * - M-4
     - The encoder missed setup by 7.08 ns at ss_n40C_1v60: a 16-bit popcount
       is five full adders deep, about 1 ns each there.
     - serious
     - The edge of the corrected ring word is decoded directly and the three
       regions are clamped in parallel. Two flipped bits beside the edge now
       give an error over 2 LSB in 29 of 277 cases, against 2 with the
       popcount; no bench case meets it.
     - Rows ``setup_slack``, ``hold_slack`` and ``flow_violations``; the
       encoder bench; the beat rows.
   * - M-5
     - A ladder segment drawn at the next narrower width moved the model's
       SNDR only to 33.7 dB while its crossings were placed ratiometrically.
     - moderate
     - The fine core's block run on the real taps (M-1); the SNDR now falls to
       24 to 27 dB.
     - Fault ``ladder_taps_crossed``, caught by row ``sndr`` (21 to 27 dB);
       the segment-width fault was caught too (24 to 27 dB) in the run of
       56af5d2 and left out of the sign-off for its CPU time.
   * - M-6
     - The transistors' peak beat error at tt was 0.924 LSB in one clean-clone
       run and 1.257 LSB in the next, with the same design: Magic writes the
       extraction's capacitors in a different order each run, which moves
       ngspice's roundoff, and a few samples close to a comparator threshold
       decide the other way. The model agreement at tt went from 0.036 to
       0.297 LSB.
     - serious
     - The capacitors are written in one sorted order, so that a run
       reproduces the last. The sensitivity itself stays: the tt agreement is
       0.281 LSB against 0.3 in the run of 25e24d6, and the slow_cold beat
       error 1.42 LSB against 1.5.
     - Rows ``beat_error`` and ``model_agreement``; ``tools/merge_fingers.py``.
   * - M-7
     - Near Nyquist: beat error 2.43 LSB at 1.62 V, 85 C;
       transistor SNDR 32.5 dB; model 1.5 dB high.
     - serious
     - Ladder tap capacitors, narrower quads, larger lvt DC sources;
       aperture run loads 19 latches.
     - Rows ``beat_error_low_supply``, ``sndr_transistors``,
       ``sndr_model_gap``.
   * - M-8
     - At 1.62 V, 85 C, slow: codes 22 LSB off at some input phases; coarse
       latches led the fine path 0.3 to 0.4 ns.
     - serious
     - 6 kohm and MIM at each coarse preamp's gates.
     - Row ``beat_error_low_supply`` over every phase; ``make coarse-timing``.
