#!/usr/bin/env bash
# Sine record of the model at this run's corner and picked code: FREQUENCY AMPLITUDE ROWS RECORD
set -euo pipefail
usage="usage: model_sine.sh FREQUENCY AMPLITUDE ROWS RECORD"
frequency=${1:?$usage}
amplitude=${2:?$usage}
rows=${3:?$usage}
record=${4:?$usage}
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
recorder=build/model/sine_record/sine_record
[[ -x "$recorder" ]] || { echo "Error: model: $recorder is not built (make model)"; exit 1; }
[[ -s "$folder/trim_code" ]] || { echo "Error: model: no picked code in $folder"; exit 1; }

code=$(cat "$folder/trim_code")

# block runs at the corner, or those of the trim where the corner is 27 C and 1.8 V, with the
# fine core and the front end at full slope at the picked code
if awk -v t="$SIGNOFF_TEMP" -v v="$SIGNOFF_VDD" 'BEGIN { exit !(t == 27 && v > 1.799 && v < 1.801) }'; then
  tag=trim
else
  tag=corner
  [[ -s "$folder/model_corner/ladder.dat" ]] || bash scripts/model_blocks.sh corner "$SIGNOFF_TEMP" "$SIGNOFF_VDD" static
fi
blocks=$folder/model_$tag
[[ -s "$blocks/aperture.dat" ]] || bash scripts/model_blocks.sh "$tag" "$SIGNOFF_TEMP" "$SIGNOFF_VDD" dynamic
if ! grep -qx "code $code" "$blocks/core_code.dat"; then
  bash scripts/model_blocks.sh "$tag" "$SIGNOFF_TEMP" "$SIGNOFF_VDD" core "$code"
fi
if ! grep -qx "code $code" "$blocks/slew_code.dat" 2>/dev/null; then
  bash scripts/model_blocks.sh "$tag" "$SIGNOFF_TEMP" "$SIGNOFF_VDD" slew "$code"
fi

"$recorder" +blocks="$blocks" +frequency="$frequency" +amplitude="$amplitude" +rows="$rows" \
  +code="$code" +vdd="$SIGNOFF_VDD" +out="$folder/$record" | grep -E '^(model|sine record):' \
  || { echo "Error: model: the sine record stopped"; exit 1; }
