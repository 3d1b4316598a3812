#!/usr/bin/env bash
# Trim procedure tests
set -u
measure=build/meas/trim_procedure/trim_procedure
ramps=build/tests/trim_ramps
passed=0
failed=0

# the two window files of one ramp
files() {
  echo "$ramps/$1_low.dat,$ramps/$1_high.dat"
}

# run the procedure on ramps given as NAME:CODE, or print FAIL
run() {
  local arguments=() index=0 name code
  for pair in "$@"; do
    name=${pair%%:*}
    code=${pair#*:}
    arguments+=("+ramp$index=$(files "$name")" "+code$index=$code")
    index=$((index + 1))
  done
  "$measure" "${arguments[@]}" 2>&1 || echo FAIL
}

source "$(dirname "$0")/../lib/expect.sh"

# a run that must stop with a non-zero exit and no code
refuse() {
  local label=$1 output
  shift
  output=$(run "$@")
  if [[ "$output" == *FAIL* ]] && ! grep -q '^trim_code = ' <<<"$output"; then
    echo "pass: $label refused: $(grep -m1 '^trim\|^sweep' <<<"$output")"
    passed=$((passed + 1))
  else
    echo "FAIL: $label gave a code"
    failed=$((failed + 1))
  fi
}

echo "trim_procedure: writing ramps"
mkdir -p "$ramps"
python3 tests/cases/make_trim_ramps.py "$ramps"

# full scale measured from the first and last edges
expect "1.00 V ramp" "$(run ramp_1000:8)" full_scale_code8_v 0.9995 1.0005 trim_code 8 8 checked 1 1
expect "0.94 V ramp" "$(run ramp_0940:8)" full_scale_code8_v 0.9395 0.9405

# one ramp at code 8 predicts by the ladder current ratio, both ways
expect "0.94 V at code 8" "$(run ramp_0940:8)" trim_code 10 10 checked 0 0 ramp_code 10 10 \
  predicted_full_scale_v 0.996 0.998
expect "1.06 V at code 8" "$(run ramp_1060:8)" trim_code 6 6 checked 0 0 predicted_full_scale_v 0.995 0.997

# ends of the range
expect "0.80 V at code 8" "$(run ramp_0800:8)" trim_code 15 15 predicted_full_scale_v 0.969 0.970
expect "1.35 V at code 8" "$(run ramp_1350:8)" trim_code 0 0 predicted_full_scale_v 1.022 1.023

# a second ramp at the picked code confirms it, in either order
expect "confirmed at code 10" "$(run ramp_0940:8 near_0997:10)" trim_code 10 10 checked 1 1 \
  full_scale_v 0.9965 0.9975
expect "confirmed, ramps swapped" "$(run near_0997:10 ramp_0940:8)" trim_code 10 10 checked 1 1 \
  full_scale_v 0.9965 0.9975

# a steeper step than nominal moves the pick to code 9, which then needs its own ramp
expect "steep step" "$(run ramp_0940:8 near_1025:10)" trim_code 9 9 checked 0 0 \
  predicted_full_scale_v 0.982 0.983
expect "steep step, ramps swapped" "$(run near_1025:10 ramp_0940:8)" trim_code 9 9 checked 0 0
expect "steep step confirmed" "$(run ramp_0940:8 near_1025:10 near_0985:9)" trim_code 9 9 checked 1 1 \
  full_scale_v 0.9845 0.9855
expect "nearer code kept" "$(run ramp_0940:8 near_1012:10)" trim_code 10 10 checked 1 1

# the mid-scale edge of a window, centred and moved by 3 mV
expect "mid-scale edge" "$("$measure" +mid="$ramps/mid_centred.dat" 2>&1)" mid_edge_v -0.0001 0.0001
expect "moved mid-scale edge" "$("$measure" +mid="$ramps/mid_shifted.dat" 2>&1)" mid_edge_v 0.0029 0.0031
if "$measure" +mid="$ramps/mid_missed.dat" 2>&1 | grep -q '^mid_edge_v = '; then
  echo "FAIL: a window above mid-scale gave an edge"
  failed=$((failed + 1))
else
  echo "pass: a window above mid-scale refused"
  passed=$((passed + 1))
fi

# ramps that must be refused
refuse "missing file" ramp_absent:8
refuse "garbled row" garbled:8
refuse "ramp short of the last edge" short:8
refuse "ramp starting above the first edge" late_start:8
refuse "edge in the gap between windows" gap:8
refuse "code out of range" ramp_1000:16
refuse "code ramped twice" ramp_0940:8 near_0997:8

echo "trim_procedure: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
