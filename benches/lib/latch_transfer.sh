#!/usr/bin/env bash
# Transfer with the sample's own latch offsets: DECK [CODE]
set -euo pipefail
deck=$1
code=${2:-}
export ROOT=$PWD
source benches/lib/ngspice_run.sh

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
  echo "transfer: simulating $1.sp at $SIGNOFF_CORNER${SIGNOFF_SEED:+, sample $SIGNOFF_SEED}"
  run_ngspice transfer "$1.sp" "$SIGNOFF_DIR/$1.log"
  echo "${1}_gmin_notes = $(grep -c 'Starting dynamic gmin' "$SIGNOFF_DIR/$1.log" || true)"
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
