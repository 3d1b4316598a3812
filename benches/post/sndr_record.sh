#!/usr/bin/env bash
# SNDR of the transistors' short coherent record, then of the model on the same stimulus
set -euo pipefail
deck=benches/sndr_record.sp
points=128
skip=4
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
measure=build/meas/sndr/sndr
[[ -x "$measure" ]] || { echo "Error: sndr record: $measure is not built (make measures)"; exit 1; }
frequency=$(sed -n 's/^\.param frequency=\(.*\)$/\1/p' "$deck" | grep .) || { echo "Error: sndr record: no frequency in $deck"; exit 1; }
amplitude=$(sed -n 's/^\.param amplitude=\(.*\)$/\1/p' "$deck" | grep .) || { echo "Error: sndr record: no amplitude in $deck"; exit 1; }

# measure one record, the model's figures under their own names
spectrum() {
  "$measure" +data="$folder/$1" +vdd="$SIGNOFF_VDD" +frequency="$frequency" +rate=200e6 +skip=$skip \
    +points=$points +spectrum="$folder/${1%.dat}_spectrum.dat" | grep -v '^- '
}

# transistors
transistors=$(spectrum sndr_record.dat)
echo "$transistors"
sndr=$(sed -n 's/^sndr_db = \([-0-9.]*\)$/\1/p' <<<"$transistors" | grep .) \
  || { echo "Error: sndr record: no transistor SNDR"; exit 1; }

# model, as many rows as the transistor run writes
bash scripts/model_sine.sh "$frequency" "$amplitude" $((points + skip)) model_sndr_record.dat
model=$(spectrum model_sndr_record.dat | sed -E 's/^(sndr_db|signal_dbfs|enob_bits|worst_spur_dbc|worst_spur_bin) =/model_\1 =/')
echo "$model"
model_sndr=$(sed -n 's/^model_sndr_db = \([-0-9.]*\)$/\1/p' <<<"$model" | grep .) \
  || { echo "Error: sndr record: no model SNDR"; exit 1; }
awk -v a="$sndr" -v b="$model_sndr" 'BEGIN {
  d = b - a
  printf "model_gap_db = %.3f\n", d < 0 ? -d : d
}'
