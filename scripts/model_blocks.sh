#!/usr/bin/env bash
# Block runs that set the model's parameters: TAG TEMP VDD [static | dynamic | core CODE | slew CODE]
# With no part, the ladder at every code, the fine core on the taps of code 8, the tap
# bandwidths, the latch offsets and the sampling instant run into model_TAG. static runs
# the ladder and the fine core alone, which is all that a slow ramp of the model reads,
# and dynamic adds the rest. core CODE runs the fine core again on the taps of CODE, and
# slew CODE the front end at full slope at CODE, each into a folder that holds the others.
set -euo pipefail
usage="usage: model_blocks.sh TAG TEMP VDD [static | dynamic | core CODE | slew CODE]"
tag=${1:?$usage}
temp=${2:?$usage}
supply=${3:?$usage}
part=${4:-}
argument=${5:-}
[[ -z "$part" || "$part" =~ ^(static|dynamic)$ || ( "$part" =~ ^(core|slew)$ && -n "$argument" ) ]] \
  || { echo "$usage"; exit 1; }
root=$(pwd)
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}/model_$tag
header=${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}
source "$root/benches/lib/ngspice_run.sh"
mkdir -p "$folder"

# run a block deck on this run's models and cells at the block run's own temperature and supply
simulate() {
  local name=$1 deck=$2
  {
    head -n 1 "$deck"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".temp $temp"
    echo ".param vdd=$supply"
    tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"
  } >"$folder/$name.sp"
  SIGNOFF_DIR=$folder run_ngspice "model $tag" "$folder/$name.sp" "$folder/$name.log"
  if ! grep -q "Doing analysis at TEMP = $temp" "$folder/$name.log"; then
    echo "Error: model $tag: $name.log shows no analysis at $temp C"
    exit 1
  fi
}

# the fine core on the ladder taps of one code, as the ladder block run set them
core() {
  awk -v code="$1" '$1 == code && NF == 26 { for (i = 0; i < 25; i++) printf ".param tap%d=%s\n", i, $(i + 2); found = 1 }
    END { exit !found }' "$folder/ladder.dat" >"$folder/core_taps.sp" \
    || { echo "Error: model $tag: no taps of code $1 in ladder.dat"; exit 1; }
  simulate core "$root/benches/model/core.sp"
  printf 'name value\ncode %s\n' "$1" >"$folder/core_code.dat"
}

# the front end at full slope, at one code
slew() {
  sed "s/^\.param code=8\$/.param code=$1/" "$root/benches/model/slew.sp" >"$folder/slew_deck.sp"
  grep -q "^\.param code=$1\$" "$folder/slew_deck.sp" || { echo "Error: model $tag: slew.sp sets no code"; exit 1; }
  simulate slew "$folder/slew_deck.sp"
  printf 'name value\ncode %s\n' "$1" >"$folder/slew_code.dat"
}

if [[ "$part" == core || "$part" == slew ]]; then
  [[ -s "$folder/ladder.dat" ]] || { echo "Error: model $tag: no ladder block run in $folder"; exit 1; }
  echo "model $tag: $part block run at code $argument, $temp C and $supply V"
  "$part" "$argument"
  exit 0
fi

echo "model $tag: ${part:-all} block runs at $temp C and $supply V"
if [[ "$part" != dynamic ]]; then
  simulate ladder "$root/benches/model/ladder.sp"
  core 8
fi
[[ "$part" == static ]] && exit 0
simulate pole "$root/benches/model/pole.sp"

# bisect the latch offsets, and find the sampling instant, at the preamps' output common mode
common=$(awk '$1 == "preamp_common_v" { print $2 }' "$folder/pole.dat")
[[ -n "$common" ]] || { echo "Error: model $tag: no preamp common mode in pole.dat"; exit 1; }
{
  for m in $(seq 0 18); do echo "let latch_common[$m] = $common"; done
  echo "let latch_supply = $supply"
} >"$folder/latch_common.sp"
simulate latch "$root/benches/lib/latch_bench.sp"
if grep -q out_of_range "$folder/latch_offsets.dat"; then
  echo "Error: model $tag: a latch offset is beyond 64 mV"
  exit 1
fi
sed "s/^\.param common=1.3 /.param common=$common /" "$root/benches/model/aperture.sp" >"$folder/aperture_deck.sp"
simulate aperture "$folder/aperture_deck.sp"
echo "model $tag: block runs written in $folder"
