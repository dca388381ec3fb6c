"""Settling time from a sampled waveform."""

import math


class WaveformError(ValueError):
    """The waveform can't give a settling time."""


def read_columns(path):
    """(times, values) from an ngspice wrdata file of one vector: time and value on each line."""
    times, values = [], []
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) < 2:
                raise WaveformError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not numbers: {line.strip()!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise WaveformError(f"{path}:{number}: not finite")
            if times and time < times[-1]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path} holds {len(times)} samples")
    return times, values


def settling_time(times, values, start, stop, final, band):
    """Time from start to the last exit from final +- band before stop, interpolated between samples.

    The waveform must lie inside the band at stop, and outside it somewhere after start: a step that never
    left the band measures nothing, so it fails rather than reading as zero."""
    if band <= 0 or not stop > start:
        raise WaveformError("the band must be positive and the window must not be empty")
    if times[0] > start or times[-1] < stop:
        raise WaveformError(f"the samples from {times[0]:g} to {times[-1]:g} s do not cover {start:g} to {stop:g} s")
    window = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise WaveformError("fewer than two samples in the window")

    def outside(value):
        return abs(value - final) > band

    if outside(window[-1][1]):
        raise WaveformError(f"the waveform is still outside the band at {window[-1][0]:g} s")
    last = None
    for (time, value), (next_time, next_value) in zip(window, window[1:]):
        if outside(value) and not outside(next_value):
            edge = final + math.copysign(band, value - final)
            last = time + (next_time - time) * (edge - value) / (next_value - value)
    if last is None:
        raise WaveformError("the waveform never left the band, so there was no step to settle")
    return last - start


def largest_excursion(times, values, start, stop):
    """Largest distance in either direction from the level at start, over the samples from start to stop."""
    if not stop > start:
        raise WaveformError("the window must not be empty")
    if times[0] > start or times[-1] < stop:
        raise WaveformError(f"the samples from {times[0]:g} to {times[-1]:g} s do not cover {start:g} to {stop:g} s")
    after = next(index for index, time in enumerate(times) if time >= start)
    if times[after] == start or after == 0:
        baseline = values[after]
    else:
        share = (start - times[after - 1]) / (times[after] - times[after - 1])
        baseline = values[after - 1] + share * (values[after] - values[after - 1])
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise WaveformError("fewer than two samples in the window")
    return max(abs(value - baseline) for value in window)
