#!/usr/bin/env bash
# sar_ctrl through the stock OpenROAD flow, and the final figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "ERROR: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

# stale results would pass for this run's
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
log=$work/flow.log
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=2 finish > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "ERROR: the flow failed, see $log" >&2
  exit 1
fi
echo "flow: $((SECONDS - start)) s, $work"

python3 - "$work/logs/ihp-sg13g2/sar_ctrl/base" "$work/reports/ihp-sg13g2/sar_ctrl/base" <<'EOF'
import json, math, os, sys

logs, reports = sys.argv[1:3]

def metric(name, key):
    with open(os.path.join(logs, name)) as f:
        value = json.load(f).get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"ERROR: {name} has no figure {key} ({value!r})")
    return value

# worst over the slow and fast corners, extracted, 5 % derate
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")
# no constrained path leaves the slack unbounded
if abs(setup) > 1e3 or abs(hold) > 1e3:
    sys.exit(f"ERROR: slack {setup}, {hold} ns: no constrained path")
# router's DRC and antenna counts
drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
if not os.path.isfile(os.path.join(reports, "5_route_drc.rpt")):
    sys.exit("ERROR: no DRC report from the detailed router")

# The flow's own report_power at the finish, after extraction, at each of its corners. No
# set_power_activity is given, so OpenSTA's default activity holds: every input but the clock
# 0.1 transitions a clock period and high half the time, propagated through the cells; the
# clock toggles at its 26 MHz period.
power, corner, inside = {}, None, False
with open(os.path.join(reports, "6_finish.rpt")) as f:
    for line in f:
        words = line.split()
        if line.strip() == "finish report_power":
            inside = True
        elif line.startswith("=====") and power:
            inside = False
        elif inside and words[:1] == ["Corner:"] and len(words) == 2:
            corner = words[1]
        elif inside and words[:1] == ["Total"] and len(words) >= 5 and corner is not None:
            try:
                power[corner] = float(words[4])
            except ValueError:
                pass
if not power or any(not math.isfinite(v) or v <= 0 for v in power.values()):
    sys.exit(f"ERROR: no total power in the flow's report 6_finish.rpt ({power})")
for name, watts in sorted(power.items()):
    print(f"power at the flow's {name} corner: {watts * 1e6:.3f} uW")
print("activity: OpenSTA's default, no set_power_activity: every pin unannotated, inputs at its default toggle rate of 0.1 a clock period, propagated through the cells; CLK at 26 MHz")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(drc + antenna)}")
# the larger of the two corners
print(f"power_uw = {max(power.values()) * 1e6:.4f}")
EOF
