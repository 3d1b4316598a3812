#!/usr/bin/env bash
# Trim procedure, then a bench deck at the run's own corner with the picked code
set -euo pipefail
deck=${1:?usage: trimmed_bench.sh DECK [POST COMMAND ...]}
shift
root=$(pwd)
folder=${SIGNOFF_DIR:?needs SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}
[[ -f "$deck" ]] || { echo "Error: trimmed bench: no deck $deck"; exit 1; }
source "$root/benches/lib/ngspice_run.sh"

# pick the code on the model at 27 C and 1.8 V
bash "$root/scripts/model_trim.sh"
code=$(cat "$folder/trim_code")
scale=$(cat "$folder/trim_full_scale")
untrimmed=$(cat "$folder/trim_untrimmed_scale")

# Write a file with every .include of the project inlined, because ngspice reads
# $ROOT nowhere but signoff's own decks, and the d_cosim path sits two levels down.
inline() {
  local line path
  while IFS= read -r line || [[ -n "$line" ]]; do
    if [[ "$line" =~ ^[[:space:]]*\.include[[:space:]]+\$ROOT/([^[:space:]]+) ]]; then
      path=$root/${BASH_REMATCH[1]}
      [[ -f "$path" ]] || { echo "Error: trimmed bench: no file $path" >&2; return 1; }
      inline <"$path"
    else
      printf '%s\n' "${line//\$ROOT/$root}"
    fi
  done
}

# The deck keeps its title and follows the run's header and cells. The picked
# code goes after the deck's own parameters, because the last .param wins.
run=$folder/trimmed_run.sp
{
  head -n 1 "$deck"
  echo ".include \"$header\""
  echo ".include \"$netlist\""
  tail -n +2 "$deck" | inline | awk -v code="$code" -v scale="$scale" -v plain="$untrimmed" '
    function picked() {
      printf ".param code=%s trim_scale=%s untrimmed_scale=%s\n", code, scale, plain
      printf ".param"
      for (n = 0; n < 10; n++) printf " trimmed_spare%d=0", n
      printf "\n"
      done = 1
    }
    !done && (tolower($1) == ".control" || tolower($1) == ".end") { picked() }
    { print }
    END { if (!done) exit 1 }'
} >"$run" || { echo "Error: trimmed bench: $deck has no .control or .end line"; exit 1; }

echo "trimmed bench: $deck at code $code, $SIGNOFF_VDD V and $SIGNOFF_TEMP C"
run_ngspice "trimmed bench" "$run" "${run%.sp}.log"

# every figure that the deck printed, then the post script's
grep -E '^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+' "${run%.sp}.log" || true
if [[ $# -gt 0 ]]; then
  "$@"
fi
