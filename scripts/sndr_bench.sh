#!/usr/bin/env bash
# SNDR of the model: trim on the model, then a coherent 4096-point record at the run's corner
set -euo pipefail
frequency=98.388671875e6
amplitude=0.45
points=4096
skip=4
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
measure=build/meas/sndr/sndr
[[ -x "$measure" ]] || { echo "Error: sndr: $measure is not built (make measures)"; exit 1; }

bash scripts/model_trim.sh
bash scripts/model_sine.sh "$frequency" "$amplitude" $((points + skip)) sndr.dat
echo "sndr: $points points at $frequency Hz, $amplitude V, code $(cat "$folder/trim_code")"
"$measure" +data="$folder/sndr.dat" +vdd="$SIGNOFF_VDD" +frequency="$frequency" +rate=200e6 +skip=$skip \
  +points=$points +spectrum="$folder/sndr_spectrum.dat" | grep -v '^- '
