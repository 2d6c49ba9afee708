#!/usr/bin/env bash
# dsm_digital through the kit's stock OpenROAD flow, then routing and slack figures
set -euo pipefail

root=$(pwd)
[ -f "$root/rtl/dsm_digital.sv" ] || { echo "run from the project root" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the flow" >&2; exit 1; }
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}/orfs")
rm -rf "$work"
mkdir -p "$work"
cores=${FLOW_CORES:-2}

# abc hangs with a long TMPDIR and no terminal type
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "the flow stopped, log in $work/flow.log" >&2
  exit 1
}

results="$work/results/ihp-sg13g2/dsm_digital/base"
reports="$work/reports/ihp-sg13g2/dsm_digital/base"
logs="$work/logs/ihp-sg13g2/dsm_digital/base"
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# Slack at both corners on the extracted parasitics
RESULTS="$results" REPORTS="$reports" LOGS="$logs" SDC="$root/flow/dsm_digital.sdc" \
  SLOW_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 || {
  tail -n 40 "$work/timing.log" >&2
  echo "timing stopped, log in $work/timing.log" >&2
  exit 1
}
grep -E '^(slow|fast) setup|^router violations' "$work/timing.log"
python3 -m inis_dual.flow_figures "$work/timing.log"

times > "$work/times.txt"
echo "flow wall time $(( $(date +%s) - start )) s, CPU time of the tools (user, system): $(tail -n 1 "$work/times.txt")"
