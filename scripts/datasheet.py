#!/usr/bin/env python3
"""bansar datasheet from a sign-off run's values."""
import csv
import fnmatch
import json
import math
import re
import statistics
import subprocess
import struct
import sys
import tomllib
import zlib
from pathlib import Path

import netlists

CONFIG = Path("signoff/bansar.toml")
PENDING = Path("signoff/pending")
TEMPLATE = Path("scripts/datasheet.md.in")
DOC = Path("doc")
TESTBENCH = Path("benches/lib/testbench.sp")
CLOCKED_DECKS = [Path("benches/convert.sp"), Path("benches/wakeup.sp")]
CROSSINGS = DOC / "crossings.md"
OVERRANGE = DOC / "overrange.md"
MODEL_FIGURES = ["model_spectrum.png", "model_linearity.png"]
USAGE = "usage: datasheet.py VALUES_CSV RUN [OUTPUT]"


def fail(message):
    sys.exit(f"datasheet: {message}")


# The configuration, open items, decks and crossings page are read as they were at the run's
# commit, so that an older run is judged against its own rows.
revision = None


def read_text(path):
    if revision is None:
        return Path(path).read_text()
    shown = subprocess.run(["git", "show", f"{revision}:{path}"], capture_output=True, text=True)
    if shown.returncode != 0:
        fail(f"{path} is not in commit {revision}")
    return shown.stdout


def run_revision(run):
    """The commit a run's name gives, or None for a run of the working tree."""
    match = re.search(r"\bat (?:commit )?([0-9a-f]{7,40})\b(.*)$", run)
    if not match or "uncommitted" in match.group(2):
        return None
    found = subprocess.run(["git", "rev-parse", "--verify", "--quiet", match.group(1) + "^{commit}"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        fail(f"the run names commit {match.group(1)}, which this repository does not have")
    return match.group(1)


# configuration and open items

def load_config(path):
    """Corners, rows and benches of a configuration and the files it includes, rows marked locked or own."""
    data = tomllib.loads(read_text(path))
    corners, rows, benches = [], [], []
    if "include" in data:
        corners, rows, benches = load_config(data["include"])
        for row in rows:
            row["locked"] = True
    corners += data.get("corner", [])
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    benches += data.get("bench", [])
    return corners, rows, benches


def load_pending():
    entries = []
    for line in read_text(PENDING).splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            entries.append((key, reason.strip()))
    return entries


def pending_reason(row, entries):
    """The reason a row is open: its own entry, or one for the bench that measures it."""
    bench = row["figure"].split(".")[0]
    for key, reason in entries:
        if fnmatch.fnmatchcase(f"bansar:spec:{row['name']}", key):
            return reason
    for key, reason in entries:
        if key == bench:
            return reason
    return None


# values

def read_values(path):
    if not path.is_file():
        fail(f"{path} is missing")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{path} does not have the columns row,where,value,unit,netlist")
        values = {}
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                number = math.nan
            if not math.isfinite(number):
                fail(f"{path}: row {line['row']} at '{line['where']}' has no number ('{line['value']}')")
            found = values.setdefault(line["row"], [])
            if any(where == line["where"] for where, _, _ in found):
                fail(f"{path}: row {line['row']} has two values at '{line['where']}'")
            found.append((line["where"], number, line["unit"]))
    return values


def expected_wheres(row, corner_names):
    """Every place a row must have a value: its corners, each sample, or each corner's statistic."""
    if row["figure"].split(".")[-1] in ("area_um2", "width_um", "height_um"):
        return None
    corners = row.get("corners", corner_names)
    samples = row.get("samples")
    if samples and row.get("statistic"):
        return [f"{c}, {row['statistic']} of {samples} samples" for c in corners]
    if samples:
        return [f"{c} sample {k}" for c in corners for k in range(1, samples + 1)]
    return list(corners)


def check_row(row, found, corner_names):
    """The row's values in order of the expected places; a missing one is an error."""
    wheres = expected_wheres(row, corner_names)
    if wheres is None:
        if len(found) != 1:
            fail(f"row {row['name']} has {len(found)} values, one expected")
        return found
    by_where = {where: (where, value, unit) for where, value, unit in found}
    missing = [w for w in wheres if w not in by_where]
    if missing:
        fail(f"row {row['name']} has no value at {', '.join(missing)}")
    extra = [w for w in by_where if w not in wheres]
    if extra:
        fail(f"row {row['name']} has values at unexpected places: {', '.join(extra)}")
    return [by_where[w] for w in wheres]


# formatting

def number(value):
    if value == 0:
        return "0"
    text = f"{value:.3g}"
    if "e" in text:
        text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts) if parts else "reported"
    marks = [mark for mark, on in [("own", not row["locked"]), ("stretch", row.get("stretch"))] if on]
    return text + (f" ({', '.join(marks)})" if marks else "")


def short_corner(where):
    return where.split(",")[0].replace("tt sample", "sample")


def corners_text(corners, corner_names):
    if list(corners) == list(corner_names):
        return "all corners"
    return ", ".join(corners)


def conditions(row, corner_names, benches):
    corners = row.get("corners", corner_names)
    if "no_corners" in benches.get(row["figure"].split(".")[0], {}):
        return "logic, no analog corner"
    samples = row.get("samples")
    if samples and row.get("statistic"):
        return f"{row['statistic']} of {samples} mismatch samples, {corners_text(corners, corner_names)}"
    if samples:
        return f"{samples} mismatch samples at {corners_text(corners, corner_names)}, typical is their median"
    if expected_wheres(row, corner_names) is None:
        return "drawn core"
    if len(corners) == 1:
        return f"{corners[0]} only"
    return corners_text(corners, corner_names)


def min_typ_max(row, found):
    """Min, typical and max cells: min and max name the corner or sample that gave them."""
    values = [v for _, v, _ in found]
    if row.get("samples") and not row.get("statistic"):
        low = min(found, key=lambda f: f[1])
        high = max(found, key=lambda f: f[1])
        return (f"{number(low[1])} ({short_corner(low[0])})", number(statistics.median(values)),
                f"{number(high[1])} ({short_corner(high[0])})")
    if len(found) == 1:
        where = found[0][0].split(",")[0]
        text = number(found[0][1])
        if where == "tt" or expected_wheres(row, []) is None:
            return "–", text, "–"
        if "max" in row:
            return "–", "–", f"{text} ({where})"
        return f"{text} ({where})", "–", "–"
    typical = [v for w, v, _ in found if w.split(",")[0] == "tt"]
    low = min(found, key=lambda f: f[1])
    high = max(found, key=lambda f: f[1])
    if low[1] == high[1]:
        return f"{number(low[1])} (all)", number(typical[0]) if typical else "–", f"{number(high[1])} (all)"
    return (f"{number(low[1])} ({short_corner(low[0])})",
            number(typical[0]) if typical else "–",
            f"{number(high[1])} ({short_corner(high[0])})")


# where each row comes from

def netlist_source(spec_dir, bench):
    """'comparator extracted; bias, srlatch schematic' from the run's own cells.spice."""
    found = netlists.netlist_source(spec_dir, bench)
    if found is None:
        fail(f"{spec_dir / bench} holds no cells.spice, so the netlist of bench {bench} is unknown")
    return found


def source(row, found, spec_dir, benches, cells):
    bench = row["figure"].split(".")[0]
    if bench in cells:
        return f"{bench} layout"
    config = benches.get(bench)
    if config is None:
        fail(f"row {row['name']} has values but {CONFIG} has no bench {bench}")
    if "command" in config and "cell" in config:
        where = "in each sample" if row.get("samples") else "at the corner"
        return f"model, its parameters from block simulations {where}"
    if bench == "logic_flow":
        return "logic, OpenROAD flow"
    if "command" in config:
        return "logic, RTL in Icarus"
    netlist = netlist_source(spec_dir, bench)
    return netlist or "logic, RTL in ngspice"


# PNG records

def png_text(path):
    """The text chunks of a PNG (tEXt, zTXt, iTXt) as a dictionary."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        fail(f"{path} is not a PNG")
    text, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        offset += 12 + length
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            text[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            text[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            compressed, rest = rest[0], rest[2:]
            _, _, rest = rest.partition(b"\0")
            _, _, value = rest.partition(b"\0")
            text[key.decode("latin-1")] = (zlib.decompress(value) if compressed else value).decode("utf-8")
    return text


def figure_record(name):
    path = DOC / name
    if not path.is_file():
        fail(f"{path} is missing")
    text = png_text(path)
    for key in ["Title", "Source"]:
        if key not in text:
            fail(f"{path} does not record its {key.lower()}")
    return text


def comp_delay_figure(text):
    data = json.loads(text["Comment"])
    overdrive = data["overdrive_mv"]
    lines = ["| corner | " + " | ".join(f"{number(v)} mV" for v in overdrive) + " |",
             "|---|" + "---|" * len(overdrive)]
    for corner in data["corners"]:
        delays = data["delay_ns"][corner]
        if len(delays) != len(overdrive):
            fail("doc/comp_delay.png records a corner without every overdrive")
        lines.append(f"| {corner} | " + " | ".join(f"{number(v)} ns" for v in delays) + " |")
    return "\n".join(lines)


def wakeup_figure(text):
    data = json.loads(text["Comment"])
    first = int(data["first_good_conversion"])
    return (f"In this run conversion {first} is the first within 2 LSB of the settled code "
            f"{int(data['settled_code'])}, its DRDY {number(1e3 * data['t_wake_us'])} ns after PD falls.")


def figure(name):
    text = figure_record(name)
    if name in ("comp_delay.png", "wakeup.png") and "Comment" not in text:
        fail(f"{DOC / name} does not record its plotted figures")
    caption = f"{text['Title'][0].upper()}{text['Title'][1:]}, from {text['Source']}."
    block = f"![{text['Title']}]({name})\n\n{caption}"
    if name == "comp_delay.png":
        block += "\n\n" + comp_delay_figure(text)
    if name == "wakeup.png":
        block += " " + wakeup_figure(text)
    return block


def model_figures(rows, entries):
    present = [name for name in MODEL_FIGURES if (DOC / name).is_file()]
    if present:
        return "\n\n".join(figure(name) for name in present)
    sndr = next((r for r in rows if r["name"] == "sndr"), None)
    reason = pending_reason(sndr, entries) if sndr else None
    return ((f"Not made yet: {reason}. " if reason else "Not made yet. ")
            + "The spectrum of the model's sine for the SNDR row goes in model_spectrum.png and "
            "the DNL and INL of every code in model_linearity.png, both beside this page, each "
            "made from the model's bench by a script that records its run in the PNG.")


# bench conditions

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"\{?\s*([0-9.]+(?:e-?\d+)?)([fpnumk]?)\s*(?:\+\s*0\s*)?\}?", text.strip(), re.I)
    if not match:
        fail(f"'{text}' is not a plain SPICE value")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1)


def element(deck, name):
    for line in read_text(deck).splitlines():
        words = line.split()
        if words and words[0].upper() == name.upper():
            return words
    fail(f"{deck} has no {name}")


def parameter(deck, name):
    for line in read_text(deck).splitlines():
        match = re.match(rf"^\.param\s+{name}\s*=\s*(.+)$", line.strip(), re.I)
        if match:
            return spice_number(match.group(1))
    fail(f"{deck} has no parameter {name}")


def clock_edges(deck):
    words = element(deck, "VCLK")
    line = " ".join(words[3:])
    match = re.match(r"pulse\s*\(\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line, re.I)
    if not match:
        fail(f"{deck}: VCLK is not a pulse source")
    return spice_number(match.group(4)), spice_number(match.group(5))


def crossing_common_modes():
    """Input common modes run at the range crossings, with the commit that made that page."""
    text = read_text(CROSSINGS)
    made = re.search(r"^Made at commit (\w+)\.", text, re.M)
    if not made:
        fail(f"{CROSSINGS} does not name the commit that made it")
    runs = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 7:
            continue
        match = re.search(r"^(\w+), input common mode ([0-9.]+) V$", cells[1])
        if match and cells[0] == "convert":
            if not cells[5].startswith("met"):
                fail(f"{CROSSINGS}: convert at {cells[1]} is not met")
            runs.setdefault(float(match.group(2)), set()).add(match.group(1))
    if not runs:
        fail(f"{CROSSINGS} has no whole-converter run at another input common mode")
    return runs, made.group(1)


def unit(value, base):
    for scale, prefix in [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]:
        if abs(value) < scale * 1000:
            return f"{number(value / scale)} {prefix}{base}"
    return f"{number(value)} {base}"


def bench_conditions(corners):
    bench = TESTBENCH
    rin = spice_number(element(bench, "RINP")[3])
    rinn = spice_number(element(bench, "RINN")[3])
    rvref = spice_number(element(bench, "RVREF")[3])
    cvref = spice_number(element(bench, "CVREF")[3])
    iref = spice_number(element(bench, "IIREF")[3])
    iref_supply = spice_number(element(bench, "VIREFSUP")[3])
    rclk = spice_number(element(bench, "RCLK")[3])
    cclk = spice_number(element(bench, "CCLK")[3])
    rpd = spice_number(element(bench, "RPD")[3])
    cpd = spice_number(element(bench, "CPD")[3])
    cout = spice_number(element(bench, "CD0")[3])
    vrefs = {c["params"]["vref"] for c in corners}
    if len(vrefs) != 1:
        fail("the corners do not share one VREF")
    edges = {clock_edges(deck) for deck in CLOCKED_DECKS}
    if len(edges) != 1:
        fail("the whole-converter benches do not share one clock edge")
    rise, fall = edges.pop()
    common = {parameter(deck, "vcm") for deck in CLOCKED_DECKS}
    if len(common) != 1:
        fail("the whole-converter benches do not share one input common mode")
    crossing_runs, crossing_commit = crossing_common_modes()
    corner_sets = {tuple(sorted(c)) for c in crossing_runs.values()}
    if len(corner_sets) == 1:
        crossing_text = (" and ".join(number(v) for v in sorted(crossing_runs))
                         + f" V at {' and '.join(corner_sets.pop())}")
    else:
        crossing_text = " and ".join(
            f"{number(v)} V at {' and '.join(sorted(crossing_runs[v]))}" for v in sorted(crossing_runs))
    rows = [
        ("input source", f"{unit(rin, 'ohm')} on INP and {unit(rinn, 'ohm')} on INN, each side from an ideal source"),
        ("input common mode", f"{number(common.pop())} V at every corner; also {crossing_text} "
                              f"in the range crossings at commit {crossing_commit} (Range crossings)"),
        ("VREF", f"{number(vrefs.pop())} V through {unit(rvref, 'ohm')}, with {unit(cvref, 'F')} "
                 f"of decoupling at the pin"),
        ("IREF", f"{unit(iref, 'A')} from a source on its own {number(iref_supply)} V supply"),
        ("CLK", f"{unit(rise, 's')} rise, {unit(fall, 's')} fall, through {unit(rclk, 'ohm')} "
                f"with {unit(cclk, 'F')} at the pin"),
        ("PD", f"through {unit(rpd, 'ohm')} with {unit(cpd, 'F')} at the pin"),
        ("DOUT, DRDY", f"{unit(cout, 'F')} each"),
    ]
    lines = ["| item | in the converter's benches |", "|---|---|"]
    lines += [f"| {item} | {text} |" for item, text in rows]
    return "\n".join(lines)


def markdown_tables(text):
    """Each table of a page as a list of rows, each a list of cells, the header row first."""
    tables, current = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if set("".join(cells)) <= set("-"):
                continue
            if current is None:
                current = []
                tables.append(current)
            current.append(cells)
        else:
            current = None
    return tables


def over_range():
    """The datasheet's account of inputs past full scale, from the over-range record's page."""
    # the page names its own run, which need not be the sign-off run's commit
    text = OVERRANGE.read_text()
    made = re.search(r"^Made at commit (\w+)( with uncommitted changes)?\.", text, re.M)
    if not made:
        fail(f"{OVERRANGE} does not name the commit that made it")
    if made.group(2):
        fail(f"{OVERRANGE} was made with uncommitted changes, so no commit names its run")
    tables = markdown_tables(text)
    if len(tables) != 2 or len(tables[0]) < 2 or len(tables[1]) < 2:
        fail(f"{OVERRANGE} does not have its two tables, the converter's and the held sample's")

    def rows(table, columns):
        found = []
        for cells in table[1:]:
            if len(cells) != columns:
                fail(f"{OVERRANGE}: a row has {len(cells)} cells, {columns} expected")
            try:
                found.append([cells[0]] + [float(c) for c in cells[1:]])
            except ValueError:
                fail(f"{OVERRANGE}: a row of {cells[0]} holds a cell that is not a number")
        return found

    converter = rows(tables[0], 10)
    held = rows(tables[1], 6)
    corners = [r[0] for r in converter]
    if sorted(corners) != sorted(r[0] for r in held):
        fail(f"{OVERRANGE}: its two tables are not of the same corners")

    def worst(table, column):
        row = max(table, key=lambda r: r[column])
        return row[column], row[0]

    unclamped = sum(r[2] for r in converter)
    in_progress, in_progress_corner = worst(converter, 3)
    after, after_corner = worst(converter, 4)
    excursion, excursion_corner = worst(converter, 7)
    low = min(r[8] for r in converter)
    high = max(r[9] for r in converter)
    shift_row = max(held, key=lambda r: abs(r[3]))
    shift, shift_10, shift_corner = abs(shift_row[3]), abs(shift_row[2]), shift_row[0]
    low_side = max(abs(r[4]) for r in held)
    high_side = max(abs(r[5]) for r in held)
    clamp = ("Every input past full scale gave code 0 or 1023 at every corner: the code clamps."
             if unclamped == 0 else
             f"{int(unclamped)} of the inputs past full scale did not give code 0 or 1023.")
    affected = "{} by up to {} LSB ({})"
    next_text = ("is not affected" if after == 0 else affected.format("errs", number(after), after_corner))
    progress_text = ("is not affected" if in_progress == 0 else
                     affected.format("errs", number(in_progress), in_progress_corner))
    lines = [
        "The input range is 2 VREF peak-to-peak differential, each side from 0 to VREF about a",
        "common mode of VREF/2, and every figure of this page holds within it. Inputs up to 20 %",
        "past full scale were converted on transistors at every corner, each followed by an",
        f"ordinary input; at the pins, behind the benches' source resistance, a side went from",
        f"{number(low)} to {number(high)} V. {clamp} TOP and the bridge nodes went at most",
        f"{number(excursion)} mV past VSS or VDDA ({excursion_corner}). The conversion after an",
        f"input past full scale {next_text}.",
        "",
        f"The conversion in progress when an input goes past full scale {progress_text}. A side",
        "below VSS gives the NMOS of its off sampling switches, whose gates sit on VSS, a positive",
        "gate-source voltage, and each passes a current from its held bottom plate to the pin,",
        "which only the plate's driver holds. At 20 % past full scale the side past VREF moved",
        f"its top by at most {number(high_side)} mV, against {number(low_side)} mV for the side",
        f"below VSS. A held sample moves by {number(shift_10)} LSB at 10 % and {number(shift)} LSB",
        f"at 20 % past full scale ({shift_corner}, every sampled plate on VREF, the worst case).",
        "Keep each input at or above VSS while a conversion that matters is in progress (Design",
        "failures, section Whole converter).",
        "",
        "| corner | inputs past full scale not clamped | conversion in progress, largest error (LSB) | "
        "conversion after, largest error (LSB) | TOP and bridge nodes past a rail (mV) | "
        "held sample moved, 20 % past (LSB) |",
        "|---|---|---|---|---|---|",
    ]
    shifts = {r[0]: abs(r[3]) for r in held}
    for r in converter:
        lines.append(f"| {r[0]} | {int(r[2])} | {number(r[3])} | {number(r[4])} | {number(r[7])} | "
                     f"{number(shifts[r[0]])} |")
    lines += ["", f"From `make overrange` at commit {made.group(1)} (Inputs past full scale)."]
    return "\n".join(lines)


def corner_table(corners):
    lines = ["| corner | devices | VDD, VDDA | temperature | resistors, capacitors |", "|---|---|---|---|---|"]
    for c in corners:
        passives = c.get("res", "typical")
        lines.append(f"| {c['name']} | {c['process']} | {number(c['vdd'])} V | {number(c['temp'])} C | {passives} |")
    return "\n".join(lines)


# the page

def row_table(names, rows, values, entries, spec_dir, benches, cells, corner_names):
    lines = ["| parameter | min | typ | max | unit | limit | conditions | source |",
             "|---|---|---|---|---|---|---|---|"]
    for name in names:
        row = rows.get(name)
        if row is None:
            fail(f"the template names row {name}, which {CONFIG} does not have")
        about = row.get("about", name)
        about = about[0].upper() + about[1:]
        unit_text = row.get("unit", "") or "–"
        reason = pending_reason(row, entries)
        if name not in values:
            if reason is None:
                fail(f"row {name} is missing from the values and is not in {PENDING}")
            lines.append(f"| {about} | – | not measured | – | {unit_text} | {limit_text(row)} | "
                         f"{conditions(row, corner_names, benches)} | open: {reason} |")
            continue
        found = check_row(row, values[name], corner_names)
        units = {u for _, _, u in found}
        if units != {row.get("unit", "")}:
            fail(f"row {name} is in {', '.join(sorted(units))}, not '{row.get('unit', '')}'")
        low, typical, high = min_typ_max(row, found)
        lines.append(f"| {about} | {low} | {typical} | {high} | {unit_text} | {limit_text(row)} | "
                     f"{conditions(row, corner_names, benches)} | {source(row, found, spec_dir, benches, cells)} |")
    return "\n".join(lines)


def single_value(row, values, entries):
    if row["name"] not in values:
        if pending_reason(row, entries) is None:
            fail(f"row {row['name']} is missing from the values and is not in {PENDING}")
        return "not measured"
    found = values[row["name"]]
    typical = [v for w, v, _ in found if w.split(",")[0] == "tt"] or [v for _, v, _ in found]
    if len(typical) != 1:
        fail(f"row {row['name']} has no single typical value")
    return f"{number(typical[0])} {row.get('unit', '')}".strip()


def run_figures(spec_dir):
    """The figures that the run recorded in its report.json, beside its spec folder: the goals'
    formulas of the rows' figures among them."""
    path = spec_dir.parent / "report.json"
    if not path.is_file():
        fail(f"{path} is missing, so the run's recorded figures are unknown")
    figures = json.loads(path.read_text()).get("figures")
    if not isinstance(figures, dict):
        fail(f"{path} holds no figures")
    return figures


def goal_value(figures, name, decibels=False):
    """A goal's figure from the run; decibels gives 10 log10 of a recorded power ratio."""
    value = figures.get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"the run recorded no figure {name} (a [[goal]] of {CONFIG})")
    if decibels:
        if value <= 0:
            fail(f"the run's figure {name} is {value}, not a positive ratio")
        return number(10 * math.log10(value))
    return number(value)


def current_rows():
    global revision
    kept, revision = revision, None
    try:
        return load_config(CONFIG)[1]
    finally:
        revision = kept


def main(values_path, run, output="doc/datasheet.md"):
    global revision
    revision = run_revision(run)
    corners, row_list, bench_list = load_config(CONFIG)
    corner_names = [c["name"] for c in corners]
    rows = {r["name"]: r for r in row_list}
    benches = {b["name"]: b for b in bench_list}
    cells = {c["name"] for c in tomllib.loads(read_text(CONFIG)).get("cell", [])}
    entries = load_pending()
    values = read_values(Path(values_path))
    spec_dir = Path(values_path).parent
    unknown = [name for name in values if name not in rows]
    if unknown:
        fail(f"{values_path} has rows that {CONFIG} does not: {', '.join(unknown)}")

    template = TEMPLATE.read_text()
    placed = re.findall(r"\{\{rows: ([^}]*)\}\}", template)
    named = [n.strip() for group in placed for n in group.split(",")]
    current = {r["name"] for r in current_rows()}
    unknown = [n for n in named if n not in rows and n not in current]
    if unknown:
        fail(f"the template names rows that no configuration has: {', '.join(unknown)}")
    left_out = [n for n in rows if n not in named]
    twice = sorted({n for n in named if named.count(n) > 1})
    if left_out or twice:
        fail(f"the template leaves out {', '.join(left_out) or 'no row'} and names "
             f"{', '.join(twice) or 'no row'} twice")

    def fill(match):
        kind, _, argument = match.group(1).partition(":")
        argument = argument.strip()
        if kind == "run":
            return f"`{run}`"
        if kind == "rows":
            # a row added after the run is left out of that run's page
            names = [n.strip() for n in argument.split(",") if n.strip() in rows]
            return row_table(names, rows, values, entries, spec_dir, benches, cells, corner_names)
        if kind == "value":
            return single_value(rows[argument], values, entries)
        if kind == "goal":
            return goal_value(run_figures(spec_dir), argument)
        if kind == "goal_db":
            return goal_value(run_figures(spec_dir), argument, decibels=True)
        if kind == "figure":
            return figure(argument)
        if kind == "model_figures":
            return model_figures(row_list, entries)
        if kind == "corners":
            return corner_table(corners)
        if kind == "bench_conditions":
            return bench_conditions(corners)
        if kind == "over_range":
            return over_range()
        fail(f"the template has an unknown field {match.group(0)}")

    page = re.sub(r"\{\{([^}]*)\}\}", fill, template)
    Path(output).write_text(page)
    print(f"{output}: from {run}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(USAGE)
    main(*sys.argv[1:])
