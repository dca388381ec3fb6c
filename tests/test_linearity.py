"""Linearity extractors on staircases with known answers."""

import math

import pytest

from nooktrim import linearity


def staircase(errors_lsb, lsb=4e-3, offset=0.1):
    return [offset + (code + error) * lsb for code, error in enumerate(errors_lsb)]


def test_ideal_staircase_has_no_error():
    levels = staircase([0.0] * 256)
    assert max(map(abs, linearity.inl(levels))) == pytest.approx(0, abs=1e-9)
    assert max(map(abs, linearity.dnl(levels))) == pytest.approx(0, abs=1e-9)


def test_known_bump_gives_known_inl_and_dnl():
    errors = [0.0] * 256
    errors[100] = 0.6
    levels = staircase(errors)
    index, value = linearity.worst(linearity.inl(levels))
    assert (index, value) == (100, pytest.approx(0.6))
    steps = linearity.dnl(levels)
    assert steps[99] == pytest.approx(0.6)
    assert steps[100] == pytest.approx(-0.6)


def test_doubled_step_at_midscale_is_seen():
    levels = staircase([0.0] * 128 + [1.0] * 128)
    assert linearity.dnl(levels)[127] == pytest.approx(2 * 255 / 256 - 1)


def test_endpoint_line_removes_gain_and_offset():
    levels = [0.37 + 2.5 * (code + (0.3 if code == 7 else 0.0)) for code in range(16)]
    assert linearity.inl(levels)[7] == pytest.approx(0.3)


def test_falling_staircase_keeps_the_sign_of_errors():
    errors = [0.0] * 16
    errors[5] = 0.4
    levels = [-level for level in staircase(errors)]
    assert linearity.inl(levels)[5] == pytest.approx(0.4)


@pytest.mark.parametrize("values, expected", [([0.1, -0.7, 0.3], (1, -0.7)), ([0.3, -0.2, 0.8], (2, 0.8)),
                                              ([-0.9, 0.2, 0.5], (0, -0.9)), ([0.5, 0.2, -0.9], (2, -0.9))])
def test_worst_pick_in_both_orders(values, expected):
    assert linearity.worst(values) == expected
    reversed_index, reversed_value = linearity.worst(list(reversed(values)))
    assert (len(values) - 1 - reversed_index, reversed_value) == expected


def test_code_errors_from_an_unordered_sequence():
    lsb = 4e-3
    samples = [(255, 255 * lsb), (0, 0.0), (128, 128.25 * lsb), (127, 127 * lsb), (0, 0.0)]
    errors = dict(linearity.code_errors(samples))
    assert errors[128] == pytest.approx(0.25)
    assert errors[127] == pytest.approx(0.0)
    assert linearity.worst(error for _, error in linearity.code_errors(samples)) == (2, pytest.approx(0.25))


@pytest.mark.parametrize("levels", [[0.1, "x", 0.3], [0.1, math.nan, 0.3], [0.2, 0.2, 0.2], [0.1, 0.2], []])
def test_garbled_levels_fail(levels):
    with pytest.raises(linearity.LevelError):
        linearity.inl(levels)


def test_code_errors_need_both_endpoints():
    with pytest.raises(linearity.LevelError):
        linearity.code_errors([(1, 0.1), (2, 0.2), (3, 0.3)], low_code=0, high_code=3)


def test_no_errors_to_pick_fails():
    with pytest.raises(linearity.LevelError):
        linearity.worst([])
