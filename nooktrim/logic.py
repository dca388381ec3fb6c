"""Icarus runs of the model benches."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "rtl" / "thermometer_decoder.sv", ROOT / "model" / "nooktrim_idac_model.sv")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STOPPED = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR|Error)\b", re.M)
CODES = 256


class LogicError(RuntimeError):
    """Icarus failed, the bench stopped, or it printed no figure that was needed."""


def compile_bench(bench, folder):
    """Compile a bench with the decoder and the model; return the vvp program in folder."""
    bench = Path(bench)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench.stem}.vvp"
    program.unlink(missing_ok=True)
    print(f"compiling {bench.name} with iverilog", flush=True)
    command = ["iverilog", "-g2012", "-o", str(program), *map(str, MODEL_SOURCES), str(bench)]
    text = _run(command, folder, folder / f"{bench.stem}.compile.log", echo=False)
    if not program.is_file():
        first = next((line.strip() for line in text.split("\n") if line.strip()), "no message")
        raise LogicError(f"iverilog failed on {bench.name}: {first}")
    return program


def simulate(program, plusargs, folder):
    """Run a compiled bench in folder, echoing all but its figures; return its whole output."""
    program = Path(program)
    print(f"running {program.stem} in vvp", flush=True)
    log = Path(folder) / f"{program.stem}.log"
    text = _run(["vvp", "-n", str(program), *plusargs], folder, log, echo=True)
    stopped = STOPPED.search(text)
    if stopped:
        line = text[stopped.start():].split("\n", 1)[0].strip()
        raise LogicError(f"{program.stem} stopped: {line}; see {log}")
    return text


def figures(text):
    """{name: number} of every 'name = number' line, last value kept."""
    values = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def model_currents(params_path, corner, trim, temp, folder):
    """Current out of outp in A at each code 0 to 255, from benches/model_codes.sv."""
    program = compile_bench(ROOT / "benches" / "model_codes.sv", folder)
    plusargs = [f"+params={Path(params_path).resolve()}", f"+corner={corner}", f"+trim={int(trim)}",
                f"+temp={float(temp)!r}"]
    values = figures(simulate(program, plusargs, folder))
    if values.get("codes") != CODES:
        raise LogicError(f"model_codes printed codes = {values.get('codes')}, not {CODES}")
    currents = []
    for code in range(CODES):
        current = values.get(f"code_{code:03d}")
        if current is None or not math.isfinite(current):
            raise LogicError(f"model_codes printed no finite code_{code:03d}")
        currents.append(current)
    return currents


def _run(command, folder, log, echo):
    """Run one tool in folder and keep its output in log; raise if it exits non-zero."""
    lines = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as tool:
        for line in tool.stdout:
            lines.append(line)
            if echo and not FIGURE.match(line):
                print(line, end="", flush=True)
    text = "".join(lines)
    Path(log).write_text(text)
    if tool.returncode != 0:
        first = next((line.strip() for line in lines if STOPPED.match(line)), None)
        first = first or next((line.strip() for line in lines if line.strip()), "no message")
        raise LogicError(f"{Path(command[0]).name} exited with {tool.returncode}: {first}; see {log}")
    return text
