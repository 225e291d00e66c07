"""Tests of the macro decks' start: supplies at vdd and every bit cell resolved."""

import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks, plan  # noqa: E402

IC = re.compile(r"^\.ic v\(xmacro\.xarray\.xcell_r(\d+)_c(\d+)\.q\)=(\S+) "
                r"v\(xmacro\.xarray\.xcell_r\1_c\2\.q_b\)=(\S+)$")


def starts():
    """Start level of q (1 high, 0 low) for each cell (row, column), read from the .ic lines."""
    found = {}
    for line in make_decks.cell_start():
        match = IC.match(line)
        if not match:
            raise AssertionError(f"unparsed .ic line: {line}")
        row, column, q, q_b = match.groups()
        if {q, q_b} != {"0", "{vdd}"}:
            raise AssertionError(f"cell r{row}_c{column} does not start resolved: {line}")
        found[int(row), int(column)] = int(q == "{vdd}")
    return found


class CellStartTest(unittest.TestCase):
    def test_every_cell_once(self):
        self.assertEqual(len(make_decks.cell_start()), 256)
        self.assertEqual(set(starts()), {(r, c) for r in range(16) for c in range(16)})

    def test_known_cells(self):
        # Word 0 is written 0x00 first, so its cells start high; word 1 (odd columns of row 0)
        # is written 0xFF first, so they start low; row 1 is the other way round.
        found = starts()
        self.assertEqual(found[0, 0], 1)
        self.assertEqual(found[0, 1], 0)
        self.assertEqual(found[1, 0], 0)
        self.assertEqual(found[15, 14], 0)

    def test_first_write_flips_every_cell(self):
        found = starts()
        first = {}
        for cycle in plan.march():
            if cycle.cen and cycle.we and cycle.addr not in first:
                first[cycle.addr] = cycle.din
        self.assertEqual(len(first), plan.WORDS)
        for (row, column), q in found.items():
            word = 2 * row + column % 2
            bit = (first[word] >> (column // 2)) & 1
            self.assertNotEqual(q, bit, f"cell r{row}_c{column}")

    def test_march_deck_starts_at_vdd(self):
        deck = make_decks.march()
        self.assertIn("vmacro vdd 0 {vdd}\n", deck)
        self.assertIn("vbench vbench 0 {vdd}\n", deck)
        self.assertEqual(deck.count("\n.ic "), 256)
        self.assertNotIn("rshunt", deck)

    def test_march_deck_solver_and_step(self):
        # KLU, the trapezoidal rule, trtol 5, and no step cap below the 0.5 ns print step
        deck = make_decks.march()
        self.assertIn("\n.options method=trap reltol=1e-3 klu\n", deck)
        self.assertIn("\n.tran 0.5n 860.0n\n", deck)
        self.assertIn("\nset xtrtol=5\n", deck)
        self.assertEqual(deck.count("xtrtol"), 1)
        self.assertNotIn(" 0 0.1n", deck)

    def test_access_deck_solver(self):
        deck = make_decks.access()
        self.assertIn("\n.options method=trap reltol=1e-4 klu noopiter\n", deck)
        self.assertIn("\n.tran 0.5n 110.0n\n", deck)
        self.assertEqual(deck.count(".options"), 1)
        self.assertNotIn("trtol", deck)

    def test_access_deck_starts_at_vdd(self):
        deck = make_decks.access()
        self.assertIn("vmacro vdd 0 {vdd}\n", deck)
        self.assertIn("vbench vbench 0 {vdd}\n", deck)
        self.assertIn("vsource_trim_high source_trim_high 0 {vdd}\n", deck)
        self.assertEqual(deck.count("\n.ic "), 256)
        self.assertNotIn("pwl(0 0 1n", deck)

    def test_access_writes_start_from_the_opposite_value(self):
        # The far cell is written 0 before its first timed write of 1, and 1 before its timed 0.
        row, column = map(int, re.search(r"_r(\d+)_c(\d+)$", plan.ACCESS_FAR_CELL).groups())
        bit = column // 2
        word = 2 * row + column % 2
        value = {}
        for edge, cycle in enumerate(plan.ACCESS):
            if cycle.cen and cycle.we and cycle.addr == word:
                value[edge] = (cycle.din >> bit) & 1
        for edge, rising, _ in plan.ACCESS_WRITES:
            before = [v for e, v in value.items() if e < edge]
            self.assertTrue(before, f"no write of the far cell before edge {edge}")
            self.assertEqual(before[-1], 0 if rising == "q" else 1, f"edge {edge}")
            self.assertEqual(value[edge], 1 if rising == "q" else 0, f"edge {edge}")

    def test_committed_decks_are_current(self):
        self.assertEqual((ROOT / "benches" / "march.sp").read_text(), make_decks.march())
        self.assertEqual((ROOT / "benches" / "access.sp").read_text(), make_decks.access())
        self.assertEqual((ROOT / "benches" / "slice_write.sp").read_text(), make_decks.slice_write())

    def test_slice_write_deck(self):
        deck = make_decks.slice_write()
        self.assertNotIn(".include", deck)
        self.assertNotIn(".subckt", deck)
        self.assertEqual(deck.count("\n.ic "), 2 * plan.SLICE_ROWS + plan.SLICE_ROW_CELLS - 2)
        # the far cell starts at the opposite of its first write, 0
        self.assertIn(".ic v(xcell_r15_c0.q)={vdd} v(xcell_r15_c0.q_b)=0\n", deck)
        self.assertEqual(deck.count(" wl15 vdd 0 bitcell"), plan.SLICE_ROW_CELLS)
        self.assertEqual(deck.count("xrow high high enable wl15 vdd 0 row_driver"), 1)

    def test_no_deck_brings_its_own_slice(self):
        # column_slice must come from the configuration, so that a drawn slice's extraction
        # is what the macro benches simulate
        for deck in (make_decks.march(), make_decks.access(), make_decks.slice_write()):
            self.assertNotIn("column_slice.sp", deck)
            self.assertNotRegex(deck, r"(?im)^\.subckt\s+column_slice\b")


if __name__ == "__main__":
    unittest.main()
