#!/usr/bin/env bash
# The logic's stock OpenROAD flow: OpenROAD-flow-scripts ($FLOW_HOME, platform asap7) runs bbtx_logic
# (rtl/) from synthesis through placement, clock tree, global and detailed routing (flow/config.mk,
# flow/bbtx_logic.sdc), then flow/report.tcl reads the final database and flow/read_reports.py prints
# route_violations, setup_slack_ns, hold_slack_ns, word_period_ns, serial_period_ns and derate_pct.
#
# Usage: flow/run.sh [WORK]
#   WORK   the flow's work folder (ORFS WORK_HOME: results, logs, reports, objects); default
#          $FLOW_WORK, else $SIGNOFF_DIR/orfs under signoff, else build/flow (git-ignored).
#   FLOW_CORES   threads given to OpenROAD (default 2, and no more than the CPUs of this process's
#                affinity, bandboost.slots.cpus: OpenROAD holds no simulator slot).
# Exits non-zero if the flow fails or a report is missing or not read. The flow's own `make lvs`
# fails as installed and is not run.
# Its last output line, on success or failure, is the cost line every signoff bench prints,
#   # cost: wall_s=<seconds> cpu_s=<seconds>
# wall from the script's start; CPU from bash's `times`: user and system of this shell and of every
# child it waited for (make, OpenROAD, Yosys, Python), so the flow's threads are counted.
set -euo pipefail

cost_start=$(date +%s.%N)
cost_line() {
  local t
  t=$(mktemp)
  # `times` prints two lines, "<user>m<s>s <sys>m<s>s": the shell's own, then its waited-for children's.
  times > "$t"
  awk -v s="$cost_start" -v e="$(date +%s.%N)" '
    function sec(x,  m) { gsub(/,/, ".", x); m = x; sub(/m.*/, "", m); sub(/^[0-9]+m/, "", x); sub(/s$/, "", x); return m * 60 + x }
    NR <= 2 { cpu += sec($1) + sec($2) }
    END { if (NR < 2) exit 1; printf "# cost: wall_s=%.2f cpu_s=%.2f\n", e - s, cpu }' "$t" \
    || echo "# cost: unreadable output of times"
  rm -f "$t"
}
trap cost_line EXIT

ROOT=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -gt 1 ]; then
  echo "usage: flow/run.sh [WORK]" >&2
  exit 2
fi
default_work="$ROOT/build/flow"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  default_work="$SIGNOFF_DIR/orfs"
fi
WORK=${1:-${FLOW_WORK:-$default_work}}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
if [ -n "${FLOW_CORES:-}" ]; then
  CORES=$FLOW_CORES
else
  cpus=$(cd "$ROOT" && python3 -c 'from bandboost import slots; print(slots.pool_size(2))') || {
    echo "flow: the CPUs of this process could not be read (bandboost.slots)" >&2
    exit 1
  }
  CORES=$cpus
fi
if ! [[ "$CORES" =~ ^[1-9][0-9]*$ ]]; then
  echo "flow: FLOW_CORES must be a positive integer, not '$CORES'" >&2
  exit 2
fi

mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
# Every run starts afresh: no report of an earlier run can be read as this one's.
for sub in results logs reports objects; do
  rm -rf "${WORK:?}/$sub"
done

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk"
      BBTX_ROOT="$ROOT" WORK_HOME="$WORK" NUM_CORES="$CORES")

start=$(date +%s)
if ! "${orfs[@]}" finish > "$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  echo "flow: ORFS failed; its log is $WORK/flow.log" >&2
  exit 1
fi
if ! "${orfs[@]}" run RUN_SCRIPT="$ROOT/flow/report.tcl" > "$WORK/report.log" 2>&1; then
  tail -n 30 "$WORK/report.log" >&2
  echo "flow: the report of the final database failed; its log is $WORK/report.log" >&2
  exit 1
fi
end=$(date +%s)

python3 "$ROOT/flow/read_reports.py" "$WORK"
version=$("${OPENROAD_EXE:-openroad}" -version 2>/dev/null | head -n 1 | tr -d " ")
echo "flow: OpenROAD $version, $CORES threads, wall time $((end - start)) s, work folder $WORK"
