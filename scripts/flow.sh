#!/usr/bin/env bash
# Encoder through the stock OpenROAD flow

set -u -o pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
config=$root/flow/encoder/config.mk
sdc=$root/flow/encoder/constraint.sdc
sources=(rtl/encoder.sv flow/encoder/config.mk flow/encoder/constraint.sdc flow/encoder/post_cts.tcl)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=2

# Stop with a message
fail() {
  echo "flow: $*" >&2
  exit 1
}

# Read the options
# With --report, the results of the last run are judged again and the flow is not run.
report_only=0
for argument in "$@"; do
  case $argument in
    --report) report_only=1 ;;
    *) fail "unknown option $argument (use --report to judge the last run)" ;;
  esac
done

# Keep tool settings out of the caller's HOME
mkdir -p "$work/home" || fail "can't make $work"
export HOME=$work/home
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
orfs=(make -C "$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=$cores)
results=$work/results/sky130hd/encoder/base
reports=$work/reports/sky130hd/encoder/base
route_metrics=$work/logs/sky130hd/encoder/base/5_2_route.json
products=("$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" "$route_metrics"
          "$reports/5_route_drc.rpt" "$reports/drt_antennas.log")

# Run the stock flow from scratch
if [ $report_only -eq 0 ]; then
  rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/sta_*
  echo "running the stock flow on $cores cores, log in build/flow/flow.log"
  start=$SECONDS
  if ! "${orfs[@]}" >"$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    fail "the stock flow stopped"
  fi
  echo "stock flow done in $((SECONDS - start)) s"
else
  echo "judging the last flow run in build/flow"
fi

# Find the results
for file in "${products[@]}"; do
  [ -f "$file" ] || fail "no ${file#$root/}, run the flow first (make -f mk/flow.mk flow)"
done
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" "$route_metrics"; do
  [ -s "$file" ] || fail "${file#$root/} is empty"
done
for file in "${products[@]}"; do
  for source in "${sources[@]}"; do
    [ "$source" -nt "$file" ] && fail "${file#$root/} is older than $source, run the flow again"
  done
done
echo "found the final database, netlist, parasitics and route reports, all newer than the RTL and the flow settings"

# Keep the routed netlist for the power deck
# A judged netlist must be the one that is simulated, so a report-only run checks the copy instead of making it.
if [ $report_only -eq 0 ]; then
  mkdir -p build/logic
  cp "$results/6_final.v" build/logic/encoder_routed.v || fail "can't copy the routed netlist"
elif ! cmp -s "$results/6_final.v" build/logic/encoder_routed.v; then
  fail "build/logic/encoder_routed.v is not the routed netlist of the last run"
fi

# Count routing and antenna violations
# A clean route leaves both reports empty, so the counts are checked against the route's own metrics.
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
read -r drc_metric antenna_nets antenna_pins < <(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
names = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
         "detailedroute__antenna__violating__pins"]
print(" ".join(str(int(metrics[name])) for name in names))
' "$route_metrics") || fail "can't read the route metrics"
[ -n "${antenna_pins:-}" ] || fail "can't read the route metrics"
[ "$drc" -eq "$drc_metric" ] || fail "the route report lists $drc violations and its metrics $drc_metric"
if [ "$antenna_nets" -gt 0 ] && [ ! -s "$reports/drt_antennas.log" ]; then
  fail "antenna violations without a report"
fi
echo "detailed route: $drc DRC violations; antennas: $antenna_nets nets, $antenna_pins pins"

# Time one corner at a time
slow_lib=$("${orfs[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: *//p')
fast_lib=$("${orfs[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: *//p')
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "can't find the corner Liberty files"
setup=""
hold=""
for corner in slow fast; do
  lib=${corner}_lib
  lib=${!lib}
  script=$work/sta_$corner.tcl
  cat >"$script" <<TCL
read_liberty $lib
read_verilog $results/6_final.v
link_design encoder
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $sdc
# Read the SPEF again, because OpenSTA times a load set after it wrongly until then
read_spef $results/6_final.spef
puts "checks begin"
check_setup -verbose
puts "checks end"
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
TCL
  sta -no_splash -exit "$script" >"$work/sta_$corner.log" 2>&1 || fail "sta stopped at the $corner corner, see build/flow/sta_$corner.log"
  corner_setup=$(awk '$1 == "setup" {print $2}' "$work/sta_$corner.log")
  corner_hold=$(awk '$1 == "hold" {print $2}' "$work/sta_$corner.log")
  [[ $corner_setup =~ ^-?[0-9]{1,2}\.[0-9]+$ && $corner_hold =~ ^-?[0-9]{1,2}\.[0-9]+$ ]] \
    || fail "no slack from sta at the $corner corner"
  if sed -n '/^checks begin$/,/^checks end$/p' "$work/sta_$corner.log" | grep -Ev '^checks (begin|end)$' | grep -q .; then
    fail "check_setup is not clean at the $corner corner, see build/flow/sta_$corner.log"
  fi
  echo "$corner corner ($(basename "$lib" .lib)): setup slack $corner_setup ns, hold slack $corner_hold ns"
  if [ -z "$setup" ] || awk "BEGIN {exit !($corner_setup < $setup)}"; then setup=$corner_setup; setup_corner=$corner; fi
  if [ -z "$hold" ] || awk "BEGIN {exit !($corner_hold < $hold)}"; then hold=$corner_hold; hold_corner=$corner; fi
done
echo "worst setup at the $setup_corner corner, worst hold at the $hold_corner corner"

echo "violations = $((drc + antenna_nets))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
