"""Segment controls of the input code."""

import pytest

from nooktrim import design


def test_code_255_lights_every_segment():
    assert design.segment_bits(255) == [1] * 19


def test_midscale_carry():
    assert design.segment_bits(127) == [1] * 7 + [0] * 8 + [1, 1, 1, 1]
    assert design.segment_bits(128) == [1] * 8 + [0] * 7 + [0, 0, 0, 0]


def test_binary_segments_run_from_eight_units_down():
    assert design.segment_bits(8)[15:] == [1, 0, 0, 0]
    assert design.segment_bits(1)[15:] == [0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 256, 3.5])
def test_code_outside_the_range_fails(code):
    with pytest.raises(ValueError):
        design.segment_bits(code)
