#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  sequencer through the stock flow, timed at two corners
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
threads=${FLOW_THREADS:-1}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

orfs=$work/orfs
results=$orfs/results/sky130hd/lv_sequencer/base
logs=$orfs/logs/sky130hd/lv_sequencer/base
reports=$orfs/reports/sky130hd/lv_sequencer/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

fail() {
  echo "flow: $*" >&2
  exit 1
}

# ---- stock flow --------------------------------------------------------
stock() {
  /usr/bin/time -a -f '%e %U %S' -o "$work/flow.time" \
    make -C "$FLOW_HOME" --no-print-directory \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
      NUM_CORES="$threads" "$1" >> "$work/flow.log" 2>&1 \
    || { tail -20 "$work/flow.log" >&2; fail "the stock flow stopped in $1; see $work/flow.log"; }
}

rm -rf "$orfs" "$work/flow.log" "$work/flow.time"
mkdir -p "$orfs"

stock synth

# The flow's Yosys reads the RTL with SYNTHESIS defined, which selects
# the kit clock gate. Without it the gated registers would run free.
grep -q sky130_fd_sc_hd__dlclkp_1 "$results/1_2_yosys.v" \
  || fail "no kit clock gate in the synthesised netlist"

stock finish

grep -q sky130_fd_sc_hd__dlclkp_1 "$results/6_final.v" \
  || fail "no kit clock gate in the routed netlist"
test -s "$results/6_final.gds" || fail "no final GDS"
test -f "$reports/5_route_drc.rpt" || fail "no report from the detailed router"

# ---- routed timing, one corner a session -------------------------------
time_corner() {
  local corner=$1 liberty=$2 extraction=$3
  LV_CORNER=$corner \
  LV_LIBERTY=$library/sky130_fd_sc_hd__$liberty.lib \
  LV_RCX_RULES=$rules/rules.openrcx.sky130A.$extraction.calibre \
  LV_ODB=$results/6_final.odb \
  LV_SDC_FILE=$root/flow/lv_sequencer.sdc \
  LV_TIMING_DIR=$work \
  openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at $corner stopped; see $work/timing_$corner.log"
  grep -E "^(setup|hold)_slack_${corner}_ns = " "$work/timing_$corner.log"
}

slacks=$(time_corner slow ss_100C_1v60 max; time_corner fast ff_n40C_1v95 min)
test "$(wc -l <<< "$slacks")" -eq 4 || fail "a slack is missing from the timing logs"

# ---- routing figures ---------------------------------------------------
metric() {
  python3 - "$logs/5_2_route.json" "$1" <<'EOF'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, int) or value < 0:
    sys.exit(f"{sys.argv[2]} is missing from {sys.argv[1]}")
print(value)
EOF
}

violations=$(metric detailedroute__route__drc_errors) || fail "no DRC count from the detailed router"
antennas=$(metric detailedroute__antenna__violating__nets) || fail "no antenna count from the detailed router"

# ---- figures -----------------------------------------------------------
echo "$slacks"
awk '{ if (NR == 1 || $3 < worst) worst = $3 } END { printf "worst_slack_ns = %.3f\n", worst }' <<< "$slacks"
echo "violations = $violations"
echo "antenna_violations = $antennas"

awk -v threads="$threads" '{ wall += $1; cpu += $2 + $3 }
  END { printf "stock flow on %d thread(s): %.0f s wall, %.0f s CPU\n", threads, wall, cpu }' "$work/flow.time"
