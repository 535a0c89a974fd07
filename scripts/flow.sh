#!/usr/bin/env bash
# usage: scripts/flow.sh [WORK_FOLDER], default build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in openroad yosys sta klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "no flow Makefile under FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
setting() {
  "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# The stock flow does not rebuild when only its config changes, so every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow stopped, see $work/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
test -n "$logs" || { echo "the flow config gives no LOG_DIR" >&2; exit 1; }
export FLOW_RESULTS=$results FLOW_STA_REPORT=$work/sta_checks.rpt DESIGN_NAME=$(setting DESIGN_NAME)
export SLOW_LIB_FILES=$(setting SLOW_LIB_FILES) FAST_LIB_FILES=$(setting FAST_LIB_FILES)
for name in FLOW_RESULTS DESIGN_NAME SLOW_LIB_FILES FAST_LIB_FILES; do
  test -n "${!name}" || { echo "the flow config gives no $name" >&2; exit 1; }
done
rm -f "$FLOW_STA_REPORT"
if ! sta -no_init -no_splash -exit "$root/scripts/flow_sta.tcl" > "$work/sta.log" 2>&1; then
  cat "$work/sta.log" >&2
  echo "OpenSTA stopped, see $work/sta.log" >&2
  exit 1
fi

cd "$root"
python3 -m jamb_biquad.flow "$logs/5_2_route.log" "$FLOW_STA_REPORT"
