#!/bin/bash
# ============================================================================
# calibrator.sh : calibrator through ORFS, routing and slack figures
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/sky130hd/calibrator/base
reports=$work/reports/sky130hd/calibrator/base
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log"
  exit 1
fi

# ----------------------------------------------------------------------------
# Slacks, one corner's Liberty a session
# ----------------------------------------------------------------------------

for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  test -f "$liberty" || { echo "no Liberty for the $corner corner"; exit 1; }
  log=$work/figures_$corner.log
  if ! FIGURE_LIBERTY=$liberty FIGURE_RESULTS=$results FIGURE_SDC=$root/flow/constraint.sdc \
       openroad -no_init -no_splash -threads 2 -exit "$root/flow/figures.tcl" > "$log" 2>&1; then
    tail -n 20 "$log"
    echo "figures failed at the $corner corner, log in $log"
    exit 1
  fi
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack_ns = \(-\?[0-9.]\+\)$/\1/p" "$log")
    test -n "$slack" || { echo "no $check slack in $log"; exit 1; }
    echo "${check}_slack_${corner}_ns = $slack"
  done
done

# ----------------------------------------------------------------------------
# Routing violations and cells
# ----------------------------------------------------------------------------

# The detailed router's DRC count, which must agree with its report's
# markers, and antenna nets
metrics=$work/logs/sky130hd/calibrator/base/5_2_route.json
drc_report=$reports/5_route_drc.rpt
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") \
  || { echo "no DRC count in $metrics"; exit 1; }
test -f "$drc_report" || { echo "no $drc_report"; exit 1; }
markers=$(grep -c '^violation type' "$drc_report" || true)
test "$markers" = "$drc" || { echo "$drc_report holds $markers markers, the router counted $drc"; exit 1; }
antenna=$(sed -n 's/^antenna_nets = \([0-9]\+\)$/\1/p' "$work/figures_slow.log")
test -n "$antenna" || { echo "no antenna count in $work/figures_slow.log"; exit 1; }
echo "route_violations = $((drc + antenna))"
echo "route_drc = $drc"
echo "route_antenna_nets = $antenna"

for name in cell_count cell_area_um2 die_area_um2; do
  value=$(sed -n "s/^$name = \([0-9.]\+\)$/\1/p" "$work/figures_slow.log")
  test -n "$value" || { echo "no $name in $work/figures_slow.log"; exit 1; }
  echo "$name = $value"
done
