# ngspice runs of the command benches, sourced by their scripts

# lines of an ngspice log that void its results
ngspice_errors='^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|Unable to open input file|^Too (few|many) parameters|^Warning from checkvalid|^Warning: ((upper|lower) limit|IC on non-existent node)|measure.*failed|= *failed *$|Cannot open shared library|failed to load'

# Run DECK in the run folder into LOG, stop on any error, and report the gmin-stepping notes
run_ngspice() {
  local who=$1 deck=$2 log=$3 start=$SECONDS notes
  if ! (cd "$SIGNOFF_DIR" && ROOT=$PWD_ROOT ngspice -b "$deck" >"$log" 2>&1); then
    echo "Error: $who: ngspice stopped on $deck, see $log"
    exit 1
  fi
  if grep -P -m 3 "$ngspice_errors" "$log" >&2; then
    echo "Error: $who: ngspice reported errors in $log"
    exit 1
  fi
  if ! grep -q 'Doing analysis at TEMP' "$log"; then
    echo "Error: $who: $deck ran no analysis"
    exit 1
  fi
  if grep -q 'Transient op finished' "$log"; then
    echo "$who: an operating point of $deck converged only as a transient"
  fi
  notes=$(grep -c 'Starting dynamic gmin' "$log" || true)
  echo "$who: $(basename "$deck") took $((SECONDS - start)) s with $notes gmin-stepping notes"
}

PWD_ROOT=$(pwd)
