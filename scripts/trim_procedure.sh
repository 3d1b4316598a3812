#!/usr/bin/env bash
# Trim procedure at 27 C and 1.8 V on the transistors of one signoff run: [NAME]
# The code and full scales go to NAME_code, NAME_full_scale and NAME_untrimmed_scale.
set -euo pipefail
name=${1:-trim}
root=$(pwd)
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}
measure=$root/build/meas/trim_procedure/trim_procedure
max_ramps=4

[[ -x "$measure" ]] || { echo "Error: trim: $measure is not built (make measures)"; exit 1; }

source "$root/benches/lib/ngspice_run.sh"

# stop unless the log shows the analysis at 27 C
check_temperature() {
  if ! grep -q 'Doing analysis at TEMP = 27.0' "$1"; then
    echo "Error: trim: $1 shows no analysis at 27 C"
    exit 1
  fi
}

# write and run the ramp of one code: a window around the first edge, then one around the last
ramp() {
  local code=$1 low_from=$2 low_to=$3 high_from=$4 high_to=$5 deck
  deck=$folder/trim_ramp_code$code.sp
  {
    echo "Trim procedure ramp at code $code"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo "* The tester trims at 27 C and 1.8 V at every corner, so both override the header here."
    echo ".temp 27"
    echo ".param vdd=1.8"
    echo ".param code=$code"
    echo ".param $(printf 'trim_spare%d=0 ' {0..9})"
    sed "s#\$ROOT#$root#g" "$root/benches/lib/macro_dc.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set outfile = \"$folder/trim_ramp_code${code}_low.dat\""
    echo "let ramp_lo = $low_from"
    echo "let ramp_hi = $low_to"
    cat "$root/benches/lib/ramp.sp" "$root/benches/lib/latch_inputs.sp"
    echo "set outfile = \"$folder/trim_ramp_code${code}_high.dat\""
    echo "let ramp_lo = $high_from"
    echo "let ramp_hi = $high_to"
    cat "$root/benches/lib/ramp.sp" "$root/benches/lib/latch_inputs.sp"
    echo ".endc"
    echo ".end"
  } >"$deck"
  echo "trim: ramping code $code, windows $low_from to $low_to V and $high_from to $high_to V"
  run_ngspice trim "$deck" "${deck%.sp}.log"
  check_temperature "${deck%.sp}.log"
}

# The first ramp at code 8 covers full scales from 0.78 to 1.21 V: the process
# corners and resistor corners with mismatch to spare. A part outside stops here.
ramp 8 -0.5859375 -0.375 0.375 0.5859375
arguments=("+ramp0=$folder/trim_ramp_code8_low.dat,$folder/trim_ramp_code8_high.dat" "+code0=8")
count=1

# pick, ramp the picked code if it is new, and pick again from every ramp
while true; do
  output=$("$measure" "${arguments[@]}" 2>&1) || {
    echo "$output"
    echo "Error: trim: the procedure refused the ramps"
    exit 1
  }
  grep '^trim: ' <<<"$output" || true
  code=$(sed -n 's/^trim_code = \([0-9]*\)$/\1/p' <<<"$output")
  checked=$(sed -n 's/^checked = \([01]\)$/\1/p' <<<"$output")
  predicted=$(sed -n 's/^predicted_full_scale_v = \([-0-9.]*\)$/\1/p' <<<"$output")
  [[ -n "$code" && -n "$checked" && -n "$predicted" ]] || { echo "Error: trim: no code in the procedure's output"; exit 1; }
  [[ "$checked" == 1 ]] && break
  if [[ $count -ge $max_ramps ]]; then
    echo "Error: trim: no code confirmed after $count ramps"
    exit 1
  fi

  # windows of 3 LSB either side of the predicted edges
  read -r low_from low_to high_from high_to < <(awk -v f="$predicted" 'BEGIN {
    e = 31 * f / 64
    printf "%.5f %.5f %.5f %.5f\n", -e - 0.046875, -e + 0.046875, e - 0.046875, e + 0.046875 }')
  ramp "$code" "$low_from" "$low_to" "$high_from" "$high_to"
  arguments+=("+ramp$count=$folder/trim_ramp_code${code}_low.dat,$folder/trim_ramp_code${code}_high.dat" "+code$count=$code")
  count=$((count + 1))
done

full_scale=$(sed -n 's/^full_scale_v = \([-0-9.]*\)$/\1/p' <<<"$output")
untrimmed=$(sed -n 's/^full_scale_code8_v = \([-0-9.]*\)$/\1/p' <<<"$output")
echo "$code" >"$folder/${name}_code"
echo "$full_scale" >"$folder/${name}_full_scale"
echo "$untrimmed" >"$folder/${name}_untrimmed_scale"
echo "trim: code $code picked after $count ramps, full scale $full_scale V at 27 C and 1.8 V"
echo "${name}_code = $code"
echo "${name}_full_scale_v = $full_scale"
