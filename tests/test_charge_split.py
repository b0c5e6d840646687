import numpy
import pytest

from farms import charge_split, stimulus
from farms.charge_split import SplitError, balanced_trip, curve, flip_at, parts, split, summary


# INTEGRALS

def test_parts_take_the_sign_of_each_step():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    current = numpy.array([2.0, 0.0, -4.0, -4.0])
    positive, negative = parts(time, current, 0.0, 3.0)
    assert positive == pytest.approx(1.0)
    assert negative == pytest.approx(-6.0)
    assert positive + negative == pytest.approx(numpy.trapezoid(current, time))


def test_parts_ignore_ringing_from_step_to_step():
    time = numpy.arange(0.0, 2.01e-9, 0.1e-9)
    current = 1e-6 + 3e-6 * (-1.0) ** numpy.arange(time.size)
    positive, negative = parts(time, current, 0.0, 2e-9)
    assert positive == pytest.approx(2e-15)
    assert negative == 0.0


def test_parts_interpolate_the_ends():
    time = numpy.array([0.0, 4.0])
    current = numpy.array([0.0, 4.0])
    assert parts(time, current, 1.0, 3.0) == pytest.approx((4.0, 0.0))
    assert parts(time, current, 3.0, 3.0) == (0.0, 0.0)


# SPLIT OF A MADE-UP RAIL CURRENT

VDD = 1.8
IDLE = 5e-9


def made_up_run(plan, pulse=20e-6, back=-4e-6):
    """A rail that leaks IDLE throughout, draws pulse while each written wordline is high and
    1/4 of it for 1 ns after, then gives back for 1 ns."""
    time = numpy.arange(0.0, stimulus.edge_time(len(plan) + 1), 10e-12)
    current = numpy.full_like(time, IDLE)
    wordlines = {f"wl{row}": numpy.zeros_like(time) for row in range(16)}
    for index, cycle in enumerate(plan):
        if not (cycle.enable and cycle.write):
            continue
        edge = stimulus.edge_time(index)
        high = (time >= edge + 1e-9) & (time < edge + 3e-9)
        wordlines[f"wl{cycle.address}"][high] = VDD
        current[high] += pulse
        current[(time >= edge + 3.1e-9) & (time < edge + 4.1e-9)] += pulse / 4
        current[(time >= edge + 5e-9) & (time < edge + 6e-9)] += back
    return {"time": time, "i(vmon)": -current, **wordlines}


def test_split_finds_each_part():
    plan = stimulus.march(reads=False, settle=1, guard=2)
    figures = split(made_up_run(plan), plan, VDD)
    integrate, _, fire, _ = stimulus.march_edges(plan)
    writes = sum(1 for cycle in plan[integrate:fire] if cycle.enable and cycle.write)
    length = stimulus.edge_time(fire) - stimulus.edge_time(integrate)
    assert figures["idle"] == pytest.approx(IDLE, rel=1e-6)
    assert figures["leakage"] == pytest.approx(IDLE * length, rel=1e-6)
    # the wordline crosses vdd/2 between samples, so the edges are good to a sample
    assert figures["contention"] / writes == pytest.approx(20e-6 * 2e-9, rel=0.01)
    assert figures["charging"] / writes == pytest.approx(5e-6 * 1e-9, rel=0.02)
    # IDLE stays positive under the give-back, so the negative part is the give-back less the leakage
    assert figures["given_back"] / writes == pytest.approx((-4e-6 + IDLE) * 1e-9, rel=0.01)
    total = sum(figures[name] for name in ("contention", "charging", "given_back", "leakage", "residue"))
    assert total == pytest.approx(figures["total"], rel=1e-9)


def test_split_needs_every_wordline():
    plan = stimulus.march(reads=False, settle=1, guard=2)
    table = made_up_run(plan)
    table["wl5"][:] = 0.0
    with pytest.raises(SplitError, match="wl5"):
        split(table, plan, VDD)


def test_split_fails_on_a_short_run():
    plan = stimulus.march(reads=False, settle=1, guard=2)
    table = made_up_run(plan)
    keep = table["time"] < stimulus.edge_time(len(plan) // 2)
    with pytest.raises(SplitError, match="window"):
        split({name: values[keep] for name, values in table.items()}, plan, VDD)


def test_summary_shares():
    def pieces(total, leakage):
        return {"total": total, "leakage": leakage, "contention": 0.0, "charging": 0.0, "given_back": 0.0,
                "residue": 0.0, "writes": 0.0, "quiet": 0.0, "idle": leakage / 630e-9}

    figures = summary({0.0: pieces(200e-15, 60e-15), 0.1: pieces(160e-15, 20e-15)}, {0.0: 1e-13, 0.1: 1e-13})
    assert figures["leakage_share0_pct"] == pytest.approx(30.0)
    assert figures["fall100_fc"] == pytest.approx(40.0)
    assert figures["leakage_fall_share100_pct"] == pytest.approx(100.0)
    assert figures["s_pct"] == pytest.approx(20.0)


# FLIPS

def test_flip_on_a_straight_curve():
    shifts, relative = [0, 50, 100], [1.0, 0.95, 0.9]
    # a 10 % trip fraction is a fall of 1/11
    assert flip_at(shifts, relative, 0.1) == pytest.approx(100 * (1 - 1 / 1.1) / 0.1)


def test_flip_outside_the_curve_fails():
    with pytest.raises(SplitError):
        flip_at([0, 100], [1.0, 0.95], 0.1)


def test_balanced_trip_gives_equal_margins():
    low = ([0, 50, 100, 150], [1.0, 0.94, 0.88, 0.82])
    high = ([0, 50, 100, 150], [1.0, 0.80, 0.70, 0.62])
    trip = balanced_trip(low, high)
    assert flip_at(*high, trip) - 20 == pytest.approx(100 - flip_at(*low, trip), abs=1e-6)


def test_curve_from_printed_figures():
    shifts, relative = curve({"charge0_fc": 200.0, "charge100_fc": 170.0, "charge50_fc": 185.0, "s_pct": 15.0})
    assert shifts == [0, 50, 100]
    assert relative == pytest.approx([1.0, 0.925, 0.85])
    with pytest.raises(SplitError):
        curve({"charge100_fc": 170.0})


def test_flips_fail_without_the_extreme_corners(tmp_path):
    (tmp_path / "tt.txt").write_text("charge0_fc = 200\ncharge100_fc = 170\n")
    with pytest.raises(SplitError, match="fs_hot"):
        charge_split.flips(tmp_path)


# DECK

def test_step_cap_goes_on_the_tran_line():
    deck = "* title\n.tran 0.5n 1.0500e-06 uic\n.control\nrun\n.endc"
    assert ".tran 0.5n 1.0500e-06 0 50p uic\n" in charge_split.capped(deck, "50p")
    with pytest.raises(SplitError):
        charge_split.capped("* title\n.op\n", "50p")
