#!/usr/bin/env bash
# Transfer figures from the latch-input sweep
set -euo pipefail
echo "transfer: decoding $SIGNOFF_DIR/transfer.dat"
build/meas/transfer/transfer +data="$SIGNOFF_DIR/transfer.dat" | grep -v '^- '
