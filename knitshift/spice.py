"""ngspice runs shared by the benches and the characteriser.

Each deck runs in a folder of its own with one ngspice thread. A deck names every
measure after its point, as in tq_3 for the fourth point, and the parser requires
every expected name exactly once. A log with an error line or a failed measure is
refused, because ngspice goes on after a failed measure and still exits 0.
"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
LIMITS = PROJECT_ROOT / "signoff" / "knitshift.limits.toml"

# The tolerances of signoff's own arcs decks, with a lower gmin. Gear at reltol 1e-3 or
# 1e-4 and the default trtol stopped with "timestep too small" on node c of
# kn_nstspc_dff_2 in constraint searches at fast and at slow.
OPTIONS = ".option noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-9 gmin=1e-15"

ERROR_LINE = re.compile(r"\berror\b|failed|timestep too small|aborted|no such command|no such file",
                        re.IGNORECASE)

# ngspice may follow the value with the targ and trig times.
MEASURE_LINE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?=\s|$)")


class SimulationError(Exception):
    """A deck could not be written or run, or its log does not hold every expected value."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    """The corners of the specification, by name, in the order it gives them."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the corners from {limits}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{limits}: corner {entry!r} is incomplete: {error}") from None
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise SimulationError(f"{limits}: corner {corner.name} has vdd {corner.vdd} and temp {corner.temp}")
        if corner.name in found:
            raise SimulationError(f"{limits}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{limits} names no corner")
    return found


def corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise SimulationError(f"unknown corner {name!r}: the corners are {', '.join(known)}")
    return known[name]


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {pdk_root}")
    return kit


def header(corner, includes=()):
    """Model section, temperature and vdd, in the form of signoff's own decks."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n"


def stdcell_netlist():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def prepare(folder):
    """Empty run folder with the kit's start-up file, one thread and full precision."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = spiceinit.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's ngspice start-up file: {error}") from None
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def workers():
    """Worker count: the cores this process may use, as nproc gives them."""
    return max(1, len(os.sched_getaffinity(0)))


def parse(text, expected, log_path):
    """Values of the expected measures, each printed exactly once, from an ngspice log."""
    expected = [name.lower() for name in expected]
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"{log_path}: ngspice reports: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in expected:
            continue
        if name in found:
            raise SimulationError(f"{log_path}: {name} is printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{log_path}: {name} is not a number: {line.strip()}") from None
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"{log_path}: missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in expected}


def run(folder, name, deck, expected):
    """Run one deck in a prepared folder and return its expected values by name."""
    folder = Path(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    try:
        # Without stdbuf a message on stderr can land in the middle of a printed number.
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SimulationError(f"cannot start stdbuf and ngspice: {error}") from None
    log_path = folder / f"{name}.log"
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{log_path}: ngspice exit {result.returncode}")
    return parse(result.stdout, [item.lower() for item in expected], log_path)


class Session:
    """One ngspice process in pipe mode that keeps a circuit and the kit's models loaded for many runs.

    Each call sends commands and then an echo of a numbered marker, and reads the
    output up to that marker. Every line goes to the log, and an error line, a failed
    measure or the end of the process is a SimulationError.
    """

    def __init__(self, folder, name, circuit):
        self.folder = Path(folder)
        self.log_path = self.folder / f"{name}.log"
        path = self.folder / f"{name}.cir"
        path.write_text(circuit)
        self.log = self.log_path.open("w")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
        try:
            # Without stdbuf a message on stderr can land in the middle of a printed number.
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=self.folder, env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            self.log.close()
            raise SimulationError(f"cannot start stdbuf and ngspice: {error}") from None
        self.count = 0
        try:
            self.command("")
        except SimulationError:
            self.kill()
            raise

    def command(self, text):
        """Output of the given commands, refused when any line reports an error."""
        self.count += 1
        marker = f"knitshift done {self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except OSError:
            raise SimulationError(f"{self.log_path}: ngspice ended with exit {self.process.wait()}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"{self.log_path}: ngspice ended with exit {self.process.wait()}")
        self.log.flush()
        for line in output:
            if ERROR_LINE.search(line):
                raise SimulationError(f"{self.log_path}: ngspice reports: {line.strip()}")
        return "".join(output)

    def measure(self, text, expected):
        """Values of the expected measures that the given commands print."""
        return parse(self.command(text), expected, self.log_path)

    def close(self):
        """End the process, refusing a non-zero exit."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise SimulationError(f"{self.log_path}: ngspice exit {code}")

    def kill(self):
        """End the process at once, after a failure."""
        self.process.kill()
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False
