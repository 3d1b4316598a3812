#!/usr/bin/env bash
# Routed netlist to kit cells
set -u
cd "$(dirname "$0")/../.."
results=build/flow/results/sky130hd/encoder/base
odb=$results/6_final.odb
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
work=build/tests/flow
passed=0
failed=0

# Count one outcome
check() {
  if eval "$2"; then
    echo "pass: $1"
    passed=$((passed + 1))
  else
    echo "FAIL: $1"
    failed=$((failed + 1))
  fi
}

[ -f "$odb" ] || { echo "FAIL: no $odb, run make flow first"; exit 1; }
mkdir -p "$work"

# Write the routed netlist again with every physical cell and supply pin
echo "routed spice: writing the full netlist from $odb"
cp "$results/6_final.v" "$work/bare.v"
cat >"$work/write.tcl" <<TCL
read_db $odb
write_verilog -include_pwr_gnd $work/full.v
TCL
openroad -no_init -no_splash -exit "$work/write.tcl" >"$work/write.log" 2>&1 || { tail "$work/write.log"; exit 1; }

convert() {
  python3 scripts/gates_to_spice.py "$1" "$cells" "$2" encoder_routed >"$2.log" 2>&1
}

# Convert both
check "bare netlist converts" 'convert $work/bare.v $work/bare.spice'
check "full netlist converts" 'convert $work/full.v $work/full.spice'
check "port lines agree" 'diff <(sed -n 2p $work/bare.spice) <(sed -n 2p $work/full.spice) >/dev/null'
check "tap and fill cells kept on the rails" \
  'grep -Eq "^x\S+ vss (vss )?vdd (vdd )?sky130_fd_sc_hd__tapvpwrvgnd_1$" $work/full.spice && grep -Eq "sky130_fd_sc_hd__fill_[0-9]+$" $work/full.spice'
check "logic cells agree" \
  'diff <(grep -Ev "__(tap|fill|decap)" $work/bare.spice | sed 1d) <(grep -Ev "__(tap|fill|decap)" $work/full.spice | sed 1d) >/dev/null'
check "no supply net left as a node" '! grep -Eqw "VDD|VSS|VPWR|VGND" $work/full.spice'

# Refuse what the kit lacks
sed -E '0,/^ sky130_fd_sc_hd__\w+ /s// sky130_fd_sc_hd__nokit_1 /' "$work/bare.v" >"$work/unknown.v"
check "unknown cell refused" '! convert $work/unknown.v $work/unknown.spice'
sed 's/^endmodule/ assign code[0] = 1'"'"'b0;\nendmodule/' "$work/bare.v" >"$work/assign.v"
check "assign refused" '! convert $work/assign.v $work/assign.spice'

echo "routed spice: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
