# Crossed corners

This file is written by `make crossed-corners` (scripts/crossed_corners.sh and
tools/crossed_table.py) from one `signoff sim corners/crossed.toml BENCH --corner CORNER`
run of each block bench at each crossed corner, on commit 3191ee2, and a 40-sample
untrimmed run at ss, -20 C, 1.62 V, res low. The fine core is its extracted layout; the
other blocks are schematics.

| Bench | Corner | Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|---|---|
| fine_core_dc | ss_cold_res_low | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | at most 0.5 | 0.73467 | LSB | missed |
| fine_core_dc | ss_cold_res_low | Interpolated signals with the wrong sign between crossings, extracted fine core | at most 0 | 0 |  | met |
| fine_core_dc | ff_hot_low_supply | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | at most 0.5 |  | LSB | not measured |
| fine_core_dc | ff_hot_low_supply | Interpolated signals with the wrong sign between crossings, extracted fine core | at most 0 | 0 |  | met |
| fine_core_dc | sf | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | at most 0.5 | 2.119 | LSB | missed |
| fine_core_dc | sf | Interpolated signals with the wrong sign between crossings, extracted fine core | at most 0 | 0 |  | met |
| fine_core_dc | fs | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | at most 0.5 | 1.5578 | LSB | missed |
| fine_core_dc | fs | Interpolated signals with the wrong sign between crossings, extracted fine core | at most 0 | 0 |  | met |
| fine_core_dc | tt_res_high | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | at most 0.5 | 2.0358 | LSB | missed |
| fine_core_dc | tt_res_high | Interpolated signals with the wrong sign between crossings, extracted fine core | at most 0 | 0 |  | met |
| fine_core_dc | tt_res_low | Worst crossing from p = -8 to 72 against the line through the interior ones, fine core with dummy folds (DR-1, FC-2), extracted fine core | at most 0.5 | 2.0353 | LSB | missed |
| fine_core_dc | tt_res_low | Interpolated signals with the wrong sign between crossings, extracted fine core | at most 0 | 0 |  | met |
| folder_pole | ss_cold_res_low | Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | at least 0.7 | 0.54624 |  | missed on the schematic |
| folder_pole | ss_cold_res_low | Largest folder time constant with its real load (DR-3 budget), extracted fine core | at most 220 | 318.77 | ps | missed on the schematic |
| folder_pole | ss_cold_res_low | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | at least 0.35 | 0.54624 |  | met on the schematic |
| folder_pole | ss_cold_res_low | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | at most 10 | 19.59 | ps | missed on the schematic |
| folder_pole | ff_hot_low_supply | Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | at least 0.7 | 0.29054 |  | missed on the schematic |
| folder_pole | ff_hot_low_supply | Largest folder time constant with its real load (DR-3 budget), extracted fine core | at most 220 | 462.23 | ps | missed on the schematic |
| folder_pole | ff_hot_low_supply | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | at least 0.35 | 0.29054 |  | missed on the schematic |
| folder_pole | ff_hot_low_supply | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | at most 10 | 27.602 | ps | missed on the schematic |
| folder_pole | sf | Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | at least 0.7 | 0.45892 |  | missed on the schematic |
| folder_pole | sf | Largest folder time constant with its real load (DR-3 budget), extracted fine core | at most 220 | 326.4 | ps | missed on the schematic |
| folder_pole | sf | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | at least 0.35 | 0.45892 |  | met on the schematic |
| folder_pole | sf | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | at most 10 | 17.272 | ps | missed on the schematic |
| folder_pole | fs | Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | at least 0.7 | 0.44461 |  | missed on the schematic |
| folder_pole | fs | Largest folder time constant with its real load (DR-3 budget), extracted fine core | at most 220 | 356.56 | ps | missed on the schematic |
| folder_pole | fs | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | at least 0.35 | 0.44461 |  | met on the schematic |
| folder_pole | fs | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | at most 10 | 26.186 | ps | missed on the schematic |
| folder_pole | tt_res_high | Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | at least 0.7 | 0.51317 |  | missed on the schematic |
| folder_pole | tt_res_high | Largest folder time constant with its real load (DR-3 budget), extracted fine core | at most 220 | 333.58 | ps | missed on the schematic |
| folder_pole | tt_res_high | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | at least 0.35 | 0.51317 |  | met on the schematic |
| folder_pole | tt_res_high | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | at most 10 | 21.892 | ps | missed on the schematic |
| folder_pole | tt_res_low | Least folder gain at a crossing with its real load (DR-3 budget), extracted fine core | at least 0.7 | 0.38762 |  | missed on the schematic |
| folder_pole | tt_res_low | Largest folder time constant with its real load (DR-3 budget), extracted fine core | at most 220 | 331.42 | ps | missed on the schematic |
| folder_pole | tt_res_low | Least folder gain at a tap's crossing at fast_hot with the real preamps (RV-3), extracted fine core | at least 0.35 | 0.38762 |  | met on the schematic |
| folder_pole | tt_res_low | Spread of the phase delays at 100 MHz from the input to the 16 preamp inputs (RV-1), extracted fine core | at most 10 | 20.36 | ps | missed on the schematic |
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
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 4.0191 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 126.42 | mV | met on the schematic |
| headroom | ss_cold_res_low | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | at most 20 | 8.177 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 365.36 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 619.36 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | at least 50 | 87.646 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the folder tails over a 110% input, extracted fine core | at least 0 | 4.0191 | mV | met on the schematic |
| headroom | ss_cold_res_low | Least Vds minus Vdsat of the midpoint follower over a 110% input, extracted fine core | at least 0 | 126.42 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 142.72 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 254.48 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | at most 20 | 28.288 | mV | missed on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | at least 50 | -35.865 | mV | missed on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 411.25 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | at least 50 | 18.936 | mV | missed on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the folder tails over a 110% input, extracted fine core | at least 0 | 142.72 | mV | met on the schematic |
| headroom | ff_hot_low_supply | Least Vds minus Vdsat of the midpoint follower over a 110% input, extracted fine core | at least 0 | 254.48 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 109.02 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 137.35 | mV | met on the schematic |
| headroom | sf | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | at most 20 | 1.1093 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 219.99 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 559.49 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | at least 50 | 181.07 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the folder tails over a 110% input, extracted fine core | at least 0 | 109.02 | mV | met on the schematic |
| headroom | sf | Least Vds minus Vdsat of the midpoint follower over a 110% input, extracted fine core | at least 0 | 137.35 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 22.367 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 304.88 | mV | met on the schematic |
| headroom | fs | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | at most 20 | 11.456 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 329.23 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 636.53 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | at least 50 | 166.73 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the folder tails over a 110% input, extracted fine core | at least 0 | 22.367 | mV | met on the schematic |
| headroom | fs | Least Vds minus Vdsat of the midpoint follower over a 110% input, extracted fine core | at least 0 | 304.88 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 67.148 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 261.89 | mV | met on the schematic |
| headroom | tt_res_high | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | at most 20 | 5.9273 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 135.54 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 552.31 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | at least 50 | 112.31 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the folder tails over a 110% input, extracted fine core | at least 0 | 67.148 | mV | met on the schematic |
| headroom | tt_res_high | Least Vds minus Vdsat of the midpoint follower over a 110% input, extracted fine core | at least 0 | 261.89 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folder tails over the input range, transistors | at least 0 | 62.743 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the midpoint follower over the input range, transistors | at least 0 | 261.48 | mV | met on the schematic |
| headroom | tt_res_low | Largest \|mid - input common mode\| over a 110% input at codes 8 and 15 (DR-2), extracted fine core with the schematic follower | at most 20 | 5.585 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folders' common-gate devices over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 408.93 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folders' DC-subtracting sources over a 110% input at codes 8 and 15, extracted fine core | at least 50 | 649.3 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the trim source, sink and their cascodes at codes 8 and 15, schematic trim DAC with the extracted fine core | at least 50 | 222.91 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the folder tails over a 110% input, extracted fine core | at least 0 | 62.743 | mV | met on the schematic |
| headroom | tt_res_low | Least Vds minus Vdsat of the midpoint follower over a 110% input, extracted fine core | at least 0 | 261.48 | mV | met on the schematic |
| trim_supply | ss_cold_res_low | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.61601 | % | missed on the schematic |
| trim_supply | ff_hot_low_supply | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.88887 | % | missed on the schematic |
| trim_supply | sf | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.69022 | % | missed on the schematic |
| trim_supply | fs | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.64033 | % | missed on the schematic |
| trim_supply | tt_res_high | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.79975 | % | missed on the schematic |
| trim_supply | tt_res_low | Ladder current moved from 1.62 to 1.98 V at code 8 (FC-5 budget), schematic | at most 0.5 | 0.5871 | % | missed on the schematic |
| untrimmed | ss_cold_res_low | Share of 40 mismatch samples with no missing code, 1.62 V, slow, -20 C, before trim, transistors | at least 0.95 | 0.075 |  | missed on the schematic |
| untrimmed | ss_cold_res_low | Share of 40 mismatch samples with no missing code, 1.62 V, ss, -20 C, res low, before trim, extracted fine core | at least 0.95 | 0.075 |  | missed on the schematic |
