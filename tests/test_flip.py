from pathlib import Path

import pytest

from farms.flip import FlipError, flip_point, main, read_points

CASES = Path(__file__).resolve().parent / "cases/flip"


# KNOWN CROSSINGS

def test_rising_data():
    assert flip_point([0, 20, 40, 60, 80], [-30, -18, -6, 6, 18]) == pytest.approx(50.0)


def test_falling_data():
    assert flip_point([0, 20, 40, 60, 80], [24, 16, 8, -4, -16]) == pytest.approx(40 + 20 * 8 / 12)


def test_reversed_order_gives_the_same_point():
    shifts, values = [0, 20, 40, 60, 80], [-30, -18, -6, 6, 18]
    assert flip_point(shifts[::-1], values[::-1]) == pytest.approx(50.0)
    assert flip_point([40, 0, 80, 20, 60], [-6, -30, 18, -18, 6]) == pytest.approx(50.0)


def test_point_on_the_level():
    assert flip_point([0, 10, 20], [-1.0, 0.0, 1.0]) == pytest.approx(10.0)


def test_flag_change_in_both_directions():
    assert flip_point([0, 20, 40, 60, 80], [0, 0, 0, 1, 1], level=0.5) == pytest.approx(50.0)
    assert flip_point([0, 20, 40, 60, 80], [1, 1, 0, 0, 0], level=0.5) == pytest.approx(30.0)


def test_level_other_than_zero_catches_a_wrong_offset():
    assert flip_point([0, 100], [0, 10], level=2.5) == pytest.approx(25.0)


def test_files():
    assert flip_point(*read_points(CASES / "falling.csv")) == pytest.approx(40 + 20 * 8 / 12)
    assert flip_point(*read_points(CASES / "flag_reversed.txt"), level=0.5) == pytest.approx(50.0)


def test_command_line(capsys):
    assert main([str(CASES / "flag_reversed.txt"), "--level", "0.5"]) == 0
    assert "flip_mv = 50.00" in capsys.readouterr().out


# BAD INPUT

@pytest.mark.parametrize("shifts, values", [
    ([0, 20, 40], [5, 3, 1]),
    ([0, 20, 40], [0, 0, 0]),
    ([0, 20, 40], [-1, 2, -3]),
    ([0, 20, 20], [-1, 1, 2]),
    ([0], [1]),
    ([], []),
    ([0, 20], [-1, float("nan")]),
    ([0, 20, 40], [-1, 1]),
])
def test_bad_data_fails(shifts, values):
    with pytest.raises(FlipError):
        flip_point(shifts, values)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "no_crossing.txt"])
def test_bad_file_fails(name):
    assert main([str(CASES / name)]) != 0


# EXTRAPOLATION

def test_extrapolates_past_either_end():
    assert flip_point([20, 100], [-10, -50], extrapolate=True) == pytest.approx(0.0)
    assert flip_point([20, 100], [50, 10], extrapolate=True) == pytest.approx(120.0)
    assert flip_point([0, 50, 100], [30, 20, 15], extrapolate=True) == pytest.approx(250.0)
    assert flip_point([0, 50, 100], [-4, -20, -30], extrapolate=True) == pytest.approx(-12.5)


def test_extrapolation_keeps_interpolation_inside():
    assert flip_point([20, 100], [30, -50], extrapolate=True) == pytest.approx(50.0)


def test_flat_data_has_no_extrapolated_point():
    with pytest.raises(FlipError):
        flip_point([20, 100], [5, 5], extrapolate=True)


def test_flat_end_pair_has_no_extrapolated_point():
    with pytest.raises(FlipError):
        flip_point([0, 50, 100], [5, 3, 3], extrapolate=True)
