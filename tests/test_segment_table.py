"""Segment table of the drawn core."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import segment_table as table  # noqa: E402

CENTRE_X = (table.COLUMNS - 1) / 2
CENTRE_Y = (table.ROWS - 1) / 2
UNARY = [f"seg{index}" for index in range(15)]


@pytest.fixture(scope="module")
def places():
    return table.places()


def partner(place):
    c, r = place
    return table.COLUMNS - 1 - c, table.ROWS - 1 - r


def test_every_place_is_used_once(places):
    used = [place for units in places.values() for place in units]
    assert len(used) == 272
    assert len(set(used)) == 272
    assert all(0 <= c < table.COLUMNS and 0 <= r < table.ROWS for c, r in used)


def test_unit_counts(places):
    assert [len(places[group]) for group in UNARY] == [16] * 15
    assert [len(places[f"seg{index}"]) for index in range(15, 19)] == [8, 4, 2, 1]
    assert len(places["ref"]) == 16
    assert len(places[table.SPARE]) == 1
    assert table.segment_units() == [16] * 15 + [8, 4, 2, 1]


@pytest.mark.parametrize("group", UNARY + ["ref", "seg15", "seg16", "seg17"])
def test_group_is_point_symmetric_about_the_centre(places, group):
    units = set(places[group])
    assert {partner(place) for place in units} == units
    assert sum(c for c, _ in units) / len(units) == CENTRE_X
    assert sum(r for _, r in units) / len(units) == CENTRE_Y


def test_one_unit_segment_shares_its_pair_with_the_spare(places):
    (unit,), (spare,) = places["seg18"], places[table.SPARE]
    assert partner(unit) == spare


@pytest.mark.parametrize("group", UNARY + ["ref"])
def test_unary_group_holds_one_row_pair_and_all_quadrants(places, group):
    rows = {r for _, r in places[group]}
    assert len(rows) == 2 and sum(rows) == table.ROWS - 1
    quadrants = {(c > CENTRE_X, r > CENTRE_Y) for c, r in places[group]}
    assert quadrants == {(False, False), (False, True), (True, False), (True, True)}


def test_each_row_pair_holds_two_unary_groups(places):
    for k in range(table.ROWS // 2):
        owners = {group for group in UNARY + ["ref"] if {r for _, r in places[group]} == {k, table.ROWS - 1 - k}}
        assert len(owners) == 2


def test_switch_sizes_follow_the_units():
    sizes = [table.switch_fingers(units) for units in table.segment_units()]
    assert sizes == [(16, 0.42)] * 15 + [(8, 0.42), (4, 0.42), (2, 0.42), (1, 0.42)]
