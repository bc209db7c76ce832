#!/usr/bin/env python3
"""Known answers and bad inputs for the array's unit count and the over-range page."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CAP_UNITS = ROOT / "scripts" / "cap_units.py"
OVERRANGE = ROOT / "scripts" / "overrange.py"

SCHEMATIC = """* two bits and a dummy
.subckt arr TOP B1 B0 VSS
XC1_0 TOP B1 cap_cmim w=4u l=4u
XC1_1 TOP B1 cap_cmim w=4u l=4u
XC0_0 TOP B0 cap_cmim w=4u l=4u
XD0 VSS VSS cap_cmim w=4u l=4u
.ends
"""


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT)


class CapUnits(unittest.TestCase):
    def check(self, extracted, ok):
        with tempfile.TemporaryDirectory() as folder:
            schematic_path = Path(folder) / "arr.sp"
            extracted_path = Path(folder) / "arr.spice"
            schematic_path.write_text(SCHEMATIC)
            if extracted is not None:
                extracted_path.write_text(extracted)
            result = run(CAP_UNITS, schematic_path, extracted_path)
        self.assertEqual(result.returncode == 0, ok, result.stdout + result.stderr)
        return result

    def test_same_units_in_another_order(self):
        extracted = "\n".join(reversed(SCHEMATIC.splitlines()[2:6])).replace("XC", "X")
        result = self.check(extracted + "\nCw1 TOP VSS 1f\n", True)
        self.assertIn("cap_units_pairs_differing = 0", result.stdout)

    def test_unit_missing(self):
        result = self.check(SCHEMATIC.replace("XC1_1 TOP B1 cap_cmim w=4u l=4u\n", ""), False)
        self.assertIn("cap_units_pairs_differing = 1", result.stdout)

    def test_unit_on_the_next_bit(self):
        result = self.check(SCHEMATIC.replace("XC1_1 TOP B1", "XC1_1 TOP B0"), False)
        self.assertIn("cap_units_pairs_differing = 2", result.stdout)

    def test_unit_of_another_size(self):
        self.check(SCHEMATIC.replace("XC0_0 TOP B0 cap_cmim w=4u l=4u",
                                     "XC0_0 TOP B0 cap_cmim w=4u l=4.1u"), False)

    def test_two_units_in_one_device(self):
        text = SCHEMATIC.replace("XC1_1 TOP B1 cap_cmim w=4u l=4u\n", "")
        text = text.replace("XC1_0 TOP B1 cap_cmim w=4u l=4u", "XC1_0 TOP B1 cap_cmim w=4u l=4u m=2")
        self.check(text, False)

    def test_continuation_line(self):
        text = SCHEMATIC.replace("XC0_0 TOP B0 cap_cmim w=4u l=4u", "XC0_0 TOP B0 cap_cmim\n+ w=4u l=4u")
        self.check(text, True)

    def test_missing_netlist(self):
        self.check(None, False)

    def test_netlist_without_units(self):
        self.check("* nothing\n.subckt arr TOP VSS\nR1 TOP VSS 1k\n.ends\n", False)


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CELLS = "* The cells of bench overrange\n* comparator, extracted by Magic\n* cdac_array, extracted by Magic\n* bias\n"


def overrange_log(error_at=None, garble=False):
    lines = []
    for k in range(1, 19):
        place = ["in progress", "past full scale", "after"][k % 3]
        ideal = 100 + k
        code = ideal + (1 if k == error_at else 0)
        extra = ", -0.1 V and 1.1 V" if place == "past full scale" else ""
        lines.append(f"input {k} {place}{extra}: ideal {ideal}, code {code}")
    figures = {"clamp_errors": 0, "in_progress_error_lsb": 1 if error_at else 0,
               "next_error_lsb": 0, "node_excursion_mv": 12.5, "node_max_v": 1.21,
               "node_min_v": -0.0125, "input_min_v": -0.2, "input_max_v": 1.2}
    lines += [f"{name} = {value}" for name, value in figures.items()]
    if garble:
        lines[-1] = "input_max_v = 1.2.3"
    return "\n".join(lines) + "\n"


def hold_leak_log():
    figures = {"lsb_mv": 1.7, "shift_10pct_lsb": 0.01, "shift_20pct_lsb": 0.06,
               "topp_shift_20pct_mv": 0.1, "topn_shift_20pct_mv": 0.0}
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


class OverrangePage(unittest.TestCase):
    def make(self, folder, corners=CORNERS, error=None, garble=None):
        out = Path(folder) / "out"
        for corner in corners:
            for bench, text in (("overrange", overrange_log(error_at=4 if corner == error else None,
                                                          garble=corner == garble)),
                                ("hold_leak", hold_leak_log())):
                log = out / "spec" / bench / corner / "run.log"
                log.parent.mkdir(parents=True, exist_ok=True)
                log.write_text(text)
                (log.parent / "cells.spice").write_text(CELLS)
        return out

    def page(self, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            out = self.make(folder, **kwargs)
            page = Path(folder) / "page.md"
            result = run(OVERRANGE, page, out)
            text = page.read_text() if page.exists() else ""
        return result, text

    def test_every_corner(self):
        result, text = self.page(error="ff_hot")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| ff_hot | 1.32 | 0 | 1 | 0 | 1.21 | -0.0125 | 12.5 | -0.2 | 1.2 |", text)
        self.assertIn("| tt | 1.2 | 0 | 0 | 0 |", text)
        self.assertIn("Netlists simulated: comparator, cdac_array extracted; bias schematic.", text)
        self.assertIn("- ff_hot, input 4 (past full scale): ideal 104, code 105", text)
        self.assertNotIn("- tt, input", text)

    def test_a_corner_missing(self):
        result, _ = self.page(corners=CORNERS[:3])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ff_hot", result.stderr)

    def test_no_netlist_record(self):
        with tempfile.TemporaryDirectory() as folder:
            out = self.make(folder)
            for cells in out.glob("spec/*/*/cells.spice"):
                cells.unlink()
            result = run(OVERRANGE, Path(folder) / "page.md", out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cells.spice", result.stderr)

    def test_a_garbled_figure(self):
        result, _ = self.page(garble="ss_hot")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("input_max_v", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=1)
