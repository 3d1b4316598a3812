#!/usr/bin/env bash
# Beat error tests
set -u
measure=build/meas/beat_error/beat_error
records=build/tests/records
passed=0
failed=0

# check one record's peak error and worst sample
expect() {
  local case=$1 low=$2 high=$3 sample=$4 output peak worst
  output=$("$measure" +data="$records/$case.dat" +vdd=1.8 +frequency=96.875e6 +rate=200e6 +phase=0 +skip=2 2>&1)
  peak=$(sed -n 's/^peak_error_lsb = \([0-9.]*\)$/\1/p' <<<"$output")
  worst=$(sed -n 's/^beat_error: worst at sample \([0-9]*\),.*/\1/p' <<<"$output")
  if [[ -n "$peak" ]] && awk -v p="$peak" -v l="$low" -v h="$high" 'BEGIN { exit !(p >= l && p <= h) }' \
     && { [[ "$sample" == any ]] || [[ "$worst" == "$sample" ]]; }; then
    echo "pass: $case peak $peak LSB at sample $worst"
    passed=$((passed + 1))
  else
    echo "FAIL: $case peak '${peak}' at '${worst}', expected $low to $high at $sample"
    failed=$((failed + 1))
  fi
}

# check that a record is refused
refuse() {
  if "$measure" +data="$records/$1.dat" +vdd=1.8 +frequency=96.875e6 +rate=200e6 +phase=0 +skip=2 \
       2>&1 | grep -q '^peak_error_lsb = '; then
    echo "FAIL: $1 gave a figure"
    failed=$((failed + 1))
  else
    echo "pass: $1 refused"
    passed=$((passed + 1))
  fi
}

echo "beat error: writing records"
mkdir -p "$records"
python3 tests/cases/make_records.py "$records"

# an ideal 6-bit quantizer shows about 0.56 LSB after the fit
expect beat_ideal 0.50 0.60 any
expect beat_two_errors 2.0 2.5 90
expect beat_two_errors_swapped 2.0 2.5 20
refuse garbled
refuse missing

echo "beat error: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
