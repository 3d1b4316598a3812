#!/usr/bin/env bash
# Crossing sigma of the fine core over 40 mismatch samples at slow_cold
set -euo pipefail
cd "$(dirname "$0")/.."

echo "folder mismatch: fine_core_dc at slow_cold, 40 samples"
mkdir -p build/folder_mismatch
# A missed row makes signoff sim exit non-zero, so the table script checks the runs itself
signoff sim signoff/safefold.toml fine_core_dc --corner slow_cold --samples 40 >build/folder_mismatch/sim.log 2>&1 || true
grep -q "slow_cold mismatch:" build/folder_mismatch/sim.log \
  || { tail -5 build/folder_mismatch/sim.log; echo "folder mismatch: the runs failed"; exit 1; }
python3 tools/crossing_sigma.py build/signoff/safefold.sim.fine_core_dc/spec/fine_core_dc doc/folder_mismatch.md \
  "$(git rev-parse --short HEAD)"
