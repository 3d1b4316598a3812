#!/usr/bin/env bash
# Transfer with the sample's own latch offsets: DECK [CODE]
set -euo pipefail
deck=$1
code=${2:-}
export ROOT=$PWD
errors='^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: ((upper|lower) limit|IC on non-existent node)'

# write a copy of a deck on this run's header and cells, with the trim code where one is given
compose() {
  {
    head -n 1 "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e 1d -e '/^\.end\s*$/d' "$1"
    if [[ -n "$code" ]]; then echo ".param code=$code"; fi
    echo ".end"
  } > "$SIGNOFF_DIR/$2.sp"
}

# run a deck in the run folder and stop at any ngspice error
simulate() {
  local start=$SECONDS notes
  echo "transfer: simulating $1.sp at $SIGNOFF_CORNER${SIGNOFF_SEED:+, sample $SIGNOFF_SEED}"
  if ! (cd "$SIGNOFF_DIR" && ngspice -b "$1.sp" > "$1.log" 2>&1); then
    echo "transfer: ngspice stopped on $1.sp, see $SIGNOFF_DIR/$1.log"
    exit 1
  fi
  if grep -P -m 3 "$errors" "$SIGNOFF_DIR/$1.log"; then
    echo "transfer: ngspice reported errors in $SIGNOFF_DIR/$1.log"
    exit 1
  fi
  if grep -q 'Transient op finished' "$SIGNOFF_DIR/$1.log"; then
    echo "transfer: an operating point of $1.sp converged only as a transient"
  fi
  notes=$(grep -c 'Starting dynamic gmin' "$SIGNOFF_DIR/$1.log" || true)
  echo "transfer: $1.sp took $((SECONDS - start)) s with $notes gmin-stepping notes"
  echo "${1}_gmin_notes = $notes"
}

# sweep the front end, then bisect the latches of the same sample, then decode
compose "$deck" sweep
compose benches/lib/latch_bench.sp latch_bench
simulate sweep

# hand the preamp common modes at mid-scale to the latch deck
awk -v vdd="$SIGNOFF_VDD" 'NR > 1 && NF == 20 {
    distance = $1 < 0 ? -$1 : $1
    if (!found || distance < best) { best = distance; found = 1; for (m = 0; m < 19; m++) common[m] = $(m + 2) }
  }
  END {
    if (!found) exit 1
    for (m = 0; m < 19; m++) printf "let latch_common[%d] = %s\n", m, common[m]
    printf "let latch_supply = %s\n", vdd
  }' "$SIGNOFF_DIR/latch_common.dat" >"$SIGNOFF_DIR/latch_common.sp" || {
  echo "transfer: no preamp common modes in $SIGNOFF_DIR/latch_common.dat"
  exit 1
}
simulate latch_bench
bash benches/post/transfer.sh
