#!/usr/bin/env bash
# Sine record measurement: MEASURE FREQUENCY RECORD
set -euo pipefail
measure=$1
frequency=$2
record=$3

# first judged sample at 1.35 ns plus two periods, sine of phase 0 at t = 0
phase=$(awk -v f="$frequency" 'BEGIN { printf "%.6f", 2 * 3.14159265358979 * f * 11.35e-9 }')
echo "$measure: $SIGNOFF_DIR/$record at $SIGNOFF_VDD V, $frequency Hz"
"build/meas/$measure/$measure" +data="$SIGNOFF_DIR/$record" +vdd="$SIGNOFF_VDD" \
  +frequency="$frequency" +rate=200e6 +phase="$phase" +skip=4 | grep -v '^- '
