#!/usr/bin/env bash
# Synthesis test of pll_ctrl: Verilator's lint (-Wall), then Yosys (read_slang) to sky130_fd_sc_hd cells at tt
# 25 C 1.80 V. Fails on a lint warning, on a Yosys error, on any Yosys warning about the design, on a latch, on a
# cell left unmapped, or when the mapped netlist has no cells. Prints the cell count and the area.
# Run from anywhere: tests/rtl/synth.sh
# (OUT=folder keeps the log and the mapped netlist there; build/synth by default).
set -euo pipefail
cd "$(dirname "$0")/../.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
OUT=${OUT:-build/synth}
# cells kept out of the mapping, as the sky130hd flows do: power-gating and isolation cells, probes, and the
# multi-output adders ABC cannot use
DONT="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -dont_use sky130_fd_sc_hd__fa_* -dont_use sky130_fd_sc_hd__ha_* -dont_use sky130_fd_sc_hd__fah* -dont_use sky130_fd_sc_hd__maj3_*"
[ -f "$LIB" ] || { echo "synth: no liberty file $LIB"; exit 1; }
[ -f rtl/icp_table.svh ] || { echo "synth: rtl/icp_table.svh is missing (model/make_icp_table.py writes it)"; exit 1; }
mkdir -p "$OUT"
verilator --lint-only -Wall -Irtl rtl/pll_sync.sv rtl/pll_ctrl.sv --top-module pll_ctrl >"$OUT/lint.log" 2>&1 \
  || { cat "$OUT/lint.log"; echo "synth: FAIL (verilator lint)"; exit 1; }
log=$OUT/yosys.log
yosys -l "$log" -q -p "
  read_liberty -lib $LIB
  read_slang -I rtl rtl/pll_sync.sv rtl/pll_ctrl.sv --top pll_ctrl
  hierarchy -check -top pll_ctrl
  synth -top pll_ctrl -flatten
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*
  dfflibmap -liberty $LIB $DONT
  abc -liberty $LIB $DONT
  opt_clean -purge
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  setundef -zero
  check -assert
  select -assert-none t:\$*
  tee -o $OUT/stat.txt stat -liberty $LIB
  write_verilog -noattr $OUT/pll_ctrl_sky130hd.v
" >/dev/null
# Yosys' own warnings (ABC's note that a network it was handed is combinational is about ABC's input, not the design)
warn=$(grep -E 'Warning' "$log" | grep -v 'ABC: Warning: The network is combinational' || true)
if [ -n "$warn" ]; then echo "$warn"; echo "synth: FAIL (warnings)"; exit 1; fi
latches=$(grep -ciE 'sky130_fd_sc_hd__(dlx|dlr|dlcl|einv.*latch)' "$OUT/pll_ctrl_sky130hd.v" || true)
[ "$latches" = 0 ] || { echo "synth: FAIL ($latches latch cells)"; exit 1; }
cells=$(awk '/cells$/ {print $1; exit}' "$OUT/stat.txt")
area=$(awk '/Chip area/ {print $NF; exit}' "$OUT/stat.txt")
flops=$(grep -cE 'sky130_fd_sc_hd__(df|sdf|edf)' "$OUT/pll_ctrl_sky130hd.v" || true)
[ -n "$cells" ] && [ "$cells" -gt 0 ] || { echo "synth: FAIL (no cell count)"; exit 1; }
echo "synth: pll_ctrl -> sky130_fd_sc_hd (tt_025C_1v80): cells = $cells, flops = $flops, area_um2 = $area, latches = 0, lint and yosys warnings = 0"
