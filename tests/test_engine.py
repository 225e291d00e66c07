"""Calibration engine RTL in ngspice through d_cosim, driven by fixed dout patterns."""

import os
import re
import shutil
import stat
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "engine_dcosim.sp"
ENGINE_SOURCE = ROOT / "rtl" / "bukcal_calibration.sv"
ENGINE_BUILD = Path("build") / "rtl" / "bukcal_calibration.vvp"

SUPPLY = 1.2
EXPECTED_CODES = [31, 0, 22, 9, 5, 26, 17, 12]
EDGE_ZERO_NS = 25.0
PERIOD_NS = 10.0
DONE_EDGE = 10
OUTPUT_DELAY_NS = 1.0
RUN_SECONDS = 300

# ngspice exits 0 when d_cosim can't load the shim or the .vvp, and the outputs then sit at 0.
LOAD_FAILURES = (
    "Unable to open input file",
    "failed to load simulation binary",
    "mismatched XSPICE/co-simulator",
    "can not be run with run time version",
)

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


class EngineRunError(RuntimeError):
    pass


def read_figures(log):
    for line in log.splitlines():
        if any(failure in line for failure in LOAD_FAILURES):
            raise EngineRunError(f"d_cosim did not load the engine: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise EngineRunError(f"unreadable figure in the ngspice log: {line.strip()}")
    if not figures:
        raise EngineRunError("the ngspice log holds no figures")
    return figures


def prepare_deck(build_root):
    # Inline the includes under the root and fill in the root, as signoff does
    lines = []
    for line in DECK.read_text().splitlines():
        include = re.match(r"^\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if include:
            lines.extend((ROOT / include.group(1)).read_text().splitlines())
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(build_root)) + "\n"


def run_engine_deck(workdir, ngspice="ngspice", build_root=ROOT):
    executable = shutil.which(ngspice)
    if executable is None:
        raise EngineRunError(f"{ngspice} is not on the PATH")
    shim = Path(executable).resolve().parent.parent / "lib" / "ngspice" / "ivlng.so"
    if not shim.is_file():
        raise EngineRunError(f"the Icarus shim {shim} is missing, so d_cosim can't run")

    vvp = Path(build_root) / ENGINE_BUILD
    if not vvp.is_file():
        raise EngineRunError(f"{vvp} is missing (make rtl builds it)")
    if vvp.stat().st_mtime < ENGINE_SOURCE.stat().st_mtime:
        raise EngineRunError(f"{vvp} is older than {ENGINE_SOURCE} (make rtl rebuilds it)")

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit_init = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise EngineRunError(f"the kit's {kit_init} is missing")

    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    (workdir / "engine_dcosim.sp").write_text(prepare_deck(build_root))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            [executable, "-b", "engine_dcosim.sp"], cwd=workdir, env=environment,
            capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise EngineRunError(
            f"ngspice ran past {RUN_SECONDS} s; the Icarus shim hangs on a port wider than 32 bits")
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise EngineRunError(f"ngspice exited with {result.returncode}:\n{log[-2000:]}")
    return read_figures(log)


def level(volts, name):
    if volts > 0.9 * SUPPLY:
        return 1
    if volts < 0.1 * SUPPLY:
        return 0
    raise AssertionError(f"{name} sits at {volts:.3f} V, between the rails")


class EngineThroughDcosim(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory(prefix="engine_dcosim_") as workdir:
            cls.figures = run_engine_deck(workdir)

    def figure(self, name):
        self.assertIn(name, self.figures, f"ngspice printed no {name}")
        return self.figures[name]

    def test_done_rises_after_edge_ten(self):
        edge = EDGE_ZERO_NS + DONE_EDGE * PERIOD_NS
        done_ns = self.figure("done_rise_ns") * 1e9
        self.assertGreater(done_ns, edge)
        self.assertLess(done_ns, edge + OUTPUT_DELAY_NS)
        self.assertNotIn("done_fall_ns", self.figures, "done fell again")

    def test_cal_rises_on_even_edges_only(self):
        for pulse in range(5):
            edge = EDGE_ZERO_NS + 2 * pulse * PERIOD_NS
            rise_ns = self.figure(f"cal_rise_ns{pulse + 1}") * 1e9
            self.assertGreater(rise_ns, edge, f"cal pulse {pulse + 1}")
            self.assertLess(rise_ns, edge + OUTPUT_DELAY_NS, f"cal pulse {pulse + 1}")
        self.assertNotIn("cal_rise_ns6", self.figures, "cal rose a sixth time")
        self.assertEqual(level(self.figure("cal_end"), "cal"), 0)

    def test_codes_follow_dout(self):
        codes = []
        for amplifier in range(8):
            code = 0
            for weight in range(5):
                bit = 5 * amplifier + weight
                code |= level(self.figure(f"buffered{bit}"), f"trim{bit}") << weight
            codes.append(code)
        self.assertEqual(codes, EXPECTED_CODES)

    def test_no_unknown_output_after_done(self):
        names = ["cal_logic_end", "done_logic_end"] + [f"logic{bit}" for bit in range(40)]
        unknown = [name for name in names
                   if 0.25 * SUPPLY < self.figure(name) < 0.75 * SUPPLY]
        self.assertEqual(unknown, [])


class EngineRunInputs(unittest.TestCase):

    def test_figures_are_read(self):
        log = ("done_rise_ns        =  1.250854e-07\n"
               " meas tran done_fall_ns when v(done)=0.6 fall=1 failed!\n"
               "buffered3           =  5.430468e-08\n")
        figures = read_figures(log)
        self.assertEqual(figures, {"done_rise_ns": 1.250854e-07, "buffered3": 5.430468e-08})

    def test_load_failure_in_log(self):
        for failure in ("/tmp/x.vvp: Unable to open input file.",
                        "Message: d_cosim failed to load simulation binary ivlng."):
            with self.assertRaisesRegex(EngineRunError, "did not load"):
                read_figures("done_rise_ns = 1.25e-07\n" + failure + "\n")

    def test_garbled_log(self):
        with self.assertRaisesRegex(EngineRunError, "no figures"):
            read_figures("Error: circuit not parsed.\n")
        with self.assertRaisesRegex(EngineRunError, "unreadable"):
            read_figures("done_rise_ns = 1.2.5e-07\n")

    def test_missing_ngspice(self):
        with tempfile.TemporaryDirectory() as workdir:
            with self.assertRaisesRegex(EngineRunError, "not on the PATH"):
                run_engine_deck(workdir, ngspice="ngspice_absent")

    def test_missing_shim(self):
        with tempfile.TemporaryDirectory() as workdir:
            stub = Path(workdir) / "bin" / "ngspice"
            stub.parent.mkdir()
            stub.write_text("#!/bin/sh\nexit 0\n")
            stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
            with self.assertRaisesRegex(EngineRunError, "ivlng.so is missing"):
                run_engine_deck(workdir, ngspice=str(stub))

    def test_missing_vvp(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on the PATH")
        with tempfile.TemporaryDirectory() as workdir:
            with self.assertRaisesRegex(EngineRunError, "bukcal_calibration.vvp is missing"):
                run_engine_deck(workdir, build_root=workdir)


if __name__ == "__main__":
    unittest.main()
