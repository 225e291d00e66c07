"""Tests of the offset draws run's reading of signoff's table and of the pending list."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import offset_draws  # noqa: E402
from benches.crossings import ResultError, read_table, spec_rows  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROWS = spec_rows("bukcal")


class VerdictTest(unittest.TestCase):
    def test_missed_and_met(self):
        self.assertEqual(offset_draws.verdict(read_table(CASES / "offset_draws_missed.md", ROWS)), "missed")
        self.assertEqual(offset_draws.verdict(read_table(CASES / "offset_draws_met.md", ROWS)), "met")

    def test_stretch_row_is_not_taken(self):
        rows = read_table(CASES / "offset_draws_met.md", ROWS)
        self.assertEqual(offset_draws.verdict(rows, "offset_trimmed_stretch"), "missed")
        self.assertEqual(offset_draws.verdict(rows), "met")

    def test_unknown_status_and_absent_row_fail(self):
        with self.assertRaisesRegex(ResultError, "neither met nor missed"):
            offset_draws.verdict(read_table(CASES / "offset_draws_unknown.md", ROWS))
        with self.assertRaisesRegex(ResultError, "0 rows offset_trimmed"):
            offset_draws.verdict(read_table(CASES / "crossings_table.md", ROWS))


class FiguresTest(unittest.TestCase):
    def test_rows_of_the_run(self):
        found = offset_draws.figures(CASES / "offset_draws_values.csv")
        self.assertEqual(found[2], ("offset_trimmed", "fs_hot sample 70001", "6.939", "mV"))
        self.assertEqual([line[0] for line in found].count("offset_trimmed"), 4)
        self.assertNotIn("offset_trimmed_stretch", [line[0] for line in found])

    def test_bad_files_fail(self):
        for name, message in (("offset_draws_values_empty.csv", "holds no value"),
                              ("offset_draws_values_garbled.csv", "has no columns"),
                              ("offset_draws_values_missing.csv", "wrote no")):
            with self.subTest(name=name), self.assertRaisesRegex(ResultError, message):
                offset_draws.figures(CASES / name)


class PendingTest(unittest.TestCase):
    text = ("bukcal:spec:read_energy   2.83 pJ\n"
            "offset_trimmed_stretch    a row of another name\n"
            "cpu_budget                313 CPU minutes\n")

    def test_exact_key(self):
        self.assertFalse(offset_draws.listed(self.text, "offset_trimmed"))
        self.assertTrue(offset_draws.listed(self.text + "offset_trimmed  6.94 mV\n", "offset_trimmed"))
        self.assertFalse(offset_draws.listed("", "offset_trimmed"))

    def test_outcomes(self):
        self.assertEqual(offset_draws.outcome("missed", True)[0], 0)
        self.assertEqual(offset_draws.outcome("missed", False)[0], 1)
        self.assertEqual(offset_draws.outcome("met", True)[0], 1)
        self.assertEqual(offset_draws.outcome("met", False)[0], 0)


if __name__ == "__main__":
    unittest.main()
