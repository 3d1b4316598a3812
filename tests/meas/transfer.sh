#!/usr/bin/env bash
# Transfer measurement tests
set -u
measure=build/meas/transfer/transfer
sweeps=build/tests/sweeps
passed=0
failed=0

# read one figure of one sweep, with an offsets file where a third argument names one, or FAIL
figure() {
  local output arguments=(+data="$sweeps/sweep_$1.dat")
  [[ -n "${3:-}" ]] && arguments+=(+offsets="$sweeps/offsets_$3.dat")
  output=$("$measure" "${arguments[@]}" 2>&1) || { echo FAIL; return; }
  sed -n "s/^$2 = \([-0-9.e+]*\)\$/\1/p" <<<"$output" | grep . || echo FAIL
}

# compare a figure with a range
expect() {
  local case=$1 name=$2 low=$3 high=$4 offsets=${5:-} value
  value=$(figure "$case" "$name" "$offsets")
  if [[ "$value" != FAIL ]] && awk -v v="$value" -v l="$low" -v h="$high" 'BEGIN { exit !(v >= l && v <= h) }'; then
    echo "pass: $case${offsets:+ with offsets $offsets} $name = $value"
    passed=$((passed + 1))
  else
    echo "FAIL: $case${offsets:+ with offsets $offsets} $name = $value, expected $low to $high"
    failed=$((failed + 1))
  fi
}

# a sweep or offsets file that must be refused
refuse() {
  local offsets=${2:-}
  if [[ $(figure "$1" dnl_lsb "$offsets") == FAIL ]]; then
    echo "pass: $1${offsets:+ with offsets $offsets} refused"
    passed=$((passed + 1))
  else
    echo "FAIL: $1${offsets:+ with offsets $offsets} gave a figure"
    failed=$((failed + 1))
  fi
}

echo "transfer: writing sweeps"
mkdir -p "$sweeps"
python3 tests/cases/make_sweeps.py "$sweeps"
python3 tests/cases/make_latch_offsets.py "$sweeps"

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
expect narrow_code missing_codes 0 0
expect narrow_code dnl_lsb 0.68 0.72
# the bubble corrector turns two adjacent crossings 0.2 LSB out of order into a 0.2 LSB code
expect reversed_code missing_codes 0 0
expect reversed_code dnl_lsb 0.78 0.82
expect late_coarse code_reversals 1 100
expect ideal code_reversals 0 0
refuse short
refuse garbled
refuse absent

# latch offsets: zero changes nothing, one on latch 0 moves the mid-scale edge up by 0.3 LSB
expect ideal dnl_lsb 0 0.05 zero
expect ideal mid_edge_v -0.0001 0.0001 zero
expect ideal mid_edge_v 0.00464 0.00474 mid
expect ideal dnl_lsb 0.28 0.32 mid
expect ideal dnl_lsb_without_latch 0 0.05 mid
expect ideal latch_offset_max_mv 5.88 5.89 mid
expect ideal latch_offset_sigma_mv 1.345 1.356 mid
expect ideal latch_edge_shift_max_lsb 0.28 0.32 mid

# unequal offsets on latches 0 and 1, then swapped: latch 1 sets edge 1 and so full scale
expect ideal mid_edge_v 0.00464 0.00474 order_a
expect ideal full_scale_v 1.0028 1.0036 order_a
expect ideal mid_edge_v -0.00318 -0.00307 order_b
expect ideal full_scale_v 0.9948 0.9956 order_b

# offsets files that must be refused
refuse ideal none
refuse ideal short
refuse ideal long
refuse ideal word
refuse ideal index
refuse ideal huge

echo "transfer: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
