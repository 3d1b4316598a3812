#!/usr/bin/env bash
# Project tests
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

# run one test script and count it
run() {
  echo "== $1"
  if bash "$1"; then
    passed=$((passed + 1))
  else
    echo "FAILED: $1"
    failed=$((failed + 1))
  fi
}

run tests/meas/convert_judge.sh
run tests/meas/beat_error.sh
run tests/meas/transfer.sh
run tests/meas/trim_procedure.sh
run tests/meas/sndr.sh
run tests/tools/plot_datasheet.sh
run tests/flow/routed_spice.sh
run tests/model/trim_tester.sh
run scripts/encoder_bench.sh

mkdir -p build/tests
echo "tests: $passed passed, $failed failed" | tee build/tests/summary.txt
[[ $failed -eq 0 ]]
