"""ngspice runs of the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# A transient operating point, ngspice's last resort, can leave slow nodes unsettled without an error.
# ngspice drops a node set or initial condition on a node that the circuit lacks with a warning alone, which
# would let a converter start on names that an extraction does not carry go unseen.
MISSING_NODE = re.compile(r"^Warning\s*:\s*(?:Nodeset|IC) on non-existent node - (\S+?),? ignored", re.M)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open"
                   r"|^Note: Transient op started|" + MISSING_NODE.pattern, re.M)
# Failures of ngspice's solver on a converter point, which a start from a supply ramp can cure
NUMBER = r"[-+]?(?:inf|nan|\d[\d.]*(?:e[-+]?\d+)?)"
SOLVER = re.compile(r"timestep too small|iteration limit reached|stepping failed|transient op started|singular matrix"
                    rf"|magnitude overflow|^\s*Error: {NUMBER}(?:, {NUMBER})? out of range for", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or did not print a figure that the bench needs."""


class SolverFailure(SimulationError):
    """ngspice's solver overflowed or did not converge."""


class Environment:
    """What signoff hands a command bench, from the SIGNOFF_ variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")


def run(deck_text, path):
    """Run one deck in batch mode; return {name: value} of every 'name = number' line, last value kept."""
    path = Path(path)
    path.write_text(deck_text)
    log = path.with_suffix(".log")
    print(f"running ngspice on {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        raise failure(text, done.returncode, f"ngspice failed on {path.name}", log)
    return printed_values(text, VALUE)


def failure(text, returncode, title, log):
    """The error of a failed run: a SolverFailure named by the log's first line of a solver failure where it has
    one, or else a SimulationError named by its first error line."""
    lines = text.split("\n")
    solver = next((line.strip() for line in lines if SOLVER.search(line)), None)
    if solver:
        return SolverFailure(f"{title}: {solver}; see {log}")
    first = next((line.strip() for line in lines if ERROR.search(line)), f"exit code {returncode}")
    return SimulationError(f"{title}: {first}; see {log}")


def printed_values(text, pattern):
    """{name: number} of the lines of a log that pattern matches as name and value, last value kept."""
    values = {}
    for line in text.split("\n"):
        match = pattern.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2].rstrip(","))
            except ValueError:
                continue
    return values


def need(values, name, deck):
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{deck} printed no finite {name}")
    return value
