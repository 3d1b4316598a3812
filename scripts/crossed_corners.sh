#!/usr/bin/env bash
# Block benches at the crossed corners
set -uo pipefail
cd "$(dirname "$0")/.."

config=corners/crossed.toml
corners="ss_cold_res_low ff_hot_low_supply sf fs tt_res_high tt_res_low"
benches="fine_core_dc folder_pole comparator_tb comparator_coarse_tb headroom trim_supply"
out=build/crossed
mkdir -p "$out"
: > "$out/values.csv"

# Run each bench once at each corner and keep its table
for bench in $benches; do
  for corner in $corners; do
    echo "crossed corners: $bench at $corner"
    log="$out/$bench.$corner.log"
    # signoff sim exits non-zero when a row is missed, so its summary line tells whether it ran
    signoff sim "$config" "$bench" --corner "$corner" >"$log" 2>&1 || true
    table="build/signoff/crossed.sim.$bench/spec/table.md"
    if grep -q "^Not a sign-off" "$log" && [ -f "$table" ]; then
      tail -n +3 "$table" | sed "s/^/$bench|$corner|/" >>"$out/values.csv"
    else
      echo "$bench|$corner|failed, see $log" >>"$out/values.csv"
    fi
  done
done

# Run the 40-sample yield at ss, -20 C, res low
echo "crossed corners: untrimmed at ss_cold_res_low, 40 samples"
log="$out/untrimmed.ss_cold_res_low.log"
table=build/signoff/crossed.sim.untrimmed/spec/table.md
signoff sim "$config" untrimmed --corner ss_cold_res_low >"$log" 2>&1 || true
if grep -q "^Not a sign-off" "$log" && [ -f "$table" ]; then
  tail -n +3 "$table" | sed "s/^/untrimmed|ss_cold_res_low|/" >>"$out/values.csv"
else
  echo "untrimmed|ss_cold_res_low|failed, see $log" >>"$out/values.csv"
fi

python3 tools/crossed_table.py "$out/values.csv" doc/crossed_corners.md "$(git rev-parse --short HEAD)"
echo "crossed corners: table in doc/crossed_corners.md"
