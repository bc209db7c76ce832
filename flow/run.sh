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

# Switching activity: tests/rtl/tb_power.sv on the flow's netlist (the kit's cell models, no
# delays), one calibration and 41 conversions of a sine, every output checked; its VCD names
# every cell pin, which OpenSTA then reads in the final database.
results=$work/results/ihp-sg13g2/sar_ctrl/base
cells=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
power_dir=$work/power
mkdir -p "$power_dir"
rm -f "$power_dir"/*
if ! iverilog -g2012 -s tb_power -o "$power_dir/tb_power.vvp" "$cells" "$results/6_final.v" \
    "$root/tests/rtl/tb_power.sv" > "$power_dir/build.log" 2>&1; then
  cat "$power_dir/build.log" >&2
  echo "ERROR: the netlist's power bench did not build" >&2
  exit 1
fi
vvp -n "$power_dir/tb_power.vvp" +vcd="$power_dir/sar_ctrl.vcd" > "$power_dir/bench.log" 2>&1
grep "^power_" "$power_dir/bench.log" || true
if [ "$(tail -n 1 "$power_dir/bench.log")" != "failures = 0" ]; then
  cat "$power_dir/bench.log" >&2
  echo "ERROR: the netlist's power bench failed" >&2
  exit 1
fi
if ! POWER_RESULTS=$results POWER_VCD=$power_dir/sar_ctrl.vcd \
    POWER_LIB_SLOW=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    POWER_LIB_FAST=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -exit "$root/flow/power.tcl" > "$power_dir/power.log" 2>&1; then
  tail -n 20 "$power_dir/power.log" >&2
  echo "ERROR: OpenSTA did not report the power with the VCD" >&2
  exit 1
fi

python3 - "$work/logs/ihp-sg13g2/sar_ctrl/base" "$work/reports/ihp-sg13g2/sar_ctrl/base" \
    "$power_dir/power.log" <<'EOF'
import json, math, os, sys

logs, reports, power_log = sys.argv[1:4]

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

def total(words):
    try:
        value = float(words[4])
    except ValueError:
        return None
    return value if math.isfinite(value) and value > 0 else None

# The flow's own report_power at the finish, after extraction, at each of its corners. No
# set_power_activity is given, so OpenSTA's default activity holds: every input but the clock
# 0.1 transitions a clock period and high half the time, propagated through the cells; the
# clock toggles at its 26 MHz period.
default, corner, inside = {}, None, False
with open(os.path.join(reports, "6_finish.rpt")) as f:
    for line in f:
        words = line.split()
        if line.strip() == "finish report_power":
            inside = True
        elif line.startswith("=====") and default:
            inside = False
        elif inside and words[:1] == ["Corner:"] and len(words) == 2:
            corner = words[1]
        elif inside and words[:1] == ["Total"] and len(words) >= 5 and corner is not None:
            default[corner] = total(words)
if sorted(default) != ["fast", "slow"] or None in default.values():
    sys.exit(f"ERROR: no total power at both corners in the flow's report 6_finish.rpt ({default})")

# The same database with the VCD's activity: every pin annotated, or the figure is not one
power, annotation, corner = {}, {}, None
with open(power_log) as f:
    for line in f:
        words = line.split()
        if words[:3] == ["power", "report", "corner"] and len(words) == 4:
            corner = words[3]
        elif words[:1] in (["vcd"], ["unannotated"]) and len(words) == 2 and corner is None:
            annotation[words[0]] = int(words[1])
        elif words[:1] == ["Total"] and len(words) >= 5 and corner is not None:
            power[corner] = total(words)
if sorted(power) != ["fast", "slow"] or None in power.values():
    sys.exit(f"ERROR: no total power at both corners with the VCD ({power}), see {power_log}")
if annotation.get("vcd", 0) <= 0 or annotation.get("unannotated") != 0:
    sys.exit(f"ERROR: the VCD annotates {annotation}, not every pin, see {power_log}")
for name in ("slow", "fast"):
    print(f"power at the flow's {name} corner: {power[name] * 1e6:.3f} uW with the VCD, {default[name] * 1e6:.3f} uW at OpenSTA's default activity")
print(f"activity: a VCD of the flow's netlist over one calibration and 41 conversions of a sine (tests/rtl/tb_power.sv), {annotation['vcd']} pins annotated, none left; the default figure: no set_power_activity, inputs at 0.1 transitions a clock period, propagated through the cells")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(drc + antenna)}")
# the larger of the two corners, with the VCD's activity, and at the default activity
print(f"power_uw = {max(power.values()) * 1e6:.4f}")
print(f"power_default_uw = {max(default.values()) * 1e6:.4f}")
print(f"power_annotated_pins = {annotation['vcd']}")
EOF
