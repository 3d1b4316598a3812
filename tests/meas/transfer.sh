#!/usr/bin/env bash
# Transfer measurement tests
set -u
measure=build/meas/transfer/transfer
sweeps=build/tests/sweeps
passed=0
failed=0

# read one figure of one sweep, or FAIL
figure() {
  local output
  output=$("$measure" +data="$sweeps/sweep_$1.dat" 2>&1) || { echo FAIL; return; }
  sed -n "s/^$2 = \([-0-9.]*\)\$/\1/p" <<<"$output" | grep . || echo FAIL
}

# compare a figure with a range
expect() {
  local case=$1 name=$2 low=$3 high=$4 value
  value=$(figure "$case" "$name")
  if [[ "$value" != FAIL ]] && awk -v v="$value" -v l="$low" -v h="$high" 'BEGIN { exit !(v >= l && v <= h) }'; then
    echo "pass: $case $name = $value"
    passed=$((passed + 1))
  else
    echo "FAIL: $case $name = $value, expected $low to $high"
    failed=$((failed + 1))
  fi
}

# a sweep that must be refused
refuse() {
  if [[ $(figure "$1" dnl_lsb) == FAIL ]]; then
    echo "pass: $1 refused"
    passed=$((passed + 1))
  else
    echo "FAIL: $1 gave a figure"
    failed=$((failed + 1))
  fi
}

echo "transfer: writing sweeps"
mkdir -p "$sweeps"
python3 tests/cases/make_sweeps.py "$sweeps"

expect ideal dnl_lsb 0 0.05
expect ideal inl_lsb 0 0.05
expect ideal missing_codes 0 0
expect ideal full_scale_v 0.998 1.002
expect wide full_scale_v 1.018 1.022
expect two_offsets dnl_lsb 0.43 0.49
expect two_offsets_swapped dnl_lsb 0.43 0.49
expect wide_code dnl_lsb 0.95 1.05
expect wide_code missing_codes 0 0
expect missing missing_codes 4 4
expect missing no_missing_code 0 0
expect late_coarse code_reversals 1 100
expect ideal code_reversals 0 0
refuse short
refuse garbled
refuse absent

echo "transfer: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
