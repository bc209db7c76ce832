#!/usr/bin/env python3
"""The over-range record's page from its runs (make overrange): Inputs past full scale.

Usage: overrange.py PAGE OUT [OUT ...], each OUT a folder that `signoff sim
benches/overrange.toml overrange hold_leak --out OUT` wrote; every corner must be in one of them.
"""
import re
import sys
from pathlib import Path

from made_at import made_at
from netlists import netlist_source

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BENCHES = {
    "overrange": ["clamp_errors", "in_progress_error_lsb", "next_error_lsb", "node_excursion_mv",
                  "node_max_v", "node_min_v", "input_min_v", "input_max_v"],
    "hold_leak": ["lsb_mv", "shift_10pct_lsb", "shift_20pct_lsb", "topp_shift_20pct_mv",
                  "topn_shift_20pct_mv"],
}
VDD = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
INPUT = re.compile(r"^input (\d+) (in progress|after|past full scale)(?:, (\S+) V and (\S+) V)?: "
                   r"ideal (\S+), code (\S+)\s*$")


def fail(message):
    sys.exit(f"ERROR overrange: {message}")


def read_run(log):
    """A run's figures and its conversions (index, place, ideal, code)."""
    figures, conversions = {}, []
    for line in log.read_text().splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{log}: {match.group(1)} is not a number ('{match.group(2)}')")
            continue
        match = INPUT.match(line)
        if match:
            conversions.append((int(match.group(1)), match.group(2),
                                int(float(match.group(5))), int(float(match.group(6)))))
    return figures, conversions


def find_log(outs, bench, corner):
    found = [out / "spec" / bench / corner / "run.log" for out in outs]
    found = [log for log in found if log.is_file()]
    if len(found) != 1:
        fail(f"{len(found)} runs of {bench} at {corner} under {', '.join(map(str, outs))}, one expected")
    return found[0]


def collect(outs):
    runs = {}
    for bench, names in BENCHES.items():
        for corner in CORNERS:
            log = find_log(outs, bench, corner)
            figures, conversions = read_run(log)
            missing = [name for name in names if name not in figures]
            if missing:
                fail(f"{log} printed no {', '.join(missing)}")
            if bench == "overrange" and len(conversions) != 18:
                fail(f"{log} lists {len(conversions)} conversions, 18 expected")
            runs[bench, corner] = (figures, conversions)
    return runs


def g(value):
    return f"{value:.4g}"


def page(runs, source):
    lines = [
        "# Inputs past full scale",
        "",
        "The over-range record, outside CI: `make overrange` runs two benches of",
        "benches/overrange.toml at every corner on transistors, `signoff sim benches/overrange.toml",
        "overrange hold_leak --corner tt,ss_cold,ss_hot,ff_hot -j 2 --samples 0` (or one corner at",
        "a time with `--corner CORNER -j 1`), and scripts/overrange.py writes this page from their",
        "logs.",
        "",
        f"Netlists simulated: {source}.",
        "",
        f"Made at commit {made_at()}.",
        "",
        "## The whole converter",
        "",
        "benches/overrange.sp converts six groups of three inputs (tests/cases/overrange_inputs.sp):",
        "an ordinary input at a code centre, one 5, 10 or 20 % past full scale on either side, and",
        "an ordinary input. Each input arrives half a conversion after the sampling instant before",
        "it, so an input past full scale takes one side below VSS and the other past VREF while",
        "the ordinary input before it is still being converted (the conversion in progress). Each",
        "code is judged against the ideal code of the input at its sampling instant, clamped to 0",
        "and 1023. TOP and the bridge nodes are watched over every conversion after the first",
        "sampling instant.",
        "",
        "| corner | VDDA (V) | codes past full scale not clamped | conversion in progress, largest error (LSB) | conversion after, largest error (LSB) | TOP and bridge nodes, highest (V) | lowest (V) | past a rail (mV) | inputs, lowest (V) | highest (V) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f, _ = runs["overrange", corner]
        lines.append(f"| {corner} | {g(VDD[corner])} | {int(f['clamp_errors'])} | {int(f['in_progress_error_lsb'])} | "
                     f"{int(f['next_error_lsb'])} | {g(f['node_max_v'])} | {g(f['node_min_v'])} | "
                     f"{g(f['node_excursion_mv'])} | {g(f['input_min_v'])} | {g(f['input_max_v'])} |")
    lines += ["", "Conversions whose code is not the ideal one:", ""]
    erred = False
    for corner in CORNERS:
        _, conversions = runs["overrange", corner]
        for index, place, ideal, code in conversions:
            if code != ideal:
                erred = True
                lines.append(f"- {corner}, input {index} ({place}): ideal {ideal}, code {code}")
    if not erred:
        lines.append("- none")
    lines += [
        "",
        "## A held sample while an input is past a rail",
        "",
        "benches/hold_leak.sp holds a full-scale sample with every sampled P plate on VREF and",
        "every N plate on VSS, and steps INP to 0 V and then 50 and 100 mV below VSS (10 and 20 %",
        "past full scale about the 0.5 V common mode) while INN steps to VREF and as far past it.",
        "The shift of TOPP - TOPN is referred to the input in LSB (one LSB is 1/256 of TOPP's step",
        "when DP9 falls).",
        "",
        "| corner | one LSB at the tops (mV) | shift, 10 % past (LSB) | shift, 20 % past (LSB) | TOPP's shift, 20 % past (mV) | TOPN's shift, 20 % past (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f, _ = runs["hold_leak", corner]
        lines.append(f"| {corner} | {g(f['lsb_mv'])} | {g(f['shift_10pct_lsb'])} | {g(f['shift_20pct_lsb'])} | "
                     f"{g(f['topp_shift_20pct_mv'])} | {g(f['topn_shift_20pct_mv'])} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    outs = [Path(a) for a in argv[2:]]
    sources = {netlist_source(out / "spec", "overrange") for out in outs} - {None}
    if len(sources) != 1:
        fail(f"the runs name {len(sources)} sets of netlists in their cells.spice, one expected")
    text = page(collect(outs), sources.pop())
    Path(argv[1]).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
