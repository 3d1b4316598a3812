#!/usr/bin/env bash
# Datasheet plot tests
set -u
cd "$(dirname "$0")/../.."
cases=build/tests/plot_datasheet
passed=0
failed=0

# record one result
judge() {
  if [[ $1 -eq 0 ]]; then
    echo "pass: $2"
    passed=$((passed + 1))
  else
    echo "FAIL: $2"
    failed=$((failed + 1))
  fi
}

# check that a broken run is refused, for the reason given
refuse() {
  local label=$1 spec=$2 reason=$3 output status
  output=$(python3 tools/plot_datasheet.py "$spec" "$cases/refused" 2>&1)
  status=$?
  [[ $status -ne 0 ]] && grep -q "$reason" <<<"$output"
  judge $? "$label refused: $(grep -m1 "$reason" <<<"$output")"
}

echo "plot_datasheet: writing a made-up run"
rm -rf "$cases"
python3 tests/cases/make_plot_cases.py "$cases/spec" || { echo "FAIL: cases"; exit 1; }

echo "plot_datasheet: plotting it"
python3 tools/plot_datasheet.py "$cases/spec" "$cases/plots"
judge $? "script finished"
for name in transfer_dnl_inl beat_error sndr_spectrum full_scale_trim; do
  png=$cases/plots/$name.png
  [[ -s $png ]] && (($(stat -c %s "$png") < 80000))
  judge $? "$name.png written, under 80 kB"
done

echo "plot_datasheet: refusals"
cp -r "$cases/spec" "$cases/no_model"
rm "$cases/no_model/beat/fast_hot/model_beat.dat"
refuse "missing model record" "$cases/no_model" "missing .*fast_hot/model_beat.dat"

cp -r "$cases/spec" "$cases/no_corner"
rm -r "$cases/no_corner/sndr/slow_cold"
refuse "missing corner" "$cases/no_corner" "missing .*sndr/slow_cold"

cp -r "$cases/spec" "$cases/wrong_peak"
sed -i 's/^peak_error_lsb = .*/peak_error_lsb = 0.5000/' "$cases/wrong_peak/beat/tt/command.log"
refuse "peak unlike the log" "$cases/wrong_peak" "the log says 0.5000"

cp -r "$cases/spec" "$cases/no_fit"
awk '/^beat_error: / && ++fits == 2 { next } 1' "$cases/spec/beat/slow_cold/command.log" \
  >"$cases/no_fit/beat/slow_cold/command.log"
refuse "model fit not printed" "$cases/no_fit" "slow_cold/command.log prints 1 beat_error fits, needs 2"

echo "plot_datasheet: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
