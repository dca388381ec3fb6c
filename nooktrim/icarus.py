"""Icarus Verilog runs of the logic and model benches."""

import re
import shutil
import subprocess
from pathlib import Path

from .ngspice import VALUE, printed_values

STOPPED = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR|Error|VCD Error)\b", re.M)


class SimulationError(RuntimeError):
    """Icarus is missing, a source does not compile, the bench stopped, or it printed no figure that was needed."""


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


def figures(text):
    """{name: number} of every 'name = number' line of a bench's output, last value kept."""
    return printed_values(text, VALUE)


def compile_bench(sources, top, folder):
    """Compile sources with top as the root into folder; return the vvp program."""
    folder = Path(folder)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} is missing")
    iverilog = tool("iverilog")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    print(f"icarus: compiling {top} from {len(sources)} sources in {folder}", flush=True)
    code, text = execute([iverilog, "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, sources)],
                         folder, folder / f"{top}.compile.log")
    if code != 0 or not program.is_file():
        first = next((line for line in text.split("\n") if "error" in line.lower()), f"exit code {code}")
        raise SimulationError(f"iverilog failed on {top}: {first.strip()}; see {folder / f'{top}.compile.log'}")
    return program


def simulate(program, folder, plusargs=()):
    """Run a compiled bench in folder with plusargs given whole (+name=value); echo all but its figure lines,
    which the caller prints, and return the whole output."""
    program = Path(program)
    folder = Path(folder)
    log = folder / f"{program.stem}.log"
    print(f"icarus: running {program.stem}", flush=True)
    code, text = execute([tool("vvp"), "-n", str(program), *plusargs], folder, log)
    print("".join(line + "\n" for line in text.split("\n") if line and not VALUE.match(line)), end="", flush=True)
    stopped = STOPPED.search(text)
    if code != 0 or stopped:
        line = text[stopped.start():].split("\n", 1)[0].strip() if stopped else f"exit code {code}"
        raise SimulationError(f"vvp failed on {program.stem}: {line}; see {log}")
    return text


def run(sources, top, folder, plusargs=(), figures=()):
    """Compile and run a bench; return {name: value} of its figures, every name in figures among them."""
    values = printed_values(simulate(compile_bench(sources, top, folder), folder, plusargs), VALUE)
    missing = [name for name in figures if name.lower() not in values]
    if missing:
        raise SimulationError(f"{top} printed no {', '.join(missing)}")
    return values
