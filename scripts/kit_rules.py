#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of IHP SG13G2, measured on a GDS."""

import argparse
import math
import os
import re
import sys

RUN_ERROR = 2

# kit layer names, resolved through the kit's layer properties
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

LU_B_DISTANCE = 20.0

# wide-line spacing: figure, kit rule, layers, least space, wider than, run above (um)
WIDE_SPACE_RULES = [
    ("metal1_wide_space", "M1.e", ["metal1"], 0.22, 0.30, 1.0),
    ("metal1_very_wide_space", "M1.f", ["metal1"], 0.60, 10.0, 10.0),
    ("metal2_5_wide_space", "Mn.e", ["metal2", "metal3", "metal4", "metal5"], 0.24, 0.39, 1.0),
    ("metal2_5_very_wide_space", "Mn.f", ["metal2", "metal3", "metal4", "metal5"], 0.60, 10.0, 10.0),
    ("topmetal2_wide_space", "TM2.bR", ["topmetal2"], 5.0, 5.0, 50.0),
]

# sides of the polygon that stands in for a disc in the tie distance
DISC_SIDES = 256


class RunError(Exception):
    pass


def kit_layer_map():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"kit layer properties unreadable: {error}")
    sources = {}
    for name, source in re.findall(r"<name>\s*([^<\s]+)\s*</name>\s*<source>\s*([^<\s]+)\s*</source>", text):
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if match:
            sources[name] = (int(match.group(1)), int(match.group(2)))
    numbers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RunError(f"no layer {name} in {path}")
        numbers[key] = sources[name]
    return numbers


def load(db, gds_path, top_name):
    if not os.path.isfile(gds_path):
        raise RunError(f"no such file: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as error:
        raise RunError(f"unreadable layout {gds_path}: {error}")
    tops = list(layout.top_cells())
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RunError(f"no cell {top_name} in {gds_path}")
    elif len(tops) == 1:
        cell = tops[0]
    elif not tops:
        raise RunError(f"no cell in {gds_path}")
    else:
        names = ", ".join(sorted(top.name for top in tops))
        raise RunError(f"{len(tops)} top cells in {gds_path} ({names}): name one with --top")
    return layout, cell


def regions(db, layout, cell, numbers):
    found = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
            region.merge()
        found[key] = region
    if all(region.is_empty() for region in found.values()):
        raise RunError(f"cell {cell.name} has no shape on any checked layer")
    return found


def disc(db, radius):
    # Vertices sit on the circumscribed circle, so every point within the radius is covered and
    # a point at most radius * (1/cos(pi/n) - 1), 1.5 nm at 20 um, beyond it may be too.
    outer = radius / math.cos(math.pi / DISC_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / DISC_SIDES)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def um(layout, value):
    return value * layout.dbu


def box_text(layout, box):
    return (f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f})"
            f"-({um(layout, box.right):.3f}, {um(layout, box.top):.3f})")


def lu_b(db, layout, found):
    # derivations as in the kit's own deck: N+ is Activ outside pSD and nSD block, a tie is
    # Activ under pSD, both counted only in the p-well (outside NWell and PWell block)
    extent = db.Region(found["activ"].bbox()) + db.Region(found["nwell"].bbox())
    digisub = found["digisub"]
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent - found["pwell_block"] - found["nwell"] - digisub_edge
    nplus = found["activ"] - (found["psd"] + found["nsd_block"])
    ties = found["activ"] & found["psd"] & pwell
    nactive = (nplus & pwell).merged()

    reach = db.Region()
    if not ties.is_empty():
        reach = ties.minkowski_sum(disc(db, round(LU_B_DISTANCE / layout.dbu))).merged()

    count = 0
    for piece in nactive.each():
        far = db.Region(piece) - reach
        if far.is_empty():
            continue
        count += 1
        print(f"LU.b N+ at {box_text(layout, piece.bbox())}: {far.area() * layout.dbu ** 2:.3f} um2 "
              f"within {box_text(layout, far.bbox())} farther than {LU_B_DISTANCE:g} um from every tie")
    return count


def owner(polygons, edge):
    middle = edge.bbox().center()
    for index, polygon in enumerate(polygons):
        if polygon.bbox().contains(middle) and polygon.inside(middle):
            return index
    return -1


def overlap(edge, other):
    # length of other's projection onto edge that falls within edge
    length = edge.length()
    if length == 0:
        return 0.0
    dx = (edge.p2.x - edge.p1.x) / length
    dy = (edge.p2.y - edge.p1.y) / length
    ends = [(point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def on_wide(db, edge, other, wide_edges, run):
    for part in (db.Edges(edge) & wide_edges).each():
        if overlap(part, other) >= run:
            return True
    return False


def wide_space(db, layout, metal, layer, rule, space, width, run):
    # The wide part is the metal opened by half the width, as in the kit's own deck. The layer's
    # own space check (shielded, notches included) gives every close pair, and a pair counts when
    # one of its edges runs along a wide part over more than the run. A check of the metal
    # against its wide part instead lets an edge of a wide line shield its own copy, so two
    # wide lines would pass at any space.
    if metal.is_empty():
        return 0
    half = round(width / 2 / layout.dbu)
    least_run = round(run / layout.dbu) + 1
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    errors = metal.space_check(round(space / layout.dbu), min_projection=least_run)
    polygons = list(metal.each())
    pairs = {}
    for pair in errors.each():
        if not (on_wide(db, pair.first, pair.second, wide_edges, least_run)
                or on_wide(db, pair.second, pair.first, wide_edges, least_run)):
            continue
        first = owner(polygons, pair.first)
        second = owner(polygons, pair.second)
        key = (min(first, second), max(first, second))
        if key not in pairs:
            pairs[key] = pair

    for pair in pairs.values():
        run_length = min(pair.first.length(), pair.second.length())
        print(f"{rule} {layer} {um(layout, pair.distance()):.3f} um space, run {um(layout, run_length):.3f} um "
              f"at {box_text(layout, pair.bbox())}: least {space:g} um beside a line wider than {width:g} um")
    return len(pairs)


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        import klayout.db as db
    except ImportError as error:
        print(f"ERROR: no klayout module: {error}", file=sys.stderr)
        return RUN_ERROR

    try:
        numbers = kit_layer_map()
        layout, cell = load(db, arguments.gds, arguments.top)
        found = regions(db, layout, cell, numbers)
        counts = {"lu_b": lu_b(db, layout, found)}
        for figure, rule, layers, space, width, run in WIDE_SPACE_RULES:
            counts[figure] = sum(wide_space(db, layout, found[layer], LAYER_NAMES[layer].split(".")[0],
                                            rule, space, width, run)
                                 for layer in layers)
    except RunError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return RUN_ERROR

    for figure, count in counts.items():
        print(f"{figure}_violations = {count}")
    total = sum(counts.values())
    print(f"total_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
