#!/usr/bin/env python3
"""MIM units of each net pair: the extracted array against its schematic, one device a unit."""

import collections
import re
import sys

USAGE = "usage: cap_units.py SCHEMATIC.sp EXTRACTED.spice"


def units(path):
    """cap_cmim devices of a netlist by (top plate, bottom plate, w, l); a device that is more
    than one unit (m, nx or ny above 1) is returned apart, since it hides mismatch draws"""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"ERROR cap_units: {path} unreadable: {error}")
    # SPICE continuation lines join the line before
    text = re.sub(r"\n\+", " ", text)
    counts = collections.Counter()
    grouped = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) < 4 or not words[0].upper().startswith("X") or "cap_cmim" not in words:
            continue
        top, bottom = words[1], words[2]
        params = dict(w.lower().split("=", 1) for w in words[4:] if "=" in w)
        size = (params.get("w", "?"), params.get("l", "?"))
        counts[(top, bottom) + size] += 1
        if any(params.get(key, "1") not in ("1", "1.0") for key in ("m", "nx", "ny")):
            grouped.append(words[0])
    if not counts:
        sys.exit(f"ERROR cap_units: no cap_cmim device in {path}")
    return counts, grouped


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    schematic, schematic_grouped = units(sys.argv[1])
    extracted, extracted_grouped = units(sys.argv[2])
    differ = 0
    for key in sorted(set(schematic) | set(extracted)):
        top, bottom, w, l = key
        mark = "" if schematic[key] == extracted[key] else "  <- differs"
        differ += bool(mark)
        print(f"{top}-{bottom} {w} x {l}: schematic {schematic[key]}, extracted {extracted[key]}{mark}")
    for name in schematic_grouped + extracted_grouped:
        print(f"{name}: one device of several units")
    print(f"cap_units_pairs_differing = {differ}")
    print(f"cap_units_grouped_devices = {len(schematic_grouped) + len(extracted_grouped)}")
    if differ or schematic_grouped or extracted_grouped:
        sys.exit("ERROR cap_units: the extracted array does not keep one device a unit as its schematic")


main()
