#!/usr/bin/env bash
# Beat-test peak error after the fit
set -euo pipefail

# first judged sample at 1.35 ns plus two periods, sine of phase 0 at t = 0
frequency=96.875e6
phase=$(awk -v f=$frequency 'BEGIN { printf "%.6f", 2 * 3.14159265358979 * f * 11.35e-9 }')
echo "beat: measuring $SIGNOFF_DIR/beat.dat at $SIGNOFF_VDD V"
build/meas/beat_error/beat_error +data="$SIGNOFF_DIR/beat.dat" +vdd="$SIGNOFF_VDD" \
  +frequency=$frequency +rate=200e6 +phase="$phase" +skip=4 | grep -v '^- '
