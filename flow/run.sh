#!/usr/bin/env bash
# cayds_sinc3 through the stock ORFS flow on sky130hd; prints post-route slacks and violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME not set}" "${PDK_ROOT:?PDK_ROOT not set}"
export TMPDIR=/tmp                        # yosys-abc hangs on a long TMPDIR
# the stock Makefile is serial only: drop a calling make's -j, jobserver
# and level (make run), or 2_1_floorplan.sdc has no rule yet
unset MAKEFLAGS MFLAGS GNUMAKEFLAGS MAKEOVERRIDES MAKELEVEL MAKE_TERMOUT MAKE_TERMERR

fail() { echo "flow: $*" >&2; exit 1; }
orfs() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "$@"; }
var()  { orfs -s "print-$1" | sed -n "s/^$1: //p"; }
metric() {                                # one number from a stage's metrics
  python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$logs/$1.json" "$2" \
    || fail "no $2 in $1.json"
}
int()   { [[ $1 =~ ^[0-9]+$ ]] || fail "not a count: '$1'"; }
float() { [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "not a slack: '$1'"; }

mkdir -p "$run" && run=$(cd "$run" && pwd) && cd "$run"
rm -rf logs objects reports results       # always a fresh flow
orfs finish drc > flow.log 2>&1 || fail "flow failed: $run/flow.log"
logs=$(var LOG_DIR); reports=$(var REPORTS_DIR)
[[ -d $logs && -d $reports ]] || fail "no flow folders"

# slow and fast: our own STA on 6_final.odb, the flow's SPEF, derated SDC
orfs run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=7_sta > sta.log 2>&1 || fail "sta: $run/sta.log"
grep -Eq '^(Error|\[ERROR)' sta.log && fail "sta: $run/sta.log"
worst() {
  local lines; lines=$(grep "^slack $1 " sta.log) || fail "no $1 slack: $run/sta.log"
  [[ $(wc -l <<< "$lines") -eq 2 ]] || fail "$1 slack not at two corners"
  local s; for s in $(awk '{print $4}' <<< "$lines"); do float "$s"; done
  awk 'NR == 1 || $4 < m { m = $4 } END { printf "%.4f", m }' <<< "$lines"
}
setup=$(worst setup); hold=$(worst hold)

# violations: detailed-route DRC left after the last iteration, detailed-route
# antenna nets, check_placement after fill insertion, and KLayout's DRC of 6_final.gds
drt=$(metric 5_2_route detailedroute__route__drc_errors)
ant=$(metric 5_2_route detailedroute__antenna__violating__nets)
dpl=$(metric 5_3_fillcell design__violations)
[[ -f $reports/6_drc_count.rpt ]] || fail "no KLayout DRC count"
drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
for n in "$drt" "$ant" "$dpl" "$drc"; do int "$n"; done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drt + ant + dpl + drc))"
# make lvs is not run: on sky130hd its KLayout deck can't read a resistor of the cells' CDL
