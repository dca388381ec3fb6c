"""Icarus Verilog runs of the logic benches."""

import shutil
import subprocess
from pathlib import Path

from .ngspice import VALUE, printed_values

FAILURE = ("ERROR:", "FATAL:", "Error:", "VCD Error")


class SimulationError(RuntimeError):
    """Icarus is missing, a source does not compile, or the bench did not print its figures."""


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SimulationError(f"{name} is not on PATH")
    return path


def execute(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    return done.returncode, text


def run(sources, top, folder, plusargs=(), figures=()):
    """Compile sources with top as the root, run it in folder, and return {name: value} of its
    'name = number' lines; every name in figures must be among them."""
    folder = Path(folder)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} is missing")
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)

    # compile
    image = folder / f"{top}.vvp"
    print(f"icarus: compiling {top} from {len(sources)} sources in {folder}", flush=True)
    code, text = execute([iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
                         folder, folder / "compile.log")
    if code != 0 or not image.is_file():
        first = next((line for line in text.split("\n") if "error" in line.lower()), f"exit code {code}")
        raise SimulationError(f"iverilog failed on {top}: {first.strip()}; see {folder / 'compile.log'}")

    # simulate
    print(f"icarus: running {top}", flush=True)
    code, text = execute([vvp, "-n", str(image), *(f"+{plusarg}" for plusarg in plusargs)],
                         folder, folder / "run.log")
    print(text, end="" if text.endswith("\n") else "\n", flush=True)
    failed = next((line for line in text.split("\n") if line.strip().startswith(FAILURE)), None)
    if code != 0 or failed:
        raise SimulationError(f"vvp failed on {top}: {(failed or f'exit code {code}').strip()}")
    values = printed_values(text, VALUE)
    missing = [name for name in figures if name.lower() not in values]
    if missing:
        raise SimulationError(f"{top} printed no {', '.join(missing)}")
    return values
