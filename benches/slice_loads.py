#!/usr/bin/env python3
"""Charge that one column slice takes from each control line over its swing, as a capacitance (design run).

The offset bench simulates one slice and stands in for the macro's other seven with these
loads on the control's outputs. Each input steps from its idle level in a read to its active
level in a window of its own, at tt without mismatch, with the bitlines held at vdd and the trim
at code 16; the charge that its source gives on that edge, over vdd, is the load.

    benches/slice_loads.py schematic|extracted [RUN_FOLDER]
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.ngspice import write_spiceinit  # noqa: E402

VDD = 1.2
WINDOW = 2e-9          # each input's window; its active edge comes 1 ns in
RAMP = 50e-12
SETTLE = 0.9e-9        # charge counted from the edge to here, before the edge back
# input: (idle level, active level) in a read, in the order the windows come; precharge first,
# so the amplifier's hold latch is cleared before fire sets it
INPUTS = {"precharge_b": (VDD, 0.0), "select0": (0.0, VDD), "select0_b": (VDD, 0.0),
          "select1": (0.0, VDD), "select1_b": (VDD, 0.0), "write_enable": (0.0, VDD),
          "fire": (0.0, VDD), "latch": (0.0, VDD), "calibrate": (0.0, VDD)}
PORTS = ("bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data write_enable "
         "fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout vdd vss")
SCHEMATIC_CELLS = ["precharge", "column_mux", "write_driver", "sense_amp", "output_latch"]


class LoadError(RuntimeError):
    """The deck could not be written or run, or its output did not give every load."""


def slice_files(view, root=ROOT):
    if view == "schematic":
        files = [root / "build/cells" / f"{cell}.spice" for cell in SCHEMATIC_CELLS]
        files.append(root / "spice/column_slice.sp")
    elif view == "extracted":
        files = [root / "build/extracted/column_slice.spice"]
    else:
        raise LoadError(f"unknown view {view!r}: schematic or extracted")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LoadError(f"missing {', '.join(missing)}; run make all (and signoff extract for the extracted view)")
    return files


def source(name, idle, active, start):
    """A source at idle that steps to active at start and back one ns later."""
    points = [(0, idle), (start, idle), (start + RAMP, active), (start + 1e-9, active),
              (start + 1e-9 + RAMP, idle)]
    return f"v_{name} {name} 0 pwl(" + " ".join(f"{t:.4g} {v:g}" for t, v in points) + ")"


def deck(models, files):
    lines = ["* charge that one column slice takes from each control line (design run)"]
    lines += [f".lib {models}/cornerMOSlv.lib mos_tt"]
    lines += [f".include {path}" for path in files]
    lines += [".temp 27", ".options klu", "",
              f"xslice {PORTS.replace(' vss', ' 0')} column_slice",
              f"v_vdd vdd 0 {VDD}", "v_data data 0 0", f"v_trim4 trim4 0 {VDD}"]
    lines += [f"v_trim{bit} trim{bit} 0 0" for bit in range(4)]
    lines += ["* bitlines held at vdd, as after precharge"]
    lines += [f"v_{line} {line} 0 {VDD}" for line in ("bl0", "blb0", "bl1", "blb1")]
    measures = []
    for k, (name, (idle, active)) in enumerate(INPUTS.items()):
        start = k * WINDOW + 1e-9
        lines.append(source(name, idle, active, start))
        measures.append(f"meas tran q_{name} integ i(v_{name}) from={start:.4g} to={start + SETTLE:.4g}")
    stop = len(INPUTS) * WINDOW + 1e-9
    lines += ["", ".control", f"tran 5p {stop:.4g}"] + measures
    lines += [f"echo @@load {name} $&q_{name}" for name in INPUTS]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(text):
    """Each input's load in fF from the deck's output; every input must be there exactly once."""
    loads = {}
    for line in text.splitlines():
        if not line.startswith("@@load"):
            continue
        match = re.fullmatch(r"@@load (\w+) (\S+)", line.strip())
        if not match or match.group(1) not in INPUTS:
            raise LoadError(f"unparsed line: {line!r}")
        name, value = match.groups()
        try:
            charge = float(value)
        except ValueError:
            raise LoadError(f"no charge for {name}: {value!r}") from None
        if name in loads:
            raise LoadError(f"{name} given twice")
        idle, active = INPUTS[name]
        loads[name] = abs(charge / (active - idle)) * 1e15
    missing = [name for name in INPUTS if name not in loads]
    if missing:
        raise LoadError(f"no load for {', '.join(missing)}")
    return loads


def run(view, folder, root=ROOT):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice"
    if not (pdk / "models/cornerMOSlv.lib").is_file():
        raise LoadError(f"no IHP SG13G2 models under {pdk}; set PDK_ROOT")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, pdk.parents[2])
    (folder / "slice_loads.sp").write_text(deck(pdk / "models", slice_files(view, root)))
    done = subprocess.run(["ngspice", "-b", "slice_loads.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=str(pdk.parent.parent.parent)), timeout=600)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LoadError(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    return parse(done.stdout)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    view = argv[1]
    folder = argv[2] if len(argv) == 3 else ROOT / "build/slice_loads" / view
    try:
        loads = run(view, folder)
    except (LoadError, subprocess.TimeoutExpired) as error:
        print(f"slice_loads: {error}", file=sys.stderr)
        return 1
    print(f"one column slice ({view}) at tt, charge over the swing (fF): one slice, and seven")
    for name, load in loads.items():
        print(f"{name:13s} {load:7.2f} {7 * load:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
