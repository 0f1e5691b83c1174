#!/usr/bin/env bash
# pll_ctrl from RTL to GDS, and its sign-off figures
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# Yosys' abc can hang with a long TMPDIR
export TMPDIR=/tmp
LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
TECH=$PDK_ROOT/sky130A/libs.tech
RES=$WORK/results/sky130hd/pll_ctrl/base
REP=$WORK/reports/sky130hd/pll_ctrl/base
MAKE_FLOW=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2)
t0=$SECONDS
missing=0

fail() { echo "flow: $*" >&2; exit 1; }
note() { echo "# $* ($((SECONDS - t0)) s)"; }
figure() { echo "$1 = $2"; }
unread() { echo "flow: $1 not read: $2" >&2; missing=1; }

# check the tools
for tool in make openroad yosys magic netgen klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on this machine"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"
[ -d "$TECH/netgen" ] && [ -d "$TECH/magic" ] || fail "no sky130A set-up in $TECH"
mkdir -p "$WORK" && cd "$WORK" || fail "cannot work in $WORK"

# run the stock flow, then its KLayout DRC
note "OpenROAD-flow-scripts, sky130hd, 2 threads: log in flow.log"
"${MAKE_FLOW[@]}" finish >flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the flow stopped"; }
note "routed; the flow's KLayout DRC: log in drc.log"
"${MAKE_FLOW[@]}" drc >drc.log 2>&1 || { tail -n 30 drc.log >&2; fail "the flow's DRC stopped"; }
for f in 6_final.odb 6_final.gds 6_final.sdc 6_final.spef; do
  [ -s "$RES/$f" ] || fail "the flow left no $f"
done
grep -q 'set_timing_derate -early 0.95' "$RES/6_final.sdc" && grep -q 'set_timing_derate -late 1.05' "$RES/6_final.sdc" \
  || fail "6_final.sdc has lost the 5 % derate"

# time both corners and take power at tt, from the routed database and its extraction
note "timing at slow and fast, power at tt: sta.log and power.log"
cat >sta.tcl <<EOF
define_corners slow fast
read_liberty -corner slow $LIBS/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $LIBS/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $RES/6_final.odb
read_sdc $RES/6_final.sdc
read_spef $RES/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  puts "setup \$corner [sta::worst_slack_scene [sta::find_scene \$corner] max]"
  puts "hold \$corner [sta::worst_slack_scene [sta::find_scene \$corner] min]"
}
write_verilog -include_pwr_gnd $WORK/lvs/pll_ctrl.v
EOF
# Power in a session of its own, with the typical library alone and OpenSTA's default activity on the inputs.
# fb is constrained at 125 MHz for the search; in lock it runs at 100 MHz, as ref_clk does.
cat >power.tcl <<EOF
read_liberty $LIBS/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $RES/6_final.odb
read_sdc $RES/6_final.sdc
create_clock -name fb -period 10.0 [get_ports fb]
read_spef $RES/6_final.spef
set_propagated_clock [all_clocks]
report_power -digits 6
EOF
mkdir -p lvs
openroad -no_splash -exit sta.tcl >sta.log 2>&1 || { tail -n 20 sta.log >&2; fail "openroad's timing session stopped"; }
openroad -no_splash -exit power.tcl >power.log 2>&1 || { tail -n 20 power.log >&2; fail "openroad's power session stopped"; }
slack() {  # worst slack of a check over both corners, in ns
  awk -v check="$1" '$1 == check && $3 ~ /^-?[0-9.e+-]+$/ { v = $3 * 1e9; if (n == 0 || v < w) w = v; n++ }
    END { if (n == 2) printf "%.3f\n", w }' sta.log
}
for corner in slow fast; do
  awk -v c="$corner" '$2 == c { printf "# %s at %s: %.3f ns\n", $1, c, $3 * 1e9 }' sta.log
done
setup=$(slack setup); hold=$(slack hold)
power=$(awk '$1 == "Total" && NF >= 5 && $5 ~ /^[0-9.e+-]+$/ { printf "%.3f\n", $5 * 1e3; exit }' power.log)

# Magic: full DRC of the GDS, then extraction of its devices
note "Magic: DRC and extraction of 6_final.gds: log in lvs/magic.log"
cat >lvs/extract.tcl <<EOF
gds readonly true
gds read $RES/6_final.gds
load pll_ctrl
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "magic_drc_errors = [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "magic_drc_rule \$rule: [llength \$boxes]" }
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract all
ext2spice lvs
ext2spice -o pll_ctrl.spice
quit -noprompt
EOF
(cd lvs && magic -dnull -noconsole -rcfile "$TECH/magic/sky130A.magicrc" extract.tcl </dev/null >magic.log 2>&1) \
  || { tail -n 20 lvs/magic.log >&2; fail "Magic stopped"; }
[ -s lvs/pll_ctrl.spice ] || fail "Magic wrote no extraction"

# Netgen: the extraction against the flow's netlist with its supplies
note "Netgen: LVS against the routed netlist: log in lvs/netgen.log"
cat >lvs/lvs.tcl <<EOF
readnet spice pll_ctrl.spice
readnet spice $LIBS/spice/sky130_fd_sc_hd.spice 1
readnet verilog pll_ctrl.v
lvs {pll_ctrl.spice pll_ctrl} {pll_ctrl.v pll_ctrl} $TECH/netgen/sky130A_setup.tcl comp.out -json
EOF
rm -f lvs/comp.out lvs/comp.json
# fill and tap cells are left out of the comparison only with this set
(cd lvs && MAGIC_EXT_USE_GDS=1 netgen -batch source lvs.tcl >netgen.log 2>&1) \
  || { tail -n 20 lvs/netgen.log >&2; fail "Netgen stopped"; }

# DRC: the router's own, the flow's KLayout deck and Magic's full rules
router=$( [ -f "$REP/5_route_drc.rpt" ] && grep -c '^violation type' "$REP/5_route_drc.rpt")
klayout=$(grep -E '^[0-9]+$' "$REP/6_drc_count.rpt" 2>/dev/null)
magic=$(awk '$1 == "magic_drc_errors" { print $3 }' lvs/magic.log)
grep '^magic_drc_rule' lvs/magic.log | sed 's/^magic_drc_rule/# Magic DRC/'
echo "# DRC: router ${router:-?}, KLayout ${klayout:-?}, Magic ${magic:-?}"
drc=""
[[ "$router" =~ ^[0-9]+$ && "$klayout" =~ ^[0-9]+$ && "$magic" =~ ^[0-9]+$ ]] && drc=$((router + klayout + magic))

# LVS: unmatched nets, devices and pins in every cell, and a top level that must match uniquely
lvs=$(python3 - lvs/comp.json lvs/comp.out <<'EOF'
import json, sys
cells = json.load(open(sys.argv[1]))
errors = 0
for cell in cells:
    errors += len(cell.get("badnets", [])) + len(cell.get("badelements", []))
    if "nets" in cell:
        errors += abs(cell["nets"][0] - cell["nets"][1])
    if "pins" in cell:
        errors += sum(a.lower() != b.lower() for a, b in zip(*cell["pins"]))
        errors += abs(len(cell["pins"][0]) - len(cell["pins"][1]))
final = [line for line in open(sys.argv[2]) if line.startswith("Final result")]
if not final:
    sys.exit("no final result in comp.out")
if "Circuits match uniquely" not in final[-1]:
    errors = max(errors, 1)
print(errors)
EOF
)
grep -h 'Final result' lvs/comp.out 2>/dev/null | sed 's/^/# Netgen: /'

# print the figures that were read
note "done"
[ -n "$setup" ] && figure setup_slack_ns "$setup" || unread setup_slack_ns "no worst setup slack at both corners in sta.log"
[ -n "$hold" ] && figure hold_slack_ns "$hold" || unread hold_slack_ns "no worst hold slack at both corners in sta.log"
[ -n "$drc" ] && figure drc_violations "$drc" || unread drc_violations "a DRC report is missing"
[[ "$lvs" =~ ^[0-9]+$ ]] && figure lvs_errors "$lvs" || unread lvs_errors "Netgen's comp.json or comp.out"
[ -n "$power" ] && figure power_mw "$power" || unread power_mw "no total power at tt in power.log"
exit $missing
