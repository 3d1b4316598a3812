#!/usr/bin/env bash
# Trim tester on an ideal model
set -u
cd "$(dirname "$0")/../.."
tester=build/model/trim_tester/trim_tester
cases=build/tests/model
passed=0
failed=0

source "$(dirname "$0")/../lib/expect.sh"

# a folder the tester must refuse
refuse() {
  if "$tester" +static +blocks="$2" >"$cases/refused.log" 2>&1; then
    echo "FAIL: $1 accepted"
    failed=$((failed + 1))
  else
    echo "pass: $1 refused: $(grep -m 1 '^blocks\|^model' "$cases/refused.log")"
    passed=$((passed + 1))
  fi
}

echo "trim tester: building and writing ideal block runs"
make -s model >/dev/null || { echo "FAIL: model build"; exit 1; }
rm -rf "$cases"
mkdir -p "$cases"
ideal=$(python3 tests/cases/make_model_blocks.py "$cases/ideal" 1.0)
python3 tests/cases/make_model_blocks.py "$cases/narrow" 0.94 >/dev/null
python3 tests/cases/make_model_blocks.py "$cases/wide" 1.06 >/dev/null
at8=$(figure full_scale_code8_v "$ideal")
at12=$(figure full_scale_code12_v "$ideal")
echo "trim tester: the ideal folds give $at8 V at code 8 and $at12 V at code 12"

# an ideal converter keeps code 8, to a third of an LSB's step in full scale; a full scale
# 6% off moves the code two steps either way
expect "ideal at code 8" "$("$tester" +static +blocks="$cases/ideal" 2>&1)" trim_code 8 8 \
  full_scale_v "$(awk -v f="$at8" 'BEGIN { print f * 0.9995 }')" "$(awk -v f="$at8" 'BEGIN { print f * 1.0005 }')"
expect "6% narrow" "$("$tester" +static +blocks="$cases/narrow" 2>&1)" trim_code 10 10
expect "6% wide" "$("$tester" +static +blocks="$cases/wide" 2>&1)" trim_code 6 6
expect "code 12 alone" "$("$tester" +static +blocks="$cases/ideal" +code=12 2>&1)" full_scale_code12_v \
  "$(awk -v f="$at12" 'BEGIN { print f * 0.9995 }')" "$(awk -v f="$at12" 'BEGIN { print f * 1.0005 }')"

# garbled or missing block runs
cp -r "$cases/ideal" "$cases/short_ladder"
sed -i '5s/ [^ ]*$//' "$cases/short_ladder/ladder.dat"
refuse "a ladder row with 24 taps" "$cases/short_ladder"
cp -r "$cases/ideal" "$cases/no_core"
rm "$cases/no_core/core.dat"
refuse "a missing fine core run" "$cases/no_core"
cp -r "$cases/ideal" "$cases/gain"
printf 'name value\ninput_gain 2.0\n' >"$cases/gain/input.dat"
refuse "an input gain of 2" "$cases/gain"
cp -r "$cases/ideal" "$cases/dynamic"
if "$tester" +blocks="$cases/dynamic" >"$cases/refused.log" 2>&1; then
  echo "FAIL: a dynamic model without its bandwidth runs accepted"
  failed=$((failed + 1))
else
  echo "pass: a dynamic model without its bandwidth runs refused"
  passed=$((passed + 1))
fi

echo "trim tester: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
