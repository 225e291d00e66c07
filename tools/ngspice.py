"""ngspice in pipe mode: a run that the benches drive command by command, and its replies."""

import os
import pathlib
import re
import select
import shutil
import subprocess
import time

from tools.measure import MeasurementError

NS = 1e-9
TIMEOUT = 900
MARKER = "@@bench"


class SimulationError(RuntimeError):
    """ngspice stopped, failed or gave no usable reply."""


def nano(seconds):
    return f"{seconds / NS:.4f}n"


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FAILURES = re.compile(r"timestep too small|singular matrix|aborted|^\s*error\b|fatal|can't find|not found",
                       re.IGNORECASE | re.MULTILINE)


def parse_measures(reply, names):
    """Values of ngspice's 'name = number' lines for each name, from one reply."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in reply.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if not re.fullmatch(_NUMBER, text):
            raise MeasurementError(f"ngspice gave {name} as {text!r}, not a number")
        if name in found:
            raise MeasurementError(f"ngspice gave {name} twice")
        found[name] = float(text)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        failed = [line.strip() for line in reply.splitlines() if re.search(r"fail|error", line, re.I)]
        detail = f" ({'; '.join(failed[:3])})" if failed else ""
        raise MeasurementError(f"ngspice gave no value for {', '.join(missing)}{detail}")
    return {name: found[name.lower()] for name in names}


def check_reply(reply, what):
    failure = _FAILURES.search(reply)
    if failure:
        start = reply.rfind("\n", 0, failure.start()) + 1
        end = reply.find("\n", failure.end())
        line = reply[start:end if end >= 0 else None].strip()
        raise SimulationError(f"ngspice failed while {what}: {line}")


def check_stopped(reply, when):
    check_reply(reply, f"running to {when / NS:.2f} ns")
    if "condition met" not in reply:
        raise SimulationError(f"the transient did not stop at {when / NS:.2f} ns")


def logic_level(voltage, vdd, name):
    """1 above 80% of vdd, 0 below 20%, otherwise an error."""
    if voltage >= 0.8 * vdd:
        return 1
    if voltage <= 0.2 * vdd:
        return 0
    raise MeasurementError(f"{name} sits at {voltage:.4g} V, between the logic levels of a {vdd:g} V supply")


def write_spiceinit(folder, pdk_root):
    """The kit's .spiceinit in a run folder, with ngspice on one thread."""
    # The kit's .spiceinit reads $PDK, which may name another kit in this shell.
    init = pathlib.Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = init.read_text().replace("$PDK/", "ihp-sg13g2/")
    (pathlib.Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


class Ngspice:
    def __init__(self, folder, deck_name, log):
        environment = dict(os.environ)
        environment["PDK"] = "ihp-sg13g2"
        command = ["ngspice", "-p"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        self.log = log
        self.count = 0
        self.buffer = b""
        self.process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        check_reply(self.send(f"source {deck_name}"), "loading the deck")

    def send(self, commands, timeout=TIMEOUT):
        self.count += 1
        marker = f"{MARKER}{self.count}"
        text = commands.strip() + f"\necho {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice closed its input") from None
        reply = self._read_until(marker, timeout)
        self.log.write(reply)
        self.log.flush()
        return reply

    def _read_until(self, marker, timeout):
        deadline = time.monotonic() + timeout
        pattern = re.compile(rb"^" + re.escape(marker.encode()) + rb"\s*$", re.MULTILINE)
        stream = self.process.stdout.fileno()
        while True:
            found = pattern.search(self.buffer)
            if found:
                reply = self.buffer[:found.start()].decode(errors="replace")
                self.buffer = self.buffer[found.end():]
                return reply
            left = deadline - time.monotonic()
            if left <= 0:
                raise SimulationError(f"ngspice did not answer within {timeout} s")
            ready, _, _ = select.select([stream], [], [], left)
            if not ready:
                continue
            chunk = os.read(stream, 65536)
            if not chunk:
                tail = self.buffer.decode(errors="replace")[-2000:]
                raise SimulationError(f"ngspice ended early:\n{tail}")
            self.buffer += chunk

    def cpu_seconds(self):
        """CPU time that the ngspice process has taken so far, from /proc."""
        try:
            fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError) as error:
            raise SimulationError(f"can't read ngspice's CPU time: {error}") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
