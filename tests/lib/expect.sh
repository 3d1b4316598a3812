# Figures checked against ranges
# Sourced by the tests, whose own passed and failed counts it updates.

# one figure of an output
figure() {
  sed -n "s/^$1 = \([-0-9.e+]*\)\$/\1/p" <<<"$2" | grep . || echo FAIL
}

# compare figures with ranges: NAME LOW HIGH, repeated, for one run
expect() {
  local label=$1 output=$2 value ok=1 report=""
  shift 2
  while [[ $# -ge 3 ]]; do
    value=$(figure "$1" "$output")
    report+=" $1 = $value"
    if [[ "$output" == *FAIL* || "$value" == FAIL ]] \
       || ! awk -v v="$value" -v l="$2" -v h="$3" 'BEGIN { exit !(v >= l && v <= h) }'; then
      ok=0
      report+=" (expected $2 to $3)"
    fi
    shift 3
  done
  if [[ $ok -eq 1 ]]; then
    echo "pass: $label:$report"
    passed=$((passed + 1))
  else
    echo "FAIL: $label:$report"
    failed=$((failed + 1))
  fi
}
