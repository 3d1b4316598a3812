#!/usr/bin/env bash
# SNDR tests
set -u
cd "$(dirname "$0")/../.."
measure=build/meas/sndr/sndr
records=build/tests/sndr
coherent=98.388671875e6
passed=0
failed=0

# run the measurement on one record
run_sndr() {
  local case=$1 frequency=$2 points=$3
  shift 3
  "$measure" +data="$records/$case.dat" +vdd=1.8 +frequency="$frequency" +rate=200e6 +skip=2 \
    +points="$points" "$@" 2>&1
}

# pull one figure out of an output
figure() {
  sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" <<<"$1"
}

# evaluate a formula in awk
calculate() {
  awk "BEGIN { printf \"%.4f\", $1 }"
}

# check a figure against its expected value and tolerance
check() {
  local label=$1 value=$2 expected=$3 tolerance=$4
  if [[ -n "$value" ]] && awk -v v="$value" -v e="$expected" -v t="$tolerance" \
       'BEGIN { d = v - e; if (d < 0) d = -d; exit !(d <= t) }'; then
    echo "pass: $label $value, expected $expected +- $tolerance"
    passed=$((passed + 1))
  else
    echo "FAIL: $label '$value', expected $expected +- $tolerance"
    failed=$((failed + 1))
  fi
}

# run a known-answer case, which must finish cleanly
measure_case() {
  local output
  if ! output=$(run_sndr "$@"); then
    echo "FAIL: $1 was refused" >&2
    echo "$output" | grep '^sndr: ' >&2
  fi
  echo "$output"
}

# check that a case is refused, for the reason given
refuse() {
  local case=$1 frequency=$2 points=$3 reason=$4 output status
  output=$(run_sndr "$case" "$frequency" "$points")
  status=$?
  if [[ $status -ne 0 ]] && ! grep -q '^sndr_db = ' <<<"$output" \
     && grep -q "$reason" <<<"$output"; then
    echo "pass: $case at $frequency Hz, $points points refused: $(grep -m1 "$reason" <<<"$output")"
    passed=$((passed + 1))
  else
    echo "FAIL: $case at $frequency Hz, $points points gave status $status, expected '$reason'"
    failed=$((failed + 1))
  fi
}

echo "sndr: building the measurements"
make -s measures >/dev/null || { echo "FAIL: make measures"; exit 1; }

echo "sndr: writing records"
mkdir -p "$records"
python3 tests/cases/make_sndr_records.py "$records" || { echo "FAIL: records"; exit 1; }

# ideal quantizer just under full scale
echo "sndr: ideal quantizer at 31.5 LSB"
full=$(measure_case full "$coherent" 4096)
full_sndr=$(figure "$full" sndr_db)
full_dbfs=$(figure "$full" signal_dbfs)
textbook=$(calculate "6.02 * 6 + 1.76 + 20 * log(31.5 / 32) / log(10)")
check "full sndr_db" "$full_sndr" "$textbook" 0.3
check "full signal_dbfs" "$full_dbfs" "$(calculate "20 * log(31.5 / 32) / log(10)")" 0.1
check "full enob_bits" "$(figure "$full" enob_bits)" "$(calculate "($textbook - 1.76) / 6.02")" 0.05

# half the amplitude, 6.02 dB lower
echo "sndr: ideal quantizer at 15.75 LSB"
half=$(measure_case half "$coherent" 4096)
check "half sndr_db" "$(figure "$half" sndr_db)" "$(calculate "${full_sndr:-0} - 6.02")" 0.3
check "half signal_dbfs" "$(figure "$half" signal_dbfs)" \
  "$(calculate "20 * log(15.75 / 32) / log(10)")" 0.1

# third harmonic of 3 LSB on 28.6 LSB
echo "sndr: quantized sine with a third harmonic"
third=$(measure_case third "$coherent" 4096)
check "third sndr_db" "$(figure "$third" sndr_db)" \
  "$(calculate "10 * log((28.6 ^ 2 / 2) / (3 ^ 2 / 2 + 1 / 12)) / log(10)")" 0.5
check "third worst_spur_dbc" "$(figure "$third" worst_spur_dbc)" \
  "$(calculate "20 * log(3 / 28.6) / log(10)")" 0.5
check "third worst_spur_bin" "$(figure "$third" worst_spur_bin)" 1949 0

# inverted codes keep the SNDR
echo "sndr: inverted record"
inverted=$(measure_case inverted "$coherent" 4096)
check "inverted sndr_db" "$(figure "$inverted" sndr_db)" "${full_sndr:-none}" 0.001
check "inverted signal_dbfs" "$(figure "$inverted" signal_dbfs)" \
  "$(calculate "20 * log(31.5 / 32) / log(10)")" 0.1

# spectrum file for the datasheet plot
echo "sndr: spectrum file"
spectrum=$records/full_spectrum.txt
rm -f "$spectrum"
run_sndr full "$coherent" 4096 +spectrum="$spectrum" >/dev/null
check "spectrum rows" "$( [[ -f $spectrum ]] && wc -l <"$spectrum")" 2050 0
check "spectrum bin 2015 dBFS" \
  "$( [[ -f $spectrum ]] && awk '$1 == 2015 { print $3 }' "$spectrum")" \
  "${full_dbfs:-none}" 0.001

echo "sndr: refusals"
refuse short "$coherent" 4096 'holds 4095 samples'
refuse long "$coherent" 4096 'holds 4097 samples'
refuse full "$coherent" 4000 'no power of two'
refuse eight_fields "$coherent" 4096 'has 8 fields'
refuse ten_fields "$coherent" 4096 'has 10 fields'
refuse word "$coherent" 4096 "'high', not a number"
refuse last_word "$coherent" 4096 "'e', not a number"
refuse no_level "$coherent" 4096 'no logic level'
refuse empty "$coherent" 4096 'is empty'
refuse missing "$coherent" 4096 'cannot open'
refuse full 98.4e6 4096 'not coherent'
refuse full 98.4375e6 4096 'bin 2016 shares a factor'
refuse full 100.048828125e6 4096 'bin 2049 lies outside'

echo "sndr: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
