"""Figures of the macro decks."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import design, linearity, ngspice, stimulus, waveform

LEVEL = re.compile(r"^level_(\d{3})_c(\d{3})\s*=\s*(\S+)", re.M)
ZERO_AGREEMENT_LSB = 0.05
SETTLE_BAND_LSB = 0.5


class PostError(RuntimeError):
    """The run's output can't give the bench's figures."""


def levels(text):
    """[(code, level)] in sequence order from the level measures of a log."""
    found = {}
    for index, code, value in LEVEL.findall(text):
        try:
            found[int(index)] = (int(code), float(value))
        except ValueError:
            raise PostError(f"level {index} has no value ({value!r})") from None
    if not found:
        raise PostError("the log holds no level measures")
    if sorted(found) != list(range(len(found))):
        raise PostError("the level measures are not a complete sequence")
    return [found[index] for index in range(len(found))]


def runs(samples):
    """[(code, last level)] of each run of equal codes, in order."""
    found = []
    for code, level in samples:
        if found and found[-1][0] == code:
            found[-1] = (code, level)
        else:
            found.append((code, level))
    return found


def whole(text, folder):
    samples = levels(text)
    errors = linearity.code_errors(samples, 0, design.CODES - 1)
    index, error = linearity.worst(error for _, error in errors)
    print(f"whole: {len(samples)} codes sampled, worst is code {samples[index][0]} at position {index}")
    print(f"code_error_lsb = {abs(error):.5f}")
    print(f"codes_sampled = {len(samples)}")


def dnl_mid(text, folder):
    held = runs(levels(text))
    if [code for code, _ in held] != [0, 127, 128, 255, 0]:
        raise PostError(f"dnl_mid expects codes 0, 127, 128, 255, 0, got {[code for code, _ in held]}")
    (_, zero), (_, below), (_, above), (_, full), (_, zero_again) = held
    lsb = linearity.endpoint_lsb(zero, full, design.CODES - 1)
    shift = abs(zero_again - zero) / abs(lsb)
    print(f"zero_shift_lsb = {shift:.5f}")
    if shift > ZERO_AGREEMENT_LSB:
        raise PostError(f"the two code-0 levels differ by {shift:.3f} LSB, more than {ZERO_AGREEMENT_LSB}: "
                        "the sample or the circuit changed inside the run")
    print(f"dnl_lsb = {abs((above - below) / lsb - 1):.5f}")
    print(f"lsb_mv = {1e3 * abs(lsb):.5f}")


def settle_steps(samples):
    """(LSB, [(name, final level, start, stop)]) of the rise and the fall of the sequence 0, 255, 0.

    Each step is timed from the falling clock edge that puts its code on the switches, and ends 3 ns before
    the edge after its last period."""
    held = runs(samples)
    if [code for code, _ in held] != [0, 255, 0]:
        raise PostError(f"settle expects codes 0, 255, 0, got {[code for code, _ in held]}")
    lsb = abs(linearity.endpoint_lsb(held[0][1], held[1][1], design.CODES - 1))
    steps = []
    starts = [index for index, (code, _) in enumerate(samples) if index and code != samples[index - 1][0]]
    for name, (code, final), start_index in (("rise", held[1], starts[0]), ("fall", held[2], starts[1])):
        count = sum(1 for sampled, _ in samples[start_index:] if sampled == code)
        start = stimulus.falling_edge(start_index)
        steps.append((name, final, start, start + count * stimulus.PERIOD - 3e-9))
    return lsb, steps


def settle(text, folder):
    lsb, steps = settle_steps(levels(text))
    times, values = waveform.read_columns(Path(folder) / "settle_wave.txt")
    found = []
    for name, final, start, stop in steps:
        found.append(waveform.settling_time(times, values, start, stop, final, SETTLE_BAND_LSB * lsb) * 1e9)
        print(f"t_{name}_ns = {found[-1]:.4f}")
    print(f"t_settle_ns = {max(found):.4f}")

    # low level's largest excursion over both steps
    times, lows = waveform.read_columns(Path(folder) / "settle_vlow.txt")
    bump = waveform.largest_excursion(times, lows, steps[0][2], steps[-1][3])
    print(f"vlow_bump_mv = {bump * 1e3:.4f}")


def every_node_set(text, folder):
    """Fail a run whose node sets or initial conditions name a node that the circuit lacks, which ngspice drops
    with a warning alone, as when a converter start names nodes that the simulated netlist does not carry."""
    missing = sorted(set(ngspice.MISSING_NODE.findall(text)))
    if missing:
        raise PostError(f"the deck sets {len(missing)} nodes that the circuit lacks: {', '.join(missing[:8])}"
                        f"{' and more' if len(missing) > 8 else ''}")
    print("every node set of the deck exists in the circuit", flush=True)


# Benches, and the checks only of the decks that print their figures themselves
BENCHES = {"whole": whole, "dnl_mid": dnl_mid, "settle": settle, "nodes": lambda text, folder: None}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nooktrim.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise PostError("no run folder: give --folder or run under signoff")
        text = (Path(args.folder) / "run.log").read_text(errors="replace")
        every_node_set(text, args.folder)
        BENCHES[args.bench](text, args.folder)
    except (OSError, PostError, linearity.LevelError, waveform.WaveformError) as error:
        print(f"{args.bench}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
