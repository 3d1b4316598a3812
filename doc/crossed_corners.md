# Crossed corners

This file is written by `make crossed-corners` (scripts/crossed_corners.sh and
tools/crossed_table.py) from one `signoff sim corners/crossed.toml BENCH --corner CORNER`
run of each block bench at each crossed corner, on commit 2ce0a16, and a 40-sample
untrimmed run at ss, -20 C, 1.62 V, res low. Figures are from the schematic.

| Bench | Corner | Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|---|---|
| fine_core_dc | ss_cold_res_low | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), schematic | at most 0.5 | 0.64002 | LSB | missed on the schematic |
| fine_core_dc | ss_cold_res_low | Interpolated signals with the wrong sign between crossings, fine core, schematic | at most 0 | 0 |  | met on the schematic |
| fine_core_dc | ff_hot_low_supply | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), schematic | at most 0.5 |  | LSB | not measured |
| fine_core_dc | ff_hot_low_supply | Interpolated signals with the wrong sign between crossings, fine core, schematic | at most 0 | 0 |  | met on the schematic |
| fine_core_dc | sf | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), schematic | at most 0.5 | 2.0229 | LSB | missed on the schematic |
| fine_core_dc | sf | Interpolated signals with the wrong sign between crossings, fine core, schematic | at most 0 | 0 |  | met on the schematic |
| fine_core_dc | fs | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), schematic | at most 0.5 | 1.5624 | LSB | missed on the schematic |
| fine_core_dc | fs | Interpolated signals with the wrong sign between crossings, fine core, schematic | at most 0 | 0 |  | met on the schematic |
| fine_core_dc | tt_res_high | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), schematic | at most 0.5 | 1.9613 | LSB | missed on the schematic |
| fine_core_dc | tt_res_high | Interpolated signals with the wrong sign between crossings, fine core, schematic | at most 0 | 0 |  | met on the schematic |
| fine_core_dc | tt_res_low | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), schematic | at most 0.5 | 1.9605 | LSB | missed on the schematic |
| fine_core_dc | tt_res_low | Interpolated signals with the wrong sign between crossings, fine core, schematic | at most 0 | 0 |  | met on the schematic |
| folder_pole | ss_cold_res_low | Least folder gain at a crossing with its real load (DR-3 budget), schematic | at least 0.7 | 0.55566 |  | missed on the schematic |
| folder_pole | ss_cold_res_low | Largest folder time constant with its real load (DR-3 budget), schematic | at most 220 | 376.31 | ps | missed on the schematic |
| folder_pole | ss_cold_res_low | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), schematic | at least 0.35 | 0.55566 |  | met on the schematic |
| folder_pole | ss_cold_res_low | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), schematic | at most 10 | 9.1418 | ps | met on the schematic |
| folder_pole | ff_hot_low_supply | Least folder gain at a crossing with its real load (DR-3 budget), schematic | at least 0.7 | 0.28943 |  | missed on the schematic |
| folder_pole | ff_hot_low_supply | Largest folder time constant with its real load (DR-3 budget), schematic | at most 220 | 630.49 | ps | missed on the schematic |
| folder_pole | ff_hot_low_supply | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), schematic | at least 0.35 | 0.28943 |  | missed on the schematic |
| folder_pole | ff_hot_low_supply | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), schematic | at most 10 | 27.973 | ps | missed on the schematic |
| folder_pole | sf | Least folder gain at a crossing with its real load (DR-3 budget), schematic | at least 0.7 | 0.46575 |  | missed on the schematic |
| folder_pole | sf | Largest folder time constant with its real load (DR-3 budget), schematic | at most 220 | 440.06 | ps | missed on the schematic |
| folder_pole | sf | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), schematic | at least 0.35 | 0.46575 |  | met on the schematic |
| folder_pole | sf | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), schematic | at most 10 | 4.6567 | ps | met on the schematic |
| folder_pole | fs | Least folder gain at a crossing with its real load (DR-3 budget), schematic | at least 0.7 | 0.45105 |  | missed on the schematic |
| folder_pole | fs | Largest folder time constant with its real load (DR-3 budget), schematic | at most 220 | 466.4 | ps | missed on the schematic |
| folder_pole | fs | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), schematic | at least 0.35 | 0.45105 |  | met on the schematic |
| folder_pole | fs | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), schematic | at most 10 | 11.497 | ps | missed on the schematic |
| folder_pole | tt_res_high | Least folder gain at a crossing with its real load (DR-3 budget), schematic | at least 0.7 | 0.52052 |  | missed on the schematic |
| folder_pole | tt_res_high | Largest folder time constant with its real load (DR-3 budget), schematic | at most 220 | 521.16 | ps | missed on the schematic |
| folder_pole | tt_res_high | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), schematic | at least 0.35 | 0.52052 |  | met on the schematic |
| folder_pole | tt_res_high | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), schematic | at most 10 | 7.5261 | ps | met on the schematic |
| folder_pole | tt_res_low | Least folder gain at a crossing with its real load (DR-3 budget), schematic | at least 0.7 | 0.39342 |  | missed on the schematic |
| folder_pole | tt_res_low | Largest folder time constant with its real load (DR-3 budget), schematic | at most 220 | 387.32 | ps | missed on the schematic |
| folder_pole | tt_res_low | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), schematic | at least 0.35 | 0.39342 |  | met on the schematic |
| folder_pole | tt_res_low | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), schematic | at most 10 | 7.2043 | ps | met on the schematic |
| comparator_tb | ss_cold_res_low | Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | at most 0 | 0 |  | met on the schematic |
| comparator_tb | ff_hot_low_supply | Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | at most 0 | 0 |  | met on the schematic |
| comparator_tb | sf | Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | at most 0 | 0 |  | met on the schematic |
| comparator_tb | fs | Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | at most 0 | 0 |  | met on the schematic |
| comparator_tb | tt_res_high | Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | at most 0 | 0 |  | met on the schematic |
| comparator_tb | tt_res_low | Wrong decisions of a fine comparator at 2, 20 and 200 mV, schematic | at most 0 | 0 |  | met on the schematic |
| comparator_coarse_tb | ss_cold_res_low | Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | at most 6 | 0.30621 | LSB | met on the schematic |
| comparator_coarse_tb | ff_hot_low_supply | Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | at most 6 | 1.305 | LSB | met on the schematic |
| comparator_coarse_tb | sf | Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | at most 6 | 0.50481 | LSB | met on the schematic |
| comparator_coarse_tb | fs | Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | at most 6 | 0.40475 | LSB | met on the schematic |
| comparator_coarse_tb | tt_res_high | Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | at most 6 | 0.50475 | LSB | met on the schematic |
| comparator_coarse_tb | tt_res_low | Worst coarse threshold error; the decoder holds 8 LSB at A and B and about 6.5 LSB on the outer sides of C, schematic | at most 6 | 0.50475 | LSB | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 5.7195 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 126.63 | mV | met on the schematic |
| headroom | ss_cold_res_low | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), schematic | at most 20 | 8.1624 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, schematic | at least 50 | 345.26 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, schematic | at least 50 | 600.7 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic | at least 50 | 87.82 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folder tails over a 110% input, schematic | at least 0 | 5.7195 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the midpoint follower over a 110% input, schematic | at least 0 | 126.63 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 149.5 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 254.42 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), schematic | at most 20 | 28.141 | mV | missed on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, schematic | at least 50 | -57.75 | mV | missed on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, schematic | at least 50 | 391.81 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic | at least 50 | 19.52 | mV | missed on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folder tails over a 110% input, schematic | at least 0 | 149.5 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the midpoint follower over a 110% input, schematic | at least 0 | 254.42 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 115.48 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 137.74 | mV | met on the schematic |
| headroom | sf | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), schematic | at most 20 | 1.113 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, schematic | at least 50 | 203.21 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, schematic | at least 50 | 535.08 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic | at least 50 | 182.61 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folder tails over a 110% input, schematic | at least 0 | 115.48 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the midpoint follower over a 110% input, schematic | at least 0 | 137.74 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 24.167 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 304.85 | mV | met on the schematic |
| headroom | fs | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), schematic | at most 20 | 11.434 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, schematic | at least 50 | 312.16 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, schematic | at least 50 | 614.81 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic | at least 50 | 167.31 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folder tails over a 110% input, schematic | at least 0 | 24.167 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the midpoint follower over a 110% input, schematic | at least 0 | 304.85 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 71.272 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 262.2 | mV | met on the schematic |
| headroom | tt_res_high | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), schematic | at most 20 | 5.9102 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, schematic | at least 50 | 117.9 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, schematic | at least 50 | 529.72 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic | at least 50 | 113.52 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folder tails over a 110% input, schematic | at least 0 | 71.272 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the midpoint follower over a 110% input, schematic | at least 0 | 262.2 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 66.952 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 261.89 | mV | met on the schematic |
| headroom | tt_res_low | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), schematic | at most 20 | 5.5674 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, schematic | at least 50 | 392.19 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, schematic | at least 50 | 625.63 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic | at least 50 | 222.66 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folder tails over a 110% input, schematic | at least 0 | 66.952 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the midpoint follower over a 110% input, schematic | at least 0 | 261.89 | mV | met on the schematic |
| trim_supply | ss_cold_res_low | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.61601 | % | missed on the schematic |
| trim_supply | ff_hot_low_supply | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.88887 | % | missed on the schematic |
| trim_supply | sf | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.69022 | % | missed on the schematic |
| trim_supply | fs | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.64033 | % | missed on the schematic |
| trim_supply | tt_res_high | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.79975 | % | missed on the schematic |
| trim_supply | tt_res_low | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.5871 | % | missed on the schematic |
| untrimmed | ss_cold_res_low | Share of 40 mismatch samples with no missing code, 1.62 V, slow, -20 C, before trim, transistors | at least 0.95 | 0.025 |  | missed on the schematic |
| untrimmed | ss_cold_res_low | Share of 40 mismatch samples with no missing code, 1.62 V, ss, -20 C, res low, before trim, schematic | at least 0.95 | 0.025 |  | missed on the schematic |
