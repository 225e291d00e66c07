"""Tests of the slice load bench: known capacitances through ngspice, its output parsing, missing files."""

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import slice_loads  # noqa: E402
from benches.slice_loads import LoadError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = {"precharge_b": 9, "select0": 2, "select0_b": 3, "select1": 4, "select1_b": 5,
         "write_enable": 6, "fire": 10, "latch": 7, "calibrate": 1}


def output(values):
    return "".join(f"@@load {name} {value}\n" for name, value in values.items())


class SliceLoadsTest(unittest.TestCase):
    def test_known_capacitances(self):
        # each line's own cap comes back, and fire's 5 fF against a node that moves the
        # other way comes back as 10 fF, so a factor of 2 or a swapped window shows
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "build/extracted").mkdir(parents=True)
            shutil.copy(CASES / "slice_loads_known.spice", root / "build/extracted/column_slice.spice")
            loads = slice_loads.run("extracted", root / "run", root)
        for name, value in KNOWN.items():
            self.assertAlmostEqual(loads[name], value, delta=0.02 * value, msg=name)

    def test_parse_sign_and_swing(self):
        # charge comes out negative on a rising input and positive on a falling one
        text = output({name: (-1 if active > idle else 1) * KNOWN[name] * 1.2e-15
                       for name, (idle, active) in slice_loads.INPUTS.items()})
        loads = slice_loads.parse("noise\n" + text)
        for name, value in KNOWN.items():
            self.assertAlmostEqual(loads[name], value, places=6)

    def test_parse_refuses_missing_garbled_and_repeated(self):
        values = {name: "-1.2e-15" for name in slice_loads.INPUTS}
        partial = dict(values)
        del partial["fire"]
        with self.assertRaisesRegex(LoadError, "no load for fire"):
            slice_loads.parse(output(partial))
        with self.assertRaisesRegex(LoadError, "no charge for latch"):
            slice_loads.parse(output(dict(values, latch="failed")))
        with self.assertRaisesRegex(LoadError, "unparsed line"):
            slice_loads.parse(output(values) + "@@load nokit 1e-15\n")
        with self.assertRaisesRegex(LoadError, "given twice"):
            slice_loads.parse(output(values) + "@@load fire -1e-15\n")
        with self.assertRaisesRegex(LoadError, "no load for"):
            slice_loads.parse("")

    def test_missing_netlist_and_unknown_view(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LoadError, "missing .*column_slice.spice"):
                slice_loads.slice_files("extracted", Path(folder))
            with self.assertRaisesRegex(LoadError, "missing .*sense_amp.spice"):
                slice_loads.slice_files("schematic", Path(folder))
        with self.assertRaisesRegex(LoadError, "unknown view"):
            slice_loads.slice_files("nokit", ROOT)


if __name__ == "__main__":
    unittest.main()
