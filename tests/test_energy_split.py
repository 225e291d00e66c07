"""Tests of the read energy split: the supply rewrite of the netlists and the sums of the parts."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import access_post, energy_split, make_decks  # noqa: E402
from benches.energy_split import NetlistError, Split, SplitError  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VDD = 1.2
MA = 1e-3
PJ = 1e-12

SMALL = Split("macro", "instance", (
    ("drivers", "drivers", r"xdriver"),
    ("rows", "row drivers", r"xrow\d+"),
    ("slices", "column slices", r"xslice\d+")))

# Currents of the small case's parts, from its resistors
SLICE_CURRENTS = {"bitline": 0.6 * MA, "dataline": 0.3 * MA, "node_precharge": 0.12 * MA,
                  "amplifier_latch": 0.06 * MA, "amplifier_gates": 0.12 * MA, "trim": 0.06 * MA,
                  "write": 0.2 * MA, "output": 0.4 * MA, "wells": 0.1 * MA}
MACRO_CURRENTS = {"drivers": 1.2 * MA, "rows": 0.6 * MA, "slices": 2 * sum(SLICE_CURRENTS.values())}


def case(name):
    return (CASES / name).read_text()


def lines_of(text, subckt):
    """The element lines of one subcircuit, by element name."""
    lines = energy_split.logical_lines(text)
    start = next(number for number, line in enumerate(lines) if line.startswith(f".subckt {subckt} "))
    end = next(number for number in range(start, len(lines)) if lines[number].startswith(".ends"))
    return {line.split()[0]: line for line in lines[start + 1:end] if line.strip() and line[0] not in "*."}


def project_deck():
    """The access deck as signoff writes it: the project's hierarchy typed in, cells included."""
    body = [line for line in make_decks.access().splitlines() if not line.startswith(".include $ROOT")]
    hierarchy = [(ROOT / "spice" / f"{name}.sp").read_text() for name in ("bukcal_macro", "control", "array")]
    return "\n".join([".include cells.spice"] + hierarchy + body) + "\n"


class RewriteTest(unittest.TestCase):
    def test_slice_split_by_channel(self):
        lines = lines_of(energy_split.split_supply(case("energy_split_small.sp"), energy_split.COLUMN_SLICE),
                         "column_slice")
        expected = {
            "X0": "X0 vdd_bitline precharge_b bl0 vdd_wells sg13_lv_pmos w=1u l=1u",
            "X1": "X1 dl precharge_b vdd_dataline vdd_wells sg13_lv_pmos w=1u l=2u",
            "X2": "X2 vdd_node_precharge xsense_hold_b xsense_d vdd_wells sg13_lv_pmos w=1u l=4u",
            "X3": "X3 xsense_d xsense_d_b vdd_amplifier_latch vdd_wells sg13_lv_pmos w=1u l=8u",
            "X4": "X4 xsense_iso_mid xsense_precharge vdd_amplifier_gates vdd_wells sg13_lv_pmos w=1u l=5u",
            "X5": "X5 xsense_trim_b0 trim0 vdd_trim vdd_wells sg13_lv_pmos w=1u l=10u",
            "X6": "X6 vdd_write xwrite_write_enable_b xwrite_hold_supply vdd_wells sg13_lv_pmos w=1u l=3u",
            "X7": "X7 dout xoutput_state_b vdd_output vdd_wells sg13_lv_pmos w=2u l=3u",
            "X8": "X8 xsense_src fire vss vss sg13_lv_nmos w=1u l=1u",
            "X9": "X9 xsense_na vdd_wells xsense_src vss sg13_lv_nmos w=1u l=1u",
            "rleak": "rleak vdd_wells vss 12k",
            "Cw0": "Cw0 bl0 vdd_wells 1f",
            "Cw1": "Cw1 bl0 vss 2f"}
        for name, line in expected.items():
            self.assertEqual(lines[name], line)
        sources = [line for name, line in lines.items() if name.startswith("vpart_")]
        self.assertEqual(len(sources), 9)
        self.assertIn("vpart_bitline vdd_bitline vdd 0", sources)
        self.assertIn("vpart_wells vdd_wells vdd 0", sources)
        for name, line in lines.items():
            if not name.startswith("vpart_"):
                self.assertNotIn("vdd", line.split()[1:5], name)

    def test_instances_split_by_name(self):
        text = energy_split.split_supply(case("energy_split_small.sp"), SMALL)
        lines = lines_of(text, "macro")
        self.assertEqual(lines["xdriver"], "xdriver vdd_drivers vss block r=1k")
        self.assertEqual(lines["xrow1"], "xrow1 vss vdd_rows block r=4k")
        self.assertEqual(lines["xslice1"], "xslice1 bl0_1 dout1 vdd_slices vss column_slice")
        self.assertEqual(lines["xwire"], "xwire mid vss block")
        self.assertIn(".subckt macro vdd vss", text)
        self.assertEqual(lines_of(text, "column_slice"), lines_of(case("energy_split_small.sp"), "column_slice"))

    def test_project_control(self):
        text = (ROOT / "spice" / "control.sp").read_text()
        for split in (energy_split.CONTROL_TIMING, energy_split.CONTROL_INPUTS):
            text = energy_split.split_supply(text, split)
        timing = lines_of(text, "control_timing")
        inputs = lines_of(text, "control_inputs")
        self.assertIn("vdd_fire", timing["xfire4d"].split())
        self.assertIn("vdd_fire", timing["xchain3"].split())
        self.assertIn("vdd_chains", timing["xchain"].split())
        self.assertIn("vdd_chains", timing["xchain1d"].split())
        self.assertIn("vdd_latch", timing["xlatch5"].split())
        self.assertIn("vdd_control_latches", timing["xlatch_cal"].split())
        self.assertIn("vdd_precharge", timing["xprecharge1"].split())
        self.assertEqual(timing["xwire_fire"], "xwire_fire fire vss cparasitic c=10f")
        self.assertIn("vdd_data", inputs["xlatch_we_data"].split())
        self.assertIn("vdd_predecoders", inputs["xa4_b"].split())
        self.assertEqual(lines_of(text, "control")["xtiming"], lines_of(
            (ROOT / "spice" / "control.sp").read_text(), "control")["xtiming"])

    def test_project_macro(self):
        lines = lines_of(energy_split.split_supply((ROOT / "spice" / "bukcal_macro.sp").read_text(),
                                                   energy_split.MACRO), "bukcal_macro")
        self.assertEqual(lines["xslice7"].split()[-3], "vdd_slices")
        self.assertEqual(lines["xrow15"].split()[-3], "vdd_rows")
        self.assertEqual(lines["xarray"].split()[-3], "vdd_array")
        self.assertEqual(lines["xcontrol"].split()[-3], "vdd_control")

    def test_part_missing(self):
        split = replace(SMALL, parts=SMALL.parts + (("mux", "column mux", r"xmux\d+"),))
        with self.assertRaisesRegex(NetlistError, "nothing on vdd for the parts mux"):
            energy_split.split_supply(case("energy_split_small.sp"), split)

    def test_instance_that_no_part_takes(self):
        split = replace(SMALL, parts=SMALL.parts[:1] + SMALL.parts[2:])
        with self.assertRaisesRegex(NetlistError, "xrow0 is on vdd, and no part takes it"):
            energy_split.split_supply(case("energy_split_small.sp"), split)

    def test_transistor_that_no_part_takes(self):
        rules = tuple(part for part in energy_split.COLUMN_SLICE.parts if part[0] != "output")
        split = replace(energy_split.COLUMN_SLICE, parts=rules)
        with self.assertRaisesRegex(NetlistError, "X7 from vdd to dout .* matches no part"):
            energy_split.split_supply(case("energy_split_small.sp"), split)

    def test_instance_in_two_parts(self):
        split = replace(SMALL, parts=SMALL.parts + (("wide", "anything", r"x\w+"),))
        with self.assertRaisesRegex(NetlistError, "xdriver matches the parts drivers, wide"):
            energy_split.split_supply(case("energy_split_small.sp"), split)

    def test_truncated_line(self):
        with self.assertRaisesRegex(NetlistError, "can't read the instance line 'X3 xsense_d xsense_d_b vdd'"):
            energy_split.split_supply(case("energy_split_truncated.sp"), energy_split.COLUMN_SLICE)

    def test_source_on_the_supply(self):
        with self.assertRaisesRegex(NetlistError, "can't tell the nodes of vhold"):
            energy_split.split_supply(case("energy_split_source.sp"), energy_split.COLUMN_SLICE)

    def test_subcircuit_twice_or_absent(self):
        with self.assertRaisesRegex(NetlistError, "defines column_slice 2 times"):
            energy_split.split_supply(case("energy_split_twice.sp"), energy_split.COLUMN_SLICE)
        with self.assertRaisesRegex(NetlistError, "defines column_slice 0 times"):
            energy_split.split_supply(case("energy_split_small.sp").replace("column_slice", "slice"),
                                      energy_split.COLUMN_SLICE)

    def test_paths(self):
        text = case("energy_split_small.sp") + "xtop vdd 0 macro\n"
        self.assertEqual(energy_split.instance_paths(text, "column_slice"), ["xtop.xslice0", "xtop.xslice1"])
        with self.assertRaisesRegex(NetlistError, "nothing instantiates macro"):
            energy_split.instance_paths(case("energy_split_small.sp"), "macro")


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.deck, self.cells, self.vectors = energy_split.split_deck(project_deck(), case("energy_split_small.sp"))

    def test_vectors(self):
        self.assertEqual(self.vectors["bitline"], [f"i(v.xmacro.xslice{k}.vpart_bitline)" for k in range(8)])
        self.assertEqual(self.vectors["fire"], ["i(v.xmacro.xcontrol.xtiming.vpart_fire)"])
        self.assertEqual(self.vectors["predecoders"], ["i(v.xmacro.xcontrol.xinputs.vpart_predecoders)"])
        self.assertEqual(self.vectors["array"], ["i(v.xmacro.vpart_array)"])
        self.assertEqual(sum(map(len, self.vectors.values())), 4 + 13 + 9 * 8)

    def test_deck_lines(self):
        lines = self.deck.splitlines()
        self.assertIn(".include cells_split.spice", lines)
        self.assertNotIn(".include cells.spice", lines)
        self.assertIn(".options method=trap reltol=1e-4 noopiter", lines)
        save = next(line for line in lines if line.startswith(".save"))
        wrdata = next(line for line in lines if line.startswith("wrdata"))
        self.assertTrue(wrdata.startswith("wrdata energy_split.dat v(clk) "))
        for vector in ("i(vmacro)", "i(v.xmacro.xslice7.vpart_wells)", "i(v.xmacro.vpart_control)"):
            self.assertIn(vector, save.split())
            self.assertIn(vector, wrdata.split())

    def test_deck_without_klu(self):
        deck = project_deck().replace(" klu", "")
        with self.assertRaisesRegex(NetlistError, "0 .options lines with klu"):
            energy_split.split_deck(deck, case("energy_split_small.sp"))

    def test_deck_without_cells(self):
        deck = project_deck().replace(".include cells.spice\n", "")
        with self.assertRaisesRegex(NetlistError, "0 includes of cells.spice"):
            energy_split.split_deck(deck, case("energy_split_small.sp"))


class KnownAnswerTest(unittest.TestCase):
    """The small case through ngspice: each part's energy from its current and vdd alone."""

    def test_small_macro(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on the PATH")
        text = energy_split.split_supply(case("energy_split_small.sp"), SMALL)
        text = energy_split.split_supply(text, energy_split.COLUMN_SLICE)
        text += "vmacro vdd 0 1.2\nxmacro vdd 0 macro\n"
        vectors = energy_split.source_vectors(text, SMALL) | energy_split.source_vectors(
            text, energy_split.COLUMN_SLICE)
        columns = ["i(vmacro)"] + [vector for group in vectors.values() for vector in group]
        deck = text + "\n".join([".tran 1n 30n", ".control", "run", "set wr_singlescale", "set wr_vecnames",
                                 "wrdata parts.dat " + " ".join(columns), ".endc", ".end"]) + "\n"
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "split.sp").write_text("* small macro\n" + deck)
            done = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=60)
            self.assertEqual(done.returncode, 0, done.stdout[-2000:])
            wave = energy_split.waveform.load(Path(folder, "parts.dat"), columns)

        windows = [(5 * NS, 15 * NS), (12 * NS, 22 * NS)]
        energies = energy_split.part_energies(
            wave.time, {key: [wave[vector] for vector in group] for key, group in vectors.items()}, VDD, windows)
        expected = {key: 2 * current for key, current in SLICE_CURRENTS.items()} | MACRO_CURRENTS
        for key, current in expected.items():
            self.assertAlmostEqual(energies[key] / (VDD * current * 10 * NS), 1.0, delta=1e-4, msg=key)
        self.assertAlmostEqual(energies["bitline"] / PJ, 14.4, delta=1e-3)
        total, _ = energy_split.measure.read_energy(wave.time, wave["i(vmacro)"], VDD, windows)
        added = energy_split.check_sum([energies[key] for key in MACRO_CURRENTS], total, "small macro")
        self.assertAlmostEqual(added / PJ, VDD * 5.72 * MA * 10 * NS / PJ, delta=1e-2)


class SumTest(unittest.TestCase):
    def test_parts_against_total(self):
        self.assertEqual(energy_split.check_sum([1.0 * PJ, 2.0 * PJ], 3.0 * PJ, "x"), 3.0 * PJ)
        energy_split.check_sum([1.0 * PJ, 2.0 * PJ], 3.012 * PJ, "x")
        energy_split.check_sum([1.0 * PJ, 2.012 * PJ], 3.0 * PJ, "x")

    def test_parts_above_and_below(self):
        with self.assertRaisesRegex(SplitError, r"3.0300 pJ against 3.0000 pJ, \+1.00%"):
            energy_split.check_sum([1.0 * PJ, 2.03 * PJ], 3.0 * PJ, "x")
        with self.assertRaisesRegex(SplitError, r"2.9700 pJ against 3.0000 pJ, -1.00%"):
            energy_split.check_sum([0.97 * PJ, 2.0 * PJ], 3.0 * PJ, "x")

    def test_total_not_above_zero(self):
        with self.assertRaisesRegex(SplitError, "not above zero"):
            energy_split.check_sum([1.0 * PJ, -1.0 * PJ], 0.0, "x")
        with self.assertRaisesRegex(SplitError, "no parts"):
            energy_split.check_sum([], 1.0 * PJ, "x")

    def test_access_both_ways(self):
        self.assertAlmostEqual(energy_split.check_access(1.7038, 1.7034), 0.4e-12, delta=1e-16)
        with self.assertRaisesRegex(SplitError, r"\+6.0 ps"):
            energy_split.check_access(1.7094, 1.7034)
        with self.assertRaisesRegex(SplitError, r"-6.0 ps"):
            energy_split.check_access(1.6974, 1.7034)

    def test_slices_add_in_either_order(self):
        t = np.linspace(0, 20 * NS, 201)
        low, high = np.full_like(t, -0.1 * MA), np.full_like(t, -0.3 * MA)
        windows = [(5 * NS, 15 * NS)]
        one = energy_split.part_energies(t, {"part": [low, high]}, VDD, windows)
        other = energy_split.part_energies(t, {"part": [high, low]}, VDD, windows)
        self.assertAlmostEqual(one["part"] / PJ, 4.8, places=9)
        self.assertEqual(one, other)

    def test_table_figures(self):
        self.assertEqual(energy_split.picojoules(0.5994e-12), "0.599")
        self.assertEqual(energy_split.picojoules(-0.065e-15), "0.000")
        self.assertEqual(energy_split.picojoules(-2.4e-15), "-0.002")

    def test_corner_supply(self):
        self.assertEqual(energy_split.corner_vdd("tt"), 1.2)
        self.assertEqual(energy_split.corner_vdd("ss_cold"), 1.08)
        with self.assertRaisesRegex(SplitError, "no corner tt_hot"):
            energy_split.corner_vdd("tt_hot")

    def test_part_without_source(self):
        with self.assertRaisesRegex(MeasurementError, "part trim has no source"):
            energy_split.part_energies(np.linspace(0, 1, 5), {"trim": []}, VDD, [(0.1, 0.9)])


class EnergyByPartTest(unittest.TestCase):
    """Every source of the project's split deck at a known constant current, in a wrdata file."""

    def setUp(self):
        _, _, self.vectors = energy_split.split_deck(project_deck(), case("energy_split_small.sp"))
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name, "energy_split.dat")
        self.currents = {}
        for number, (key, group) in enumerate(self.vectors.items()):
            for vector in group:
                self.currents[vector] = -(number + 1) * 1e-6
        for parent, children in energy_split.tree():
            if children:
                self.currents[self.vectors[parent][0]] = sum(
                    self.currents[vector] for child in children for vector in self.vectors[child])
        self.currents["i(vmacro)"] = sum(self.currents[self.vectors[key][0]] for key, _ in energy_split.tree())

    def tearDown(self):
        self.folder.cleanup()

    def write(self, currents):
        t = np.linspace(0, 100 * NS, 1001)
        names = list(currents)
        table = np.column_stack([t] + [np.full_like(t, currents[name]) for name in names])
        np.savetxt(self.path, table, fmt="% .12e", header=" ".join(["time"] + names), comments="")

    def test_known_answer(self):
        self.write(self.currents)
        energies, added, total = energy_split.energy_by_part(self.path, VDD, self.vectors)
        self.assertEqual(len(access_post.energy_windows()), 4)
        keys = list(self.vectors)
        self.assertAlmostEqual(energies["trim"] / PJ, 8 * (keys.index("trim") + 1) * 1e-6 * VDD * 10 * NS / PJ,
                               places=9)
        self.assertAlmostEqual(added / total, 1.0, places=12)
        self.assertAlmostEqual(total, -self.currents["i(vmacro)"] * VDD * 10 * NS, delta=1e-20)

    def test_control_off_its_parts(self):
        for scale in (1.01, 0.99):
            currents = dict(self.currents)
            currents["i(v.xmacro.vpart_control)"] *= scale
            currents["i(vmacro)"] += self.currents["i(v.xmacro.vpart_control)"] * (scale - 1)
            self.write(currents)
            with self.assertRaisesRegex(SplitError, "parts of control"):
                energy_split.energy_by_part(self.path, VDD, self.vectors)

    def test_vmacro_off_the_parts(self):
        for scale in (1.01, 0.99):
            self.write(self.currents | {"i(vmacro)": self.currents["i(vmacro)"] * scale})
            with self.assertRaisesRegex(SplitError, "parts of the macro against vmacro"):
                energy_split.energy_by_part(self.path, VDD, self.vectors)

    def test_missing_column(self):
        currents = dict(self.currents)
        del currents["i(v.xmacro.xslice3.vpart_bitline)"]
        self.write(currents)
        with self.assertRaisesRegex(WaveformError, "xslice3.vpart_bitline"):
            energy_split.energy_by_part(self.path, VDD, self.vectors)


if __name__ == "__main__":
    unittest.main()
