"""Which blocks a bench simulated extracted and which as schematics, read from its run's cells.spice.

Shared by the datasheet writer and the README's results table writer.
"""
import re
from pathlib import Path

# cells.spice opens with '* The cells of bench NAME', then heads each cell with '* NAME' or
# '* NAME, extracted by ...'
CELL_HEADING = re.compile(r"^\* (\w+)(, extracted\b.*)?$")


def netlist_source(spec_dir, bench):
    """'comparator extracted; bias, srlatch schematic' from the bench's first run folder's
    cells.spice, '' when it lists no cell, or None when the bench has no run folder with one."""
    runs = sorted((Path(spec_dir) / bench).glob("*/cells.spice"))
    if not runs:
        return None
    extracted, schematic = [], []
    for line in runs[0].read_text().splitlines()[1:]:
        match = CELL_HEADING.match(line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)
