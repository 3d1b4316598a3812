#!/usr/bin/env bash
# Coarse and fine path timing at full slope at each process with its corner's passives, at
# 1.62 and 1.98 V and at -20 and 85 C, and at 1.8 V and 27 C; written into doc/coarse_timing.md
set -euo pipefail
out=build/coarse_timing
rm -rf "$out"
mkdir -p "$out"
commit=$(git rev-parse --short HEAD)
[[ -z "$(git status --porcelain -- xschem spice layout benches scripts tools corners signoff)" ]] \
  || commit="$commit with uncommitted changes"
for corner in tt slow_cold fast_hot; do
  for point in "1.62 -20" "1.62 85" "1.98 -20" "1.98 85" "1.8 27"; do
    echo "$corner $point"
  done
done | xargs -P "$(nproc)" -L 1 bash -c '
  name=$0_$1_$2
  signoff sim corners/coarse_timing.toml coarse_timing --corner $0 --at vdd=$1 --at temp=$2 --out '"$out"'/$name \
    >'"$out"'/$name.log 2>&1 || { echo "coarse timing: the run at $0, $1 V, $2 C failed, see '"$out"'/$name.log"; exit 1; }
  grep -q "coarse_error_max_lsb" '"$out"'/$name.log || { echo "coarse timing: no figure at $0, $1 V, $2 C"; exit 1; }
  echo "coarse timing: $0, $1 V, $2 C done"'
python3 tools/coarse_timing.py table doc/coarse_timing.md "$(date -u +%Y-%m-%d)" "$commit" "$out"/*/
