import re

import pytest

from irilay import kit as kits
from irilay.primitives.matched import (CommonCentroidPair, InterdigitatedPair, RatioedMirror, interleave,
                                        stripe_roles)

from tcl_geometry import shapes


# BAD INPUT

@pytest.mark.parametrize("arguments, message", [
    (("n", 2, 0.5, 3, "ABAB"), "even finger count"),
    (("n", 2, 0.5, 5, "ABBA"), "even finger count"),
    (("n", 2, 0.5, 0, "ABAB"), "minimum"),
    (("n", 2, 0.5, 4, "AABB"), "unknown pattern"),
    (("n", 0.41, 0.5, 4, "ABAB"), "minimum"),
    (("n", 2, 0.49, 4, "ABAB"), "minimum"),
    (("x", 2, 0.5, 4, "ABAB"), "device type"),
])
def test_interdigitated_pair_refuses(arguments, message):
    with pytest.raises(ValueError, match=message):
        InterdigitatedPair(*arguments)


@pytest.mark.parametrize("ratio, message", [
    ((0, 3), "minimum"),
    ((3, 0), "minimum"),
    ((1.5, 3), "whole number"),
    ((3, 2.0), "whole number"),
    ((3,), "pair of whole numbers"),
    ("3:7", "pair of whole numbers"),
])
def test_mirror_refuses(ratio, message):
    with pytest.raises(ValueError, match=message):
        RatioedMirror("n", 2, 1.0, ratio)


@pytest.mark.parametrize("array", [3, 0, True, "2x2"])
def test_centroid_refuses(array):
    with pytest.raises(ValueError, match="array"):
        CommonCentroidPair("n", 2, 0.5, array)


def test_dummies_must_be_a_flag():
    with pytest.raises(ValueError, match="dummies"):
        RatioedMirror("n", 2, 1.0, (1, 2), dummies="yes")


@pytest.mark.parametrize("make", [
    lambda: InterdigitatedPair("n", 2, 0.5, 4, kit="nokit"),
    lambda: CommonCentroidPair("n", 2, 0.5, 2, kit="nokit"),
    lambda: RatioedMirror("n", 2, 0.5, (1, 1), kit="nokit"),
])
def test_unknown_kit(make):
    with pytest.raises(kits.KitError, match="nokit"):
        make()


# UNIT ORDER

@pytest.mark.parametrize("first, second", [(3, 7), (7, 3), (1, 4), (4, 1), (2, 5), (1, 1)])
def test_interleave_counts(first, second):
    units = interleave(first, second)
    assert units.count("A") == first and units.count("B") == second


def test_interleave_spreads_the_smaller_side():
    assert interleave(3, 7) == "BABBABBBAB"
    assert interleave(2, 2) == "ABAB"


def test_stripe_roles_put_dummies_on_the_source():
    assert stripe_roles("-AB-") == ["S", "S", "S", "A", "S", "B", "S", "S", "S"]


@pytest.mark.parametrize("pattern, units", [("ABAB", "ABABABAB"), ("ABBA", "ABBAABBA")])
def test_patterns(pattern, units):
    assert InterdigitatedPair("n", 2, 0.5, 8, pattern).units == units


def test_centroid_rows_balance_both_ways():
    rows = CommonCentroidPair("n", 2, 0.5, 4, dummies=False).rows()
    for label in "AB":
        xs = [x for row in rows for x, unit in enumerate(row) if unit == label]
        ys = [y for y, row in enumerate(rows) for unit in row if unit == label]
        assert sum(xs) / len(xs) == 1.5 and sum(ys) / len(ys) == 1.5


# GEOMETRY OF THE TCL

def fingers(script):
    return [int(n) for n in re.findall(r"gencell_makecell \S+ .*?\bnf (\d+)", script)]


@pytest.mark.parametrize("cell, expected", [
    (InterdigitatedPair("n", 2, 0.5, 4, dummies=False), [8]),
    (InterdigitatedPair("n", 2, 0.5, 4, dummies=True), [12]),
    (RatioedMirror("n", 2, 1.0, (3, 7), dummies=True), [24]),
    (CommonCentroidPair("n", 2, 0.5, 2, dummies=False), [4, 4]),
    (CommonCentroidPair("n", 2, 0.5, 4, dummies=True), [12] * 6),
])
def test_finger_counts(cell, expected):
    assert fingers(cell.layout().script()) == expected


def test_mirror_schematic_repeats_identical_units():
    devices = RatioedMirror("n", 2, 1.0, (3, 7)).devices()
    assert len(devices) == 10
    assert {tuple(sorted(d.params.items())) for d in devices} == {tuple(sorted(devices[0].params.items()))}
    assert sum(d.nets["D"] == "in" for d in devices) == 3
    assert all(d.nets["G"] == "in" for d in devices)


def test_pair_labels_sit_on_their_own_bars():
    script = InterdigitatedPair("n", 2, 0.5, 4).layout().script()
    labels = {text: (layer, rect) for op, layer, rect, text in shapes(script) if op == "label"}
    assert labels["da"][1][1] > 0 > labels["db"][1][3]
    assert labels["da"][0] == labels["db"][0] == "metal3"
