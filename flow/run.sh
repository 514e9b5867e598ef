#!/usr/bin/env bash
# Stock ORFS flow of tune_fsm into WORK, then timing per Liberty corner and the routing checks
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK" >&2
    exit 2
fi

FLOW_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=$(dirname "$FLOW_DIR")
WORK=$(realpath -m "$1")

case "$WORK/" in
    "$ROOT/build/"*) ;;
    "$ROOT/"*) echo "flow/run.sh: $WORK is in the source tree; use a folder under build/" >&2; exit 2 ;;
esac
mkdir -p "$WORK"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
NUM_CORES=${NUM_CORES:-2}
[ "$NUM_CORES" -gt 2 ] && NUM_CORES=2
export NUM_CORES

# Flow, always from a clean work folder
rm -rf "$WORK"/{logs,objects,reports,results} "$WORK"/flow.log "$WORK"/*.rpt "$WORK"/report_*.log
orfs=(make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk"
      WORK_HOME="$WORK" FLOW_VARIANT=base NUM_CORES="$NUM_CORES")
status=0
/usr/bin/time -f "flow time: %U s user, %S s system, %e s wall" -o "$WORK/flow.time" \
    "${orfs[@]}" finish > "$WORK/flow.log" 2>&1 || status=$?
cat "$WORK/flow.time"
if [ $status -ne 0 ]; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "flow/run.sh: the flow failed (exit $status), log in $WORK/flow.log" >&2
    exit 1
fi

RESULTS=$WORK/results/sky130hd/tune_fsm/base
export DUBLA_ODB=$RESULTS/6_final.odb
export DUBLA_SPEF=$RESULTS/6_final.spef
export DUBLA_SDC=$FLOW_DIR/constraint.sdc
for file in "$DUBLA_ODB" "$DUBLA_SPEF"; do
    [ -s "$file" ] || { echo "flow/run.sh: $file is missing" >&2; exit 1; }
done

# Routing checks: the router's last report, then the final database afresh
route_report=$WORK/reports/sky130hd/tune_fsm/base/5_route_drc.rpt
[ -f "$route_report" ] || { echo "flow/run.sh: $route_report is missing" >&2; exit 1; }
echo "checks route_drc = $(grep -c 'violation type' "$route_report" || true)"
export DUBLA_DRC_REPORT=$WORK/final_drc.rpt
openroad -no_init -exit "$FLOW_DIR/checks.tcl" > "$WORK/report_checks.log" 2>&1 \
    || { tail -n 20 "$WORK/report_checks.log" >&2; exit 1; }
grep '^checks ' "$WORK/report_checks.log"

# the flow's own Liberty files
liberty() {
    local key=${1^^}_LIB_FILES lib
    lib=$("${orfs[@]}" -s --no-print-directory "print-$key" | sed -n "s/^$key: //p")
    [ -s "$lib" ] || { echo "flow/run.sh: no $key in flow/config.mk" >&2; return 1; }
    echo "$lib"
}

# Timing, one Liberty corner a session
for corner in slow fast; do
    lib=$(liberty $corner)
    DUBLA_CORNER=$corner DUBLA_LIB=$lib openroad -no_init -exit "$FLOW_DIR/timing.tcl" \
        > "$WORK/report_$corner.log" 2>&1 \
        || { tail -n 20 "$WORK/report_$corner.log" >&2; exit 1; }
    grep '^timing ' "$WORK/report_$corner.log"
done

# Registers reached by cmp and rst_n
lib=$(liberty slow)
DUBLA_LIB=$lib openroad -no_init -exit "$FLOW_DIR/registers.tcl" \
    > "$WORK/report_registers.log" 2>&1 \
    || { tail -n 20 "$WORK/report_registers.log" >&2; exit 1; }
grep '^checks ' "$WORK/report_registers.log"
