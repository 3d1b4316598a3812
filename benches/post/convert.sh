#!/usr/bin/env bash
# Judge the converted record
set -euo pipefail

# first judged sample at 1.35 ns plus two periods, sine of phase 0 at t = 0
frequency=20.3125e6
phase=$(awk -v f=$frequency 'BEGIN { printf "%.6f", 2 * 3.14159265358979 * f * 11.35e-9 }')
echo "convert: judging $SIGNOFF_DIR/convert.dat at $SIGNOFF_VDD V"
build/meas/convert_judge/convert_judge +data="$SIGNOFF_DIR/convert.dat" +vdd="$SIGNOFF_VDD" \
  +frequency=$frequency +rate=200e6 +phase="$phase" +skip=4 | grep -v '^- '
