#!/usr/bin/env python3
"""Range crossings: run each block's shortest bench once at every crossing, then tabulate.

Usage: crossings.py run [JOBS [BENCH]] | table OUTPUT
"""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from made_at import made_at

CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")

# process, supply and temperature crossings
SUPPLY_TEMP = [
    ("ss, 1.32 V, -40 C", "ss_cold", ["vdd=1.32"]),
    ("ff, 1.08 V, 85 C", "ff_hot", ["vdd=1.08"]),
    ("ff, 1.32 V, -40 C", "ff_hot", ["temp=-40"]),
    ("ss devices, bcs passives, 1.08 V, -40 C", "ss_bcs", []),
    ("ff devices, wcs passives, 1.32 V, 85 C", "ff_wcs", []),
]
BLOCK_BENCHES = ["comp_delay", "bias_settle", "alpha", "sampling", "top_hold", "decision_hold"]

RUNS = [(bench, label, corner, at) for bench in BLOCK_BENCHES for label, corner, at in SUPPLY_TEMP]

# logic supply apart from the analog one
RUNS += [
    ("decision_hold", "ss, VDDA 1.08 V, VDD 1.32 V, -40 C", "ss_cold", ["vddl=1.32"]),
    ("decision_hold", "ff, VDDA 1.32 V, VDD 1.08 V, 85 C", "ff_hot", ["vddl=1.08"]),
    ("power_down", "ff, VDDA 1.32 V, VDD 1.08 V, 85 C", "ff_hot", ["vddl=1.08"]),
    ("power_down", "ff, VDDA 1.08 V, VDD 1.32 V, 85 C", "ff_hot", ["vdd=1.08", "vddl=1.32"]),
]

# input common mode 0.45 and 0.55 V
for corner in ["ss_cold", "ff_hot"]:
    for vcm in ["0.45", "0.55"]:
        RUNS.append(("convert", f"{corner}, input common mode {vcm} V", corner, [f"vcm={vcm}"]))
for corner in ["tt", "ss_cold", "ss_hot", "ff_hot"]:
    for vcm in ["0.45", "0.55"]:
        RUNS.append(("comp_delay", f"{corner}, input common mode {vcm} V", corner, [f"vcm={vcm}"]))


def run_id(bench, corner, at):
    return "_".join([bench, corner] + [a.replace("=", "_") for a in at])


def command(bench, corner, at):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
    for a in at:
        words += ["--at", a]
    return words


def run_one(entry):
    bench, _, corner, at = entry
    folder = OUT / run_id(bench, corner, at)
    words = command(bench, corner, at) + ["--out", str(folder)]
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = OUT / (run_id(bench, corner, at) + ".log")
    with open(log, "w") as f:
        status = subprocess.run(words, stdout=f, stderr=subprocess.STDOUT).returncode
    print(f"{run_id(bench, corner, at)}: exit {status}", flush=True)


def rows_of(entry):
    bench, _, corner, at = entry
    table = OUT / run_id(bench, corner, at) / "spec" / "table.md"
    if not table.exists():
        return None
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[7].startswith("not measured"):
            continue
        # --corner puts every row at the run's corner; a row held at typical alone stays out
        if "at typical" in cells[0] and corner != "tt":
            continue
        about, limit, worst, unit, _, _, _, status = cells[:8]
        rows.append((about, f"{limit} {unit}".strip(), f"{worst} {unit}".strip(), status))
    return rows


def used_share(limit, worst):
    """How much of its limit a figure uses: worst over an upper limit, a lower limit over worst."""
    words = limit.split()
    try:
        bound, value = float(words[2]), float(worst.split()[0])
    except (IndexError, ValueError):
        return None
    if words[:2] == ["at", "most"] and bound > 0:
        return value / bound
    if words[:2] == ["at", "least"] and value > 0:
        return bound / value
    return None


def table(output):
    lines = [
        "# Range crossings",
        "",
        "Each block's shortest bench was run once at the crossings that the specification's ranges",
        "allow, outside CI, on the schematic with estimated wire loads, by `make crossings`",
        "(scripts/crossings.py, which also wrote this page). The command of each run is given; every",
        "run also takes `--out build/crossings/NAME`. A row that reads 'did not run' failed to",
        "simulate, and its log is build/crossings/NAME.log.",
        "",
        f"Made at commit {made_at()}.",
        "",
        "| bench | crossing | figure | limit | result | status | command |",
        "|---|---|---|---|---|---|---|",
    ]
    missed = 0
    margins = []
    for entry in RUNS:
        bench, label, corner, at = entry
        cmd = " ".join(command(bench, corner, at)).replace(" -j 1", "")
        rows = rows_of(entry)
        if not rows:
            lines.append(f"| {bench} | {label} | | | did not run | failed | `{cmd}` |")
            missed += 1
            continue
        for about, limit, worst, status in rows:
            if not status.startswith("met"):
                missed += 1
            share = used_share(limit, worst)
            if share is not None:
                margins.append((share, bench, label, about))
            lines.append(f"| {bench} | {label} | {about} | {limit} | {worst} | {status} | `{cmd}` |")
    lines += ["", f"{len(RUNS)} runs; {missed} figures missed or did not run.", ""]
    tight = sorted(margins, reverse=True)[:3]
    if tight:
        lines.append("The figures closest to their limits:")
        lines.append("")
        for share, bench, label, about in tight:
            lines.append(f"- {bench} at {label}: {about}, at {100 * share:.0f} % of its limit.")
        lines.append("")
    Path(output).write_text("\n".join(lines))


def main(argv):
    if len(argv) >= 2 and argv[1] == "run":
        jobs = int(argv[2]) if len(argv) > 2 else 3
        runs = [e for e in RUNS if len(argv) < 4 or e[0] == argv[3]]
        with ThreadPoolExecutor(jobs) as pool:
            # the long converter runs first
            list(pool.map(run_one, sorted(runs, key=lambda e: e[0] != "convert")))
    elif len(argv) == 3 and argv[1] == "table":
        table(argv[2])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
