#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not name an ORFS flow"
flow_dir=$(cd "$(dirname "$0")/flow" && pwd)
sdc=$flow_dir/constraint.sdc
[[ -f $sdc ]] || fail "missing $sdc"

run_dir=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work=$run_dir/orfs
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work")

# flow
# a previous run in the same folder would leave make nothing to do, so every run starts empty
rm -rf -- "$work"
start=$SECONDS
"${orfs[@]}" finish > "$run_dir/flow.log" 2>&1 || {
  tail -n 20 "$run_dir/flow.log" >&2
  fail "make finish failed, see $run_dir/flow.log"
}
echo "flow: finished in $((SECONDS - start)) s" >&2

# flow variables
flow_var() {
  "${orfs[@]}" --no-print-directory -s "print-$1" | sed -n "s/^$1: //p"
}
results=$(flow_var RESULTS_DIR) || fail "flow variables unreadable"
reports=$(flow_var REPORTS_DIR) || fail "flow variables unreadable"
logs=$(flow_var LOG_DIR) || fail "flow variables unreadable"
corners=$(flow_var CORNERS) || fail "flow variables unreadable"
[[ $corners == "slow fast" ]] || fail "the flow's corners are '$corners', not slow and fast"

# reports
# both reports are empty on a clean route, so only their presence is checked here
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/5_2_route.log"; do
  [[ -s $file ]] || fail "missing or empty $file"
done
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [[ -f $file ]] || fail "missing $file"
done

# violations
violations=$(python3 - "$logs/5_2_route.json" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" <<'PY'
import json, re, sys
metrics_file, log_file, drc_file = sys.argv[1:]
metrics = json.load(open(metrics_file))
drc = metrics["detailedroute__route__drc_errors"]
antenna = metrics["detailedroute__antenna__violating__nets"]
log = open(log_file).read()
log_drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
log_antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
listed = len(re.findall(r"(?m)^violation type: ", open(drc_file).read()))
if not (isinstance(drc, int) and isinstance(antenna, int) and drc >= 0 and antenna >= 0):
    sys.exit(f"unreadable counts {drc!r} {antenna!r}")
if not log_drc or int(log_drc[-1]) != drc or listed != drc:
    sys.exit(f"routing violations disagree: metrics {drc}, log {log_drc[-1:]}, report {listed}")
if not log_antenna or int(log_antenna[-1]) != antenna:
    sys.exit(f"antenna violations disagree: metrics {antenna}, log {log_antenna[-1:]}")
print(drc + antenna)
PY
) || fail "violations could not be read"

# slack, one corner loaded at a time
for corner in $corners; do
  upper=${corner^^}
  libs=$(flow_var "${upper}_LIB_FILES") || fail "flow variables unreadable"
  [[ -n $libs ]] || fail "no Liberty for $corner"
  SLACK_CORNER=$corner SLACK_LIB_FILES=$libs SLACK_SDC=$sdc RESULTS_DIR=$results \
    openroad -exit -no_splash -no_init -threads 1 "$flow_dir/slack.tcl" > "$run_dir/slack_$corner.log" 2>&1 \
    || { tail -n 20 "$run_dir/slack_$corner.log" >&2; fail "timing at $corner failed, see $run_dir/slack_$corner.log"; }
done

# worst over the corners
number='-?[0-9]+(\.[0-9]+)?'
worst() {
  local figure=$1 values=() corner value
  for corner in $corners; do
    value=$(sed -nE "s/^figure $corner $figure = ($number)$/\1/p" "$run_dir/slack_$corner.log")
    [[ $value =~ ^$number$ ]] || fail "no $figure at $corner"
    values+=("$value")
  done
  printf '%s\n' "${values[@]}" | sort -g | head -n 1
}
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
