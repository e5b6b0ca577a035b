# ----------------------------------------------------------------------------
# test_inl.py  --  INL from code transitions on made-up staircases
# ----------------------------------------------------------------------------

import math

import pytest

from ourcolsd import inl

LSB = 1e-3
CODES = 800
STEP = LSB / 8


def staircase(bow=0.0, clusters=21, points=10):
    """Clusters of a converter whose transitions lie at T(k) = (k - 0.5) LSB,
    moved by a parabolic bow of the given peak in LSB (positive reads high)."""
    def count(level):
        share = level / (CODES * LSB)
        return math.floor(level / LSB + 0.5 + bow * 4 * share * (1 - share))

    groups = []
    for index in range(clusters):
        centre = CODES * LSB * index / (clusters - 1)
        # a grid point an odd sixteenth of an LSB off each transition
        start = round(min(max(centre - 4.5 * STEP, 0.0), CODES * LSB - 9 * STEP) / STEP) * STEP
        start += STEP / 2
        groups.append([(start + n * STEP, count(start + n * STEP)) for n in range(points)])
    return groups


# Known answers

def test_straight_line_has_no_inl():
    found = inl.transitions(staircase())
    for line in ("endpoint", "best"):
        value, _, lsb = inl.inl(found, line)
        assert abs(value) < 1e-6
        assert lsb == pytest.approx(LSB, rel=1e-6)


def test_transition_sits_between_its_points():
    points = [(0.1 * n, 5 if n < 4 else 6) for n in range(8)]
    assert inl.cluster_transitions(points) == {6: pytest.approx(0.35)}


def test_bow_of_two_lsb():
    found = inl.transitions(staircase(bow=2.0))
    endpoint, code, _ = inl.inl(found, "endpoint")
    best, _, _ = inl.inl(found, "best")
    # the parabola peaks mid-scale against its ends, and a third of it
    # against its best line at the ends
    assert endpoint == pytest.approx(2.0, abs=0.15)
    assert abs(code - CODES / 2) < 60
    assert best == pytest.approx(-4 / 3, abs=0.15)


def test_bow_sign():
    endpoint, _, _ = inl.inl(inl.transitions(staircase(bow=-2.0)), "endpoint")
    assert endpoint == pytest.approx(-2.0, abs=0.15)


def test_dithered_count_uses_density():
    # a count that drops back once gives the level by its share below
    points = [(0.1 * n, count) for n, count in enumerate([3, 3, 4, 3, 4, 4])]
    assert inl.cluster_transitions(points) == {4: pytest.approx(0.25)}


# Worst in both orders

def test_worst_in_both_orders():
    assert inl.worst([0.2, -0.7, 0.5]) == -0.7
    assert inl.worst([0.5, -0.7, 0.2]) == -0.7
    assert inl.worst([0.3, 0.9]) == 0.9
    assert inl.worst([0.9, 0.3]) == 0.9


def test_worst_code_in_both_orders():
    found = {1: 0.0, 2: 1.0, 3: 2.3, 4: 3.0, 5: 3.9, 6: 5.0}
    value, code, _ = inl.inl(found, "endpoint")
    assert (value, code) == (pytest.approx(-0.3), 3)
    swapped = {1: 0.0, 2: 1.1, 3: 2.0, 4: 2.7, 5: 4.0, 6: 5.0}
    value, code, _ = inl.inl(swapped, "endpoint")
    assert (value, code) == (pytest.approx(0.3), 4)


# Missing or garbled input

def test_too_few_transitions_fail():
    with pytest.raises(ValueError):
        inl.inl({1: 0.0, 2: 1.0}, "endpoint")


def test_unknown_line_fails():
    with pytest.raises(ValueError):
        inl.inl({1: 0.0, 2: 1.0, 3: 2.0}, "middle")


def test_uneven_cluster_fails():
    with pytest.raises(ValueError):
        inl.cluster_transitions([(0.0, 1), (0.1, 1), (0.3, 2)])


def test_non_integer_count_fails():
    with pytest.raises(ValueError):
        inl.cluster_transitions([(0.0, 1), (0.1, 1.5)])


def test_nan_input_fails():
    with pytest.raises(ValueError):
        inl.cluster_transitions([(0.0, 1), (float("nan"), 2)])


def test_code_in_two_clusters_fails():
    with pytest.raises(ValueError):
        inl.transitions([[(0.0, 1), (0.1, 2)], [(0.5, 1), (0.6, 2)]])


def test_codes_out_of_order_fail():
    with pytest.raises(ValueError):
        inl.inl({1: 0.0, 2: 2.0, 3: 1.0}, "best")


def test_read_counts(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("0.001 1 0.01\n0.002 2 -0.02\n")
    assert inl.read_counts(path, 2) == [(0.001, 1, 0.01), (0.002, 2, -0.02)]


def test_short_counts_file_fails(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("0.001 1 0.01\n")
    with pytest.raises(ValueError):
        inl.read_counts(path, 2)


def test_garbled_counts_file_fails(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("0.001 1 0.01\n0.002 x 0.02\n")
    with pytest.raises(ValueError):
        inl.read_counts(path, 2)
    path.write_text("0.001 1\n")
    with pytest.raises(ValueError):
        inl.read_counts(path, 1)


def test_missing_counts_file_fails(tmp_path):
    with pytest.raises(OSError):
        inl.read_counts(tmp_path / "none.txt", 1)


# Codes wider than a cluster

IDEAL = {code: code - 0.5 for code in range(1, 11)}


def test_wide_code_bounds_its_inl():
    # count 5 from 3.8 to 6.0: code 5 came at least 0.7 early, code 6 0.5 late
    flats = inl.flat_clusters([[(3.85 + 0.1 * n, 5) for n in range(22)]])
    assert flats == [(5, pytest.approx(3.8), pytest.approx(6.0))]
    value, code, _ = inl.inl(IDEAL, "endpoint", flats)
    assert (value, code) == (pytest.approx(0.7), 5)


def test_wide_code_late_side():
    value, code, _ = inl.inl(IDEAL, "endpoint", [(5, 4.45, 6.3)])
    assert (value, code) == (pytest.approx(-0.8), 6)


def test_flat_within_its_code_adds_nothing():
    value, _, _ = inl.inl(IDEAL, "endpoint", [(5, 4.6, 5.4)])
    assert value == pytest.approx(0.0)


def test_curve_in_transition_order():
    points, slope, _ = inl.curve({3: 2.3, 1: 0.0, 2: 1.0, 4: 3.0}, "endpoint")
    assert [code for code, _, _ in points] == [1, 2, 3, 4]
    assert slope == pytest.approx(1.0)
    assert [error for _, _, error in points] == pytest.approx([0.0, 0.0, -0.3, 0.0])
