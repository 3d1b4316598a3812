#!/usr/bin/env bash
# Encoder logic bench

set -u
cd "$(dirname "$0")/.."
logs=build/logic
figure_form='^[[:space:]]*[A-Za-z_][A-Za-z0-9_.]*[[:space:]]*=[[:space:]]*[-+0-9.eE]+[[:space:]]*$'

# Pass progress through and keep figure-shaped lines back
show_progress() {
  grep -Ev "$figure_form" "$1" | sed 's/^/  /'
}

# Take one count from a log, or stop
read_count() {
  local name=$1 log=$2 value
  value=$(grep -E "^$name = [0-9]+$" "$log" | tail -1 | awk '{print $3}')
  if [ -z "$value" ]; then
    echo "encoder bench: no $name in $log" >&2
    exit 1
  fi
  echo "$value"
}

# Build both benches
echo "building the Verilator bench and the Icarus reset test"
if ! make -s -f mk/logic.mk encoder-tb encoder-reset-tb; then
  echo "encoder bench: build failed" >&2
  exit 1
fi

# Run the self-checking bench
echo "running the Verilator bench"
if ! "$logs/encoder_tb/encoder_tb" >"$logs/encoder_tb.log" 2>&1; then
  show_progress "$logs/encoder_tb.log"
  echo "encoder bench: Verilator bench stopped" >&2
  exit 1
fi
show_progress "$logs/encoder_tb.log"
failures=$(read_count failures "$logs/encoder_tb.log") || exit 1

# Run the reset test
echo "running the Icarus reset test"
if ! vvp -n "$logs/encoder_reset_tb.vvp" >"$logs/encoder_reset_tb.log" 2>&1; then
  show_progress "$logs/encoder_reset_tb.log"
  echo "encoder bench: reset test stopped" >&2
  exit 1
fi
show_progress "$logs/encoder_reset_tb.log"
unknown=$(read_count unknown_outputs "$logs/encoder_reset_tb.log") || exit 1

echo "failures = $failures"
echo "unknown_outputs = $unknown"
