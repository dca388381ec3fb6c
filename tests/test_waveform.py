"""Settling extractor on waveforms with known answers."""

import math

import pytest

from nooktrim import waveform


def exponential(tau, start, stop, initial, final, step=0.05e-9):
    times = [start + k * step for k in range(int((stop - start) / step) + 1)]
    return times, [final + (initial - final) * math.exp(-(time - start) / tau) for time in times]


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (-0.5, 0.5)])
def test_single_pole_settles_in_known_time(initial, final):
    tau, band = 6e-9, 1.0 / 510
    times, values = exponential(tau, 0.0, 100e-9, initial, final)
    expected = tau * math.log(abs(final - initial) / band)
    assert waveform.settling_time(times, values, 0.0, 99e-9, final, band) == pytest.approx(expected, rel=1e-3)


def test_doubled_time_constant_doubles_the_time():
    band = 1.0 / 510
    fast = waveform.settling_time(*exponential(5e-9, 0, 100e-9, 0, 1), 0, 99e-9, 1, band)
    slow = waveform.settling_time(*exponential(10e-9, 0, 150e-9, 0, 1), 0, 149e-9, 1, band)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_late_glitch_sets_the_last_exit():
    times, values = exponential(2e-9, 0, 100e-9, 0, 1)
    values = [value + (0.01 if 60e-9 <= time <= 61e-9 else 0) for time, value in zip(times, values)]
    assert waveform.settling_time(times, values, 0, 99e-9, 1, 0.002) == pytest.approx(61e-9, abs=0.1e-9)


def test_unsettled_waveform_fails():
    times, values = exponential(50e-9, 0, 100e-9, 0, 1)
    with pytest.raises(waveform.WaveformError, match="still outside"):
        waveform.settling_time(times, values, 0, 99e-9, 1, 0.002)


def test_step_that_never_left_the_band_fails():
    times = [k * 1e-9 for k in range(101)]
    with pytest.raises(waveform.WaveformError, match="never left"):
        waveform.settling_time(times, [1.0] * 101, 0, 99e-9, 1.0, 0.002)


def test_window_outside_the_samples_fails():
    times, values = exponential(2e-9, 0, 50e-9, 0, 1)
    with pytest.raises(waveform.WaveformError, match="do not cover"):
        waveform.settling_time(times, values, 0, 80e-9, 1, 0.002)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1\n 1e-9 abc\n")
    with pytest.raises(waveform.WaveformError, match="not numbers"):
        waveform.read_columns(path)
    path.write_text(" 2e-9 0.1\n 1e-9 0.2\n")
    with pytest.raises(waveform.WaveformError, match="backwards"):
        waveform.read_columns(path)
    path.write_text("")
    with pytest.raises(waveform.WaveformError):
        waveform.read_columns(path)


def bumps(first, second, level=0.37, step=0.1e-9):
    """A flat level with a half-sine bump of height first at 100 ns and one of height second at 300 ns."""
    times = [k * step for k in range(int(500e-9 / step) + 1)]
    values = []
    for time in times:
        value = level
        for centre, height in ((100e-9, first), (300e-9, second)):
            if abs(time - centre) < 20e-9:
                value += height * math.cos(math.pi * (time - centre) / 40e-9)
        values.append(value)
    return times, values


@pytest.mark.parametrize("first, second, expected", [(-0.030, 0.020, 0.030), (0.020, -0.030, 0.030),
                                                     (0.040, -0.030, 0.040), (-0.030, 0.040, 0.040)])
def test_largest_excursion_takes_the_worst_in_either_order(first, second, expected):
    times, values = bumps(first, second)
    assert waveform.largest_excursion(times, values, 50e-9, 450e-9) == pytest.approx(expected, rel=1e-4)


def test_excursion_is_measured_from_the_level_at_start():
    times, values = bumps(0.0, 0.0)
    values = [value + (0.01 if time >= 200e-9 else 0.0) for time, value in zip(times, values)]
    assert waveform.largest_excursion(times, values, 50e-9, 450e-9) == pytest.approx(0.01, rel=1e-6)
    assert waveform.largest_excursion(times, values, 250e-9, 450e-9) == pytest.approx(0.0, abs=1e-12)


def test_excursion_outside_the_samples_fails():
    times, values = bumps(0.01, 0.0)
    with pytest.raises(waveform.WaveformError):
        waveform.largest_excursion(times, values, 50e-9, 600e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.largest_excursion(times, values, 300e-9, 300e-9)
