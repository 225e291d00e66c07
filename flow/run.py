#!/usr/bin/env python3
"""The calibration engine through the kit's stock OpenROAD flow, with its violations and slack."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"

DESIGN = "bukcal_calibration"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowError(Exception):
    pass


# Report parsing

VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
ANNOTATION_LINE = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")


def route_violations(log):
    """The detailed router's last violation count, which follows its last pass."""
    counts = []
    for line in log.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATION_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    return counts[-1]


def worst_slack(report, side):
    """Worst slack in ns from report_worst_slack, side max for setup and min for hold."""
    lines = [line.strip() for line in report.splitlines() if line.startswith(f"worst slack {side}")]
    if len(lines) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(lines)}")
    match = SLACK_LINE.fullmatch(lines[0])
    if not match:
        raise FlowError(f"unreadable slack: {lines[0]!r}")
    return float(match.group(2))


def unannotated_drivers(report):
    """Drivers that the SPEF left wholly or partly without parasitics."""
    found = {}
    for line in report.splitlines():
        match = ANNOTATION_LINE.fullmatch(line.strip())
        if match:
            found[match.group(2)] = int(match.group(1))
    if len(found) != 2:
        raise FlowError("the parasitic annotation report is missing or incomplete")
    return sum(found.values())


def make_variable(output, name):
    """A variable's words from the flow's print-NAME target."""
    prefix = f"{name}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise FlowError(f"the flow printed {len(lines)} lines for {name}")
    words = lines[0][len(prefix):].split()
    if not words:
        raise FlowError(f"{name} is empty in the flow's configuration")
    return words


# Running the tools

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must name OpenROAD-flow-scripts' flow folder")
    return Path(home)


def run_logged(command, log, env):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{command[0]} could not start: {error}") from error
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited {result.returncode}, log {log}:\n{tail}")


def make_command(home, cores, target):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={cores}", target]


def corner_liberty(home, cores, env, corner):
    name = f"{corner.upper()}_LIB_FILES"
    try:
        result = subprocess.run(make_command(home, cores, f"print-{name}"), cwd=WORK, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"make could not start: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"the flow could not print {name}:\n{result.stderr}")
    return make_variable(result.stdout, name)


def time_corner(libraries, results, cores, env, corner):
    log = WORK / f"timing_{corner}.log"
    corner_env = dict(env,
                      TIMING_LIBERTY=" ".join(libraries),
                      TIMING_ODB=str(results / "6_final.odb"),
                      TIMING_SPEF=str(results / "6_final.spef"),
                      TIMING_SDC=str(SDC),
                      TIMING_DERATE_EARLY=str(DERATE_EARLY),
                      TIMING_DERATE_LATE=str(DERATE_LATE))
    run_logged(["openroad", "-exit", "-no_init", "-threads", str(cores), str(TIMING_SCRIPT)],
               log, corner_env)
    report = log.read_text(errors="replace")
    missing = unannotated_drivers(report)
    if missing:
        raise FlowError(f"{missing} drivers lack parasitics at the {corner} corner, log {log}")
    return worst_slack(report, "max"), worst_slack(report, "min")


def main():
    cores = os.environ.get("NUM_CORES", "2")
    print(f"{DESIGN} on {PLATFORM} through the stock ORFS flow to 6_final, timed at the "
          f"{' and '.join(CORNERS)} Liberty corners, one at a time, with derates "
          f"{DERATE_EARLY} early and {DERATE_LATE} late", flush=True)

    home = flow_home()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp")

    start = time.monotonic()
    run_logged(make_command(home, cores, "finish"), WORK / "make.log", env)
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed routing log at {route_log}")
    violations = route_violations(route_log.read_text(errors="replace"))

    slacks = {}
    for corner in CORNERS:
        libraries = corner_liberty(home, cores, env, corner)
        slacks[corner] = time_corner(libraries, results, cores, env, corner)
        print(f"{corner}: {' '.join(Path(lib).name for lib in libraries)} with "
              f"{(results / '6_final.spef').relative_to(ROOT)}", flush=True)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {time.monotonic() - start:.0f} s, "
          f"{children.ru_utime + children.ru_stime:.0f} s of CPU on {cores} cores")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
