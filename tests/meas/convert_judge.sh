#!/usr/bin/env bash
# Convert judge tests
set -u
judge=build/meas/convert_judge/convert_judge
records=build/tests/records
passed=0
failed=0

# run the judge on one record, print its figure or FAIL
judge_figure() {
  local output
  output=$("$judge" +data="$records/$1.dat" +vdd=1.8 +frequency=20.3125e6 +rate=200e6 +phase=0 +skip=2 2>&1) \
    || { echo "FAIL"; return; }
  grep -q '^convert_judge: ' <<<"$output" || { echo "FAIL"; return; }
  sed -n 's/^gross_errors = \([0-9]*\)$/\1/p' <<<"$output"
}

# check one case against its expected result
expect() {
  local case=$1 rule=$2 value
  value=$(judge_figure "$case")
  if [[ -z "$value" ]]; then value=FAIL; fi
  if eval "[[ $rule ]]"; then
    echo "pass: $case gives $value"
    passed=$((passed + 1))
  else
    echo "FAIL: $case gives $value, expected $rule"
    failed=$((failed + 1))
  fi
}

echo "convert judge: writing records"
mkdir -p "$records"
python3 tests/cases/make_records.py "$records"

expect ideal '$value == 0'
expect gain_plus2 '$value == 0'
expect gain_minus2 '$value == 0'
expect inl '$value == 0'
expect delay '$value == 0'
expect planted '$value == 1'
expect stuck_ovf '$value != FAIL && $value -ge 100'
expect in_range '$value == FAIL'
expect garbled '$value == FAIL'
expect missing '$value == FAIL'

# delay sign and gain scale from the log
log=$("$judge" +data="$records/delay.dat" +vdd=1.8 +frequency=20.3125e6 +rate=200e6 +phase=0 +skip=2 2>&1)
if grep -Eq 'gain 35\.[2-4][0-9]* LSB, offset 3[12]\.9|gain 35\.[2-4][0-9]* LSB, offset 32\.0' <<<"$log" \
   && grep -Eq 'delay (39[0-9]|40[0-9]|410)\.[0-9] ps' <<<"$log"; then
  echo "pass: delay record fits 400 ps and a gain of 35.2 LSB"
  passed=$((passed + 1))
else
  echo "FAIL: delay record fit: $(grep 'in the fit' <<<"$log")"
  failed=$((failed + 1))
fi

echo "convert judge: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
