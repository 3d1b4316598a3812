#!/usr/bin/env bash
# Transfer figures from the latch-input sweep and the latch offsets
set -euo pipefail
echo "transfer: decoding $SIGNOFF_DIR/transfer.dat with $SIGNOFF_DIR/latch_offsets.dat"
build/meas/transfer/transfer +data="$SIGNOFF_DIR/transfer.dat" +offsets="$SIGNOFF_DIR/latch_offsets.dat" \
  +codes="$SIGNOFF_DIR/transfer_codes.dat" \
  | grep -v '^- '
