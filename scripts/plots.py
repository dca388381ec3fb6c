"""Datasheet plots from signoff run folders."""

import argparse
import csv
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nooktrim import design, linearity, post, waveform  # noqa: E402
from nooktrim.config import tables  # noqa: E402
from nooktrim.ngspice import VALUE, printed_values  # noqa: E402

PLOTS = ("drift", "settle", "startup", "loop", "inl", "wake")
SCRIPT = "scripts/plots.py"
CONFIG = "signoff/nooktrim.toml"
WIDTH_IN = 6.0
DPI = 100
FOOTER_POINTS = 6.5
FOOTER_CHARS = 120
SAMPLE = re.compile(r"^(?P<base>.+?)(?:_sample_(?P<sample>\d+))?$")
STARTUP_VECTORS = ("time", "v(vdd)", "i(viref)", "i(voutp)")
STARTUP_BAND = 0.01
WAKE_VECTORS = ("time", "v(en)", "i(voutp)", "i(viref)")
LEVELS_HEADER = ("code", "outp_a")
LABEL_BOX = {"facecolor": "white", "edgecolor": "none", "alpha": 0.8}


class PlotError(RuntimeError):
    """A run folder or data file can't give its plot."""


@dataclass(frozen=True)
class Run:
    """One run folder of a bench: a corner, maybe with conditions, and maybe a mismatch sample."""

    folder: Path
    base: str
    sample: int | None

    @property
    def corner(self):
        return self.base.split("_temp_")[0].split("_vdd_")[0]

    @property
    def label(self):
        where = self.base.replace("_temp_", " temp=").replace("_vdd_", " vdd=")
        return where if self.sample is None else f"{where} sample {self.sample}"


# File readers

def open_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None


def number(word, path, line_number):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{path}:{line_number}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line_number}: {word!r} is not finite")
    return value


def read_table(path, columns):
    """Rows of numbers of a CSV file whose header line must name exactly these columns."""
    lines = list(csv.reader(open_text(path).splitlines()))
    if not lines:
        raise PlotError(f"{path} is empty")
    if tuple(word.strip() for word in lines[0]) != tuple(columns):
        raise PlotError(f"{path}:1: header {','.join(lines[0])!r}, expected {','.join(columns)!r}")
    rows = []
    for line_number, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        if len(words) != len(columns):
            raise PlotError(f"{path}:{line_number}: {len(words)} fields, expected {len(columns)}")
        rows.append(tuple(number(word, path, line_number) for word in words))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def rising(values, path, what):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotError(f"{path}: {what} does not rise")


def read_drift(path):
    """(temperatures in C, full scale in uA as simulated, full scale in uA with kit tc) from drift.csv."""
    rows = read_table(path, ("temp_c", "fs_ua", "fs_kit_ua"))
    if len(rows) < 2:
        raise PlotError(f"{path} holds {len(rows)} temperature, too few for a curve")
    temps, simulated, kit = (list(column) for column in zip(*rows))
    rising(temps, path, "temperature")
    return temps, simulated, kit


def read_loop(path):
    """{trim code: (frequencies in Hz, gain in dB, phase in degrees)} from loop.csv."""
    curves = {}
    for frequency, code, gain, phase in read_table(path, ("frequency_hz", "code", "gain_db", "phase_deg")):
        if code != int(code):
            raise PlotError(f"{path}: code {code} is not a whole number")
        curve = curves.setdefault(int(code), ([], [], []))
        for column, value in zip(curve, (frequency, gain, phase)):
            column.append(value)
    for code, (frequencies, _, _) in curves.items():
        if len(frequencies) < 2:
            raise PlotError(f"{path}: code {code} has {len(frequencies)} point")
        rising(frequencies, path, f"frequency of code {code}")
    return curves


def read_levels(path):
    """Current out of outp in amperes at every code from 0, from levels.csv."""
    rows = read_table(path, LEVELS_HEADER)
    codes = [code for code, _ in rows]
    if codes != list(range(design.CODES)):
        raise PlotError(f"{path}: codes are not 0 to {design.CODES - 1} in order, one row each")
    return [current for _, current in rows]


def read_wave(path, vectors):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, checked by name."""
    lines = [line.split() for line in open_text(path).splitlines()]
    lines = [(line_number, words) for line_number, words in enumerate(lines, start=1) if words]
    if not lines:
        raise PlotError(f"{path} is empty")
    (_, names), rows = lines[0], lines[1:]
    if tuple(names) != tuple(vectors):
        raise PlotError(f"{path}:1: vectors {' '.join(names)!r}, expected {' '.join(vectors)!r}")
    columns = [[] for _ in vectors]
    for line_number, words in rows:
        if len(words) != len(vectors):
            raise PlotError(f"{path}:{line_number}: {len(words)} fields, expected {len(vectors)}")
        for column, word in zip(columns, words):
            column.append(number(word, path, line_number))
    if len(columns[0]) < 2:
        raise PlotError(f"{path} holds {len(columns[0])} sample")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise PlotError(f"{path}: time runs backwards")
    return columns


def read_settle_wave(path):
    """(times, v(outdiff)) of settle_wave.txt, which has no header line."""
    try:
        return waveform.read_columns(path)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror or error}") from None
    except waveform.WaveformError as error:
        raise PlotError(str(error)) from None


def read_printed(path, names):
    """{name: value} of figures that a run printed into its log, each of which must be there and finite."""
    values = printed_values(open_text(path), VALUE)
    missing = [name for name in names if name.lower() not in values or not math.isfinite(values[name.lower()])]
    if missing:
        raise PlotError(f"{path} prints no finite {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


# Run folders

def runs_of(builds, bench):
    """Every run folder of a bench, from the one signoff output folder among builds that holds it."""
    holders = [build for build in builds if (Path(build) / "spec" / bench).is_dir()]
    if not holders:
        raise PlotError(f"no run of bench {bench} under {', '.join(str(build) for build in builds)} "
                        f"(expected FOLDER/spec/{bench}/CORNER)")
    if len(holders) > 1:
        raise PlotError(f"bench {bench} has runs under both {holders[0]} and {holders[1]}: give one of them")
    found = []
    for folder in sorted((Path(holders[0]) / "spec" / bench).iterdir()):
        if folder.is_dir():
            match = SAMPLE.match(folder.name)
            found.append(Run(folder, match["base"], int(match["sample"]) if match["sample"] else None))
    if not found:
        raise PlotError(f"{holders[0]}/spec/{bench} holds no run folder")
    return found


def nominal_runs(runs, bench, order):
    """The runs without mismatch, in the configuration's corner order."""
    found = [run for run in runs if run.sample is None]
    if not found:
        raise PlotError(f"bench {bench} has only mismatch samples, and its plot needs a nominal run")
    rank = corner_rank(order)
    return sorted(found, key=lambda run: (rank(run.corner), run.base))


def corner_order(config):
    return [corner["name"] for corner in tables(ROOT / config, "corner", ROOT)]


def corner_rank(order):
    """A sort key that puts corners in the configuration's order, and any others after them by name."""
    return lambda corner: (order.index(corner) if corner in order else len(order), corner)


def full_scale_limits(config):
    """(least, greatest) full scale in uA of the fs_trimmed row."""
    rows = [row for row in tables(ROOT / config, "spec", ROOT) if row.get("name") == "fs_trimmed"]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise PlotError(f"{config} has no fs_trimmed row with min and max")
    return tuple(design.FULL_SCALE_UA * (1 + rows[0][key] / 100) for key in ("min", "max"))


def worst_run(levels_by_run):
    """(run, levels, INL, DNL) of the run with the largest INL magnitude; the first of equal ones."""
    if not levels_by_run:
        raise PlotError("no levels to pick the worst run from")
    found = []
    for run, levels in levels_by_run:
        try:
            found.append((run, levels, linearity.inl(levels), linearity.dnl(levels)))
        except linearity.LevelError as error:
            raise PlotError(f"{run.folder}: {error}") from None
    return max(found, key=lambda item: max(abs(value) for value in item[2]))


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed: make plots installs it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def figure(rows, height_in, shared=True):
    plt = pyplot()
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height_in), dpi=DPI, sharex=shared, squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, path, label, source):
    footer = textwrap.wrap(f"Made by {SCRIPT} from {label}. {source}", FOOTER_CHARS)
    height_in = fig.get_size_inches()[1]
    fig.text(0.01, 0.01, "\n".join(footer), fontsize=FOOTER_POINTS, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, (len(footer) * FOOTER_POINTS * 1.3 / 72 + 0.06) / height_in, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot().close(fig)


def runs_text(bench, runs):
    return f"{bench} runs: {', '.join(run.label for run in runs)}."


def plot_drift(builds, out, label, config):
    runs = nominal_runs(runs_of(builds, "drift"), "drift", corner_order(config))
    low, high = full_scale_limits(config)
    curves = [(run, read_drift(run.folder / "drift.csv")) for run in runs]

    # draw both curves of each corner
    fig, (axis,) = figure(1, 4.0)
    for index, (run, (temps, simulated, kit)) in enumerate(curves):
        color = f"C{index}"
        axis.plot(temps, simulated, "o-", color=color, markersize=3, label=f"{run.label}, as simulated")
        axis.plot(temps, kit, "s--", color=color, markersize=3, label=f"{run.label}, kit res_xhigh_po tc")

    # mark the limits
    for limit in (low, high):
        axis.axhline(limit, color="red", linewidth=1)
    axis.axhline(design.FULL_SCALE_UA, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_ylim(low - 0.15 * (high - low), high + 0.15 * (high - low))
    axis.text(0.99, high, f"{design.FULL_SCALE_UA:g} uA ±{100 * (high / design.FULL_SCALE_UA - 1):g}%",
              transform=axis.get_yaxis_transform(), ha="right", va="bottom", fontsize=7, color="red")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Full scale (uA)")
    axis.set_title(f"Full scale against temperature after one trim at {design.TRIM_MEASURE_TEMP:g} C, "
                   f"{design.TRIM_MEASURE_VDD:g} V", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, loc="lower left", ncol=2 if len(curves) > 1 else 1)
    path = out / "drift.png"
    save(fig, path, label, runs_text("drift", runs) + " Each corner at its own supply.")
    return path, runs


def plot_settle(builds, out, label, config):
    runs = nominal_runs(runs_of(builds, "settle"), "settle", corner_order(config))
    found = []
    for run in runs:
        try:
            lsb, steps = post.settle_steps(post.levels(open_text(run.folder / "run.log")))
        except (post.PostError, linearity.LevelError) as error:
            raise PlotError(f"{run.folder / 'run.log'}: {error}") from None
        printed = read_printed(run.folder / "post.log", [f"t_{name}_ns" for name, _, _, _ in steps])
        found.append((run, lsb, steps, printed, read_settle_wave(run.folder / "settle_wave.txt")))

    fig, (whole, detail) = figure(2, 4.5, shared=False)
    window_ns = latest = 0.0
    for index, (run, lsb, steps, printed, (times, values)) in enumerate(found):
        color = f"C{index}"
        origin = steps[0][2]

        # draw the whole sequence from the rise's clock edge
        whole.plot([(time - origin) * 1e9 for time in times], [1e3 * value for value in values], color=color,
                   linewidth=1, label=run.label)

        # draw each step's error from its final level in LSB
        for (name, final, start, stop), style in zip(steps, ("-", "--")):
            window = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
            settled = printed[f"t_{name}_ns"]
            detail.plot([(time - start) * 1e9 for time, _ in window], [(value - final) / lsb for _, value in window],
                        style, color=color, linewidth=1, label=f"{run.label} {name}, {settled:.1f} ns")
            detail.axvline(settled, color=color, linestyle=style, linewidth=0.8)
            window_ns = max(window_ns, (stop - start) * 1e9)
            latest = max(latest, settled)

    whole.set_xlabel("Time from the falling clock edge of code 255 (ns)")
    whole.set_ylabel("v(outdiff) (mV)")
    whole.set_title("Full-scale steps 0 to 255 to 0 at 10 MS/s", fontsize=9)
    whole.grid(alpha=0.3)
    whole.legend(fontsize=6.5, loc="upper right")

    # mark the band
    detail.axhspan(-post.SETTLE_BAND_LSB, post.SETTLE_BAND_LSB, color="green", alpha=0.15, linewidth=0)
    detail.set_xlim(0, min(window_ns, 3 * latest))
    detail.set_ylim(-4, 4)
    detail.set_xlabel("Time from each step's falling clock edge (ns)")
    detail.set_ylabel("Error from final (LSB)")
    detail.grid(alpha=0.3)
    detail.legend(fontsize=6, loc="lower right", ncol=2 if len(runs) > 1 else 1,
                  title=f"shaded: ±{post.SETTLE_BAND_LSB:g} LSB band, 1 LSB = step/255", title_fontsize=6)
    path = out / "settle.png"
    save(fig, path, label, runs_text("settle", runs))
    return path, runs


def current_axes(share, deviation, share_columns, deviation_columns):
    """Label the two current panels of a start-up or wake plot and mark the 1% band on the lower one."""
    share.set_ylabel("Current (% of final)")
    share.legend(fontsize=6, loc="lower right", ncol=share_columns)
    band = 100 * STARTUP_BAND
    deviation.axhspan(-band, band, color="green", alpha=0.15, linewidth=0)
    deviation.set_ylim(-5 * band, 5 * band)
    deviation.set_ylabel(f"From final (%),\nband ±{band:g}%")
    deviation.set_xlabel("Time from the start of the supply ramp (us)")
    deviation.legend(fontsize=6, loc="lower right", ncol=deviation_columns)


def plot_startup(builds, out, label, config):
    runs = nominal_runs(runs_of(builds, "startup"), "startup", corner_order(config))
    found = [(run, read_wave(run.folder / "startup_wave.txt", STARTUP_VECTORS),
              read_printed(run.folder / "run.log", ["t_start_us", "t_outp_us", "final_ua", "final_outp_ua"]))
             for run in runs]

    fig, (supply, share, deviation) = figure(3, 5.0)
    latest = end_us = 0.0
    for index, (run, (times, vdd, iref, ioutp), printed) in enumerate(found):
        end_us = max(end_us, times[-1] * 1e6)
        micro = [time * 1e6 for time in times]
        supply.plot(micro, vdd, color=f"C{index}", linewidth=1, label=run.label)

        # draw each current against its final value, whole and near the band
        for current, final, entry, name, style in ((iref, "final_ua", "t_start_us", "converter", "-"),
                                                   (ioutp, "final_outp_ua", "t_outp_us", "outp", "--")):
            percent = [100 * abs(value) * 1e6 / printed[final] for value in current]
            color = f"C{index}" if len(runs) > 1 else ("C0" if name == "converter" else "C1")
            share.plot(micro, percent, style, color=color, linewidth=1,
                       label=f"{run.label} {name}, final {printed[final]:.2f} uA")
            deviation.plot(micro, [value - 100 for value in percent], style, color=color, linewidth=1,
                           label=f"{run.label} {name}, within {100 * STARTUP_BAND:g}% from {printed[entry]:.2f} us")
            deviation.axvline(printed[entry], color=color, linestyle=style, linewidth=0.8)
            latest = max(latest, printed[entry])

    supply.set_ylabel("vdd (V)")
    supply.set_title(f"Start-up on a 10 us supply ramp, trim code {design.TRIM_MEASURE_CODE}, code 255", fontsize=9)
    supply.legend(fontsize=6.5, loc="lower right")
    current_axes(share, deviation, 2 if len(runs) > 1 else 1, 2)
    deviation.set_xlim(0, min(end_us, max(20.0, 2.5 * latest)))
    for axis in (supply, share, deviation):
        axis.grid(alpha=0.3)
    path = out / "startup.png"
    save(fig, path, label, runs_text("startup", runs) + " Converter current is i(viref), outp current is i(voutp).")
    return path, runs


def plot_loop(builds, out, label, config):
    runs = nominal_runs(runs_of(builds, "loop"), "loop", corner_order(config))
    found = []
    for run in runs:
        curves = read_loop(run.folder / "loop.csv")
        names = [f"{quantity}_{code}_{unit}" for code in sorted(curves)
                 for quantity, unit in (("ugf", "mhz"), ("phase_margin", "deg"))]
        found.append((run, curves, read_printed(run.folder / "command.log", names)))

    fig, (gain_axis, phase_axis) = figure(2, 4.5)
    count = 0
    for run, curves, printed in found:
        for code, (frequencies, gains, phases) in sorted(curves.items()):
            color = f"C{count}"
            count += 1
            unity = printed[f"ugf_{code}_mhz"] * 1e6
            margin = printed[f"phase_margin_{code}_deg"]
            gain_axis.semilogx(frequencies, gains, color=color, linewidth=1,
                               label=f"{run.label}, trim {code}: {unity / 1e6:.3f} MHz, margin {margin:.1f} deg")
            phase_axis.semilogx(frequencies, phases, color=color, linewidth=1)

            # mark the unity-gain crossing and the margin
            gain_axis.plot([unity], [0], "o", color=color, markersize=4)
            phase_axis.plot([unity], [margin - 180], "o", color=color, markersize=4)
            phase_axis.annotate("", xy=(unity, margin - 180), xytext=(unity, -180),
                                arrowprops={"arrowstyle": "<->", "color": color, "linewidth": 0.8})
    gain_axis.axhline(0, color="0.4", linewidth=0.8)
    phase_axis.axhline(-180, color="red", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    gain_axis.set_title("V-to-I loop gain by double injection at the OTA input", fontsize=9)
    gain_axis.legend(fontsize=6.5, loc="lower left")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_ylim(-200, 20)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    path = out / "loop.png"
    save(fig, path, label, runs_text("loop", runs) + " Dots: unity gain; arrows: phase margin to -180 deg.")
    return path, runs


def plot_inl(builds, out, label, config):
    order = corner_order(config)
    runs = runs_of(builds, "inl_model")
    run, levels, inl, dnl = worst_run([(run, read_levels(run.folder / "levels.csv")) for run in runs])
    corners = sorted({item.corner for item in runs}, key=corner_rank(order))
    codes = list(range(design.CODES))
    worst_inl = max(inl, key=abs)
    worst_dnl = max(dnl, key=abs)
    fig, (transfer, inl_axis, dnl_axis) = figure(3, 5.0)

    # draw the transfer curve on its endpoint line
    transfer.plot(codes, [1e6 * level for level in levels], color="C0", linewidth=1, label="outp current")
    transfer.plot([0, codes[-1]], [1e6 * levels[0], 1e6 * levels[-1]], "--", color="0.4", linewidth=0.8,
                  label="endpoint line")
    transfer.set_ylabel("outp (uA)")
    transfer.set_title(f"Transfer curve, INL and DNL of {run.label}, worst INL of {len(runs)} runs", fontsize=9)
    transfer.legend(fontsize=6.5, loc="upper left")

    # draw the errors in LSB
    inl_axis.plot(codes, inl, color="C1", linewidth=1)
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.text(0.99, 0.95, f"worst {worst_inl:+.3f} LSB", transform=inl_axis.transAxes, ha="right", va="top",
                  fontsize=7, bbox=LABEL_BOX)
    dnl_axis.plot(codes[1:], dnl, color="C2", linewidth=1)
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("Code")
    dnl_axis.text(0.99, 0.95, f"worst {worst_dnl:+.3f} LSB", transform=dnl_axis.transAxes, ha="right", va="top",
                  fontsize=7, bbox=LABEL_BOX)
    for axis in (transfer, inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
    dnl_axis.set_xlim(0, codes[-1])
    path = out / "inl.png"
    save(fig, path, label, f"Worst by INL of {len(runs)} inl_model runs at {', '.join(corners)}: {run.label}, "
                           f"{run.folder}. DNL at code k is the step from code k - 1.")
    return path, [run]


def plot_wake(builds, out, label, config):
    runs = nominal_runs(runs_of(builds, "wake"), "wake", corner_order(config))
    names = ["t_first_us", "t_second_us", "t_first_converter_us", "t_second_converter_us", "outp_ua", "converter_ua",
             "en_first_us", "en_second_us"]
    found = [(run, read_wave(run.folder / "wake_wave.txt", WAKE_VECTORS), read_printed(run.folder / "run.log", names))
             for run in runs]

    fig, (enable, share, deviation) = figure(3, 5.0)
    for index, (run, (times, en, ioutp, iref), printed) in enumerate(found):
        micro = [time * 1e6 for time in times]
        enable.plot(micro, en, color=f"C{index}", linewidth=1, label=run.label)

        # draw each current against its final value, whole and near the band
        for current, final, entries, name, style in (
                (iref, "converter_ua", ("t_first_converter_us", "t_second_converter_us"), "converter", "-"),
                (ioutp, "outp_ua", ("t_first_us", "t_second_us"), "outp", "--")):
            percent = [100 * abs(value) * 1e6 / printed[final] for value in current]
            color = f"C{index}" if len(runs) > 1 else ("C0" if name == "converter" else "C1")
            share.plot(micro, percent, style, color=color, linewidth=1,
                       label=f"{run.label} {name}, final {printed[final]:.2f} uA")
            times_text = " and ".join(f"{printed[entry]:.2f}" for entry in entries)
            deviation.plot(micro, [value - 100 for value in percent], style, color=color, linewidth=1,
                           label=f"{run.label} {name}, within {100 * STARTUP_BAND:g}% {times_text} us after en")
            for entry, rise in zip(entries, ("en_first_us", "en_second_us")):
                deviation.axvline(printed[rise] + printed[entry], color=color, linestyle=style, linewidth=0.8)

    enable.set_ylabel("en (V)")
    enable.set_title(f"Wake-up after a power-up and after a power-down, trim {design.TRIM_MEASURE_CODE}, code 255",
                     fontsize=9)
    enable.legend(fontsize=6.5, loc="lower right")
    current_axes(share, deviation, 2 if len(runs) > 1 else 1, 2 if len(runs) > 1 else 1)
    for axis in (enable, share, deviation):
        axis.grid(alpha=0.3)
    path = out / "wake.png"
    save(fig, path, label, runs_text("wake", runs) + " Converter current is i(viref), outp current is i(voutp). "
         "Each vertical line marks a current's 1% time after an en rise.")
    return path, runs


PLOTTERS = {"drift": plot_drift, "settle": plot_settle, "startup": plot_startup, "loop": plot_loop, "inl": plot_inl, "wake": plot_wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders.")
    parser.add_argument("--build", action="append", required=True,
                        help="a signoff output folder, such as build/signoff/nooktrim; give more for sim runs")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--run", required=True, help="the run the folders came from, for each plot's footer")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run needs a label")

    failed = []
    for name in args.only:
        print(f"plots: {name}", flush=True)
        try:
            path, runs = PLOTTERS[name]([Path(build) for build in args.build], Path(args.out), args.run, args.config)
        except PlotError as error:
            print(f"plots: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        print(f"plots: wrote {path} from {', '.join(str(run.folder) for run in runs)}", flush=True)
    if failed:
        print(f"plots: {len(failed)} of {len(args.only)} plots failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plots: all {len(args.only)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
