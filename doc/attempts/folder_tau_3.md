# Folder time constant, attempt 3: half-width preamps, and the analysis

The fine preamp's input pair was halved in width (and its tail with it), which halves the load that 16 preamps put on the ring. On the schematic the time constant fell to 234 ps at fast_hot, but the preamp's offset rose and the untrimmed yield at slow_cold fell to 38 of 40, at its limit of 0.95, so the change was not adopted (figures recorded in `signoff/pending` at commit f66a3f1).

Analysis: the time constant of a folder output is its load resistance times the capacitance of the quad and common-gate drains, the ring, four preamp inputs and the wiring (12.8 pF for the whole extracted core). The folder gain is the quads' transconductance times the same resistance, so gain over time constant is fixed by transconductance over capacitance: about 1.3 per ns at tt and 0.65 at fast_hot on the extraction, where 0.7 in 220 ps needs 3.2 per ns. A lower load resistance trades gain (already out of reach, `folder_gain_3.md`) for speed; more transconductance needs about twice the quad current, which the power row (18 mW, 17.5 mW used) does not hold; a smaller preamp load costs the yield row. With this topology the row is out of reach.

The budget that the row serves is the beat error, and the beat bench holds it at every corner with these time constants (1.41 LSB at slow_cold against 1.5). The model's block runs take the measured bandwidth of each tap (three equal poles fitted to its phase delay at 100 MHz) and its beat error agrees with the transistors', so the time constant is accounted for in the main figure.
