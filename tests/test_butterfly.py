import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from farms.butterfly import RISE_TOLERANCE, CurveError, main, margin, read_curve

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/butterfly"
VDD = 1.8


def step(switch, low=0.0, high=VDD):
    """Ideal inverter that switches at one input level."""
    return numpy.array([0.0, switch, switch, VDD]), numpy.array([high, high, low, low])


def piecewise():
    """Gentle slope to (0.8, 1.4), steep fall to (1.2, 0), then flat."""
    return numpy.array([0.0, 0.8, 1.2, VDD]), numpy.array([VDD, 1.4, 0.0, 0.0])


def logistic(switch, gain, low=0.0, high=VDD):
    inputs = numpy.linspace(0.0, VDD, 1801)
    return inputs, low + (high - low) / (1.0 + numpy.exp(gain * (inputs - switch)))


def square_scan(curve1, curve2):
    """Reference by a direct scan of squares: lower-left corner on curve 2, upper-right under curve 1.

    Gives the lobe where Q is low. The other lobe is the same scan with the curves swapped.
    A square that leaves the sweep does not count, so an open lobe ends at the rails.
    """
    (q1, qb1), (qb2, q2) = curve1, curve2
    best = 0.0
    for y in numpy.linspace(0.0, VDD, 3601):
        x = numpy.interp(y, qb2, q2)
        room = lambda side: numpy.interp(x + side, q1, qb1, right=-numpy.inf) - (y + side)
        if room(0.0) < 0:
            continue
        low, high = 0.0, VDD
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if room(middle) >= 0 else (low, middle)
        best = max(best, low)
    return best


# KNOWN SQUARES

def test_ideal_steps_symmetric():
    found = margin(*step(0.9), *step(0.9))
    assert found.snm == pytest.approx(0.9, abs=1e-9)
    assert found.lobe_q0 == pytest.approx(0.9, abs=1e-9)
    assert found.lobe_q1 == pytest.approx(0.9, abs=1e-9)


def test_ideal_steps_with_unequal_lobes():
    # lobes are [0, 0.6] x [1.0, 1.8] (square 0.6) and [0.6, 1.8] x [0, 1.0] (square 1.0)
    found = margin(*step(0.6), *step(1.0))
    assert found.lobe_q0 == pytest.approx(0.6, abs=1e-9)
    assert found.lobe_q1 == pytest.approx(1.0, abs=1e-9)
    assert found.snm == pytest.approx(0.6, abs=1e-9)


def test_smaller_lobe_wins_in_both_orders():
    # the small lobe on the Q-high side this time: [1.2, 1.8] x [0, 0.8]
    other = margin(*step(1.2), *step(0.8))
    assert other.lobe_q0 == pytest.approx(1.0, abs=1e-9)
    assert other.lobe_q1 == pytest.approx(0.6, abs=1e-9)
    assert other.snm == pytest.approx(0.6, abs=1e-9)

    # swapping the two half cells mirrors the plot and swaps the lobes
    swapped = margin(*step(1.0), *step(0.6))
    assert swapped.lobe_q0 == pytest.approx(1.0, abs=1e-9)
    assert swapped.lobe_q1 == pytest.approx(0.6, abs=1e-9)
    assert swapped.snm == pytest.approx(0.6, abs=1e-9)


def test_raised_low_level():
    # a read-like step with the low output at 0.3 V: lobe [0.3, 0.9] x [0.9, 1.8]
    found = margin(*step(0.9, low=0.3), *step(0.9, low=0.3))
    assert found.snm == pytest.approx(0.6, abs=1e-9)


def test_piecewise_linear_by_hand():
    # The square sits with its lower-left corner at (0, 1.2), where curve 2 leaves the axis,
    # and its upper-right corner on the gentle segment y = 1.8 - 0.5 x: 1.2 + s = 1.8 - 0.5 s.
    found = margin(*piecewise(), *piecewise())
    assert found.snm == pytest.approx(0.4, abs=1e-9)
    assert found.lobe_q0 == pytest.approx(0.4, abs=1e-9)


def test_scaling_both_axes_doubles_the_margin():
    inputs, outputs = piecewise()
    found = margin(2 * inputs, 2 * outputs, 2 * inputs, 2 * outputs)
    assert found.snm == pytest.approx(0.8, abs=1e-9)


def test_smooth_unequal_curves_agree_with_a_square_scan():
    curve1, curve2 = logistic(0.8, 25.0), logistic(1.0, 12.0, low=0.15)
    found = margin(*curve1, *curve2)
    assert found.lobe_q0 == pytest.approx(square_scan(curve1, curve2), abs=1e-3)
    assert found.lobe_q1 == pytest.approx(square_scan(curve2, curve1), abs=1e-3)
    assert abs(found.lobe_q0 - found.lobe_q1) > 0.05
    assert found.snm == min(found.lobe_q0, found.lobe_q1)


def test_point_order_does_not_matter():
    inputs, outputs = logistic(0.8, 25.0)
    forward = margin(inputs, outputs, inputs, outputs)
    backward = margin(inputs[::-1], outputs[::-1], inputs[::-1], outputs[::-1])
    assert backward.snm == pytest.approx(forward.snm, abs=1e-12)


def test_monostable_pair_has_no_margin():
    # curve 2 never lets Q fall below 1.2 V, so only the Q-high state exists
    curve1, curve2 = logistic(0.9, 30.0), logistic(0.9, 30.0, low=1.2)
    found = margin(*curve1, *curve2)
    assert found.snm == 0.0
    assert found.lobe_q0 == 0.0
    assert found.lobe_q1 == pytest.approx(square_scan(curve2, curve1), abs=1e-3)
    assert found.lobe_q1 > 0.5


def test_monostable_pair_reports_the_open_lobe():
    # Q-high lobe, lower-left corner at (0.6, 0) on curve 1 and upper-right corner at (1.6, 1.0)
    # on the step of curve 2, where Q drops from 1.8 to 1.2 V
    found = margin(*step(0.6), *step(1.0, low=1.2))
    assert found.lobe_q0 == 0.0
    assert found.lobe_q1 == pytest.approx(1.0, abs=1e-9)
    assert found.snm == 0.0

    # curve 1 with the raised level mirrors it into the Q-low lobe
    mirrored = margin(*step(1.0, low=1.2), *step(0.6))
    assert mirrored.lobe_q0 == pytest.approx(1.0, abs=1e-9)
    assert mirrored.lobe_q1 == 0.0
    assert mirrored.snm == 0.0

    # the smaller switching level gives the smaller open lobe: [1.0, 1.6] x [0, 0.6]
    other = margin(*step(1.0), *step(0.6, low=1.2))
    assert other.lobe_q0 == 0.0
    assert other.lobe_q1 == pytest.approx(0.6, abs=1e-9)
    assert other.snm == 0.0


# BAD INPUT

@pytest.mark.parametrize("curve", [
    (numpy.linspace(0, VDD, 10), numpy.linspace(0, VDD, 10)),
    (numpy.linspace(0, VDD, 10), numpy.full(10, 0.9)),
    (numpy.linspace(0, VDD, 10), numpy.r_[numpy.linspace(VDD, 0, 9), numpy.nan]),
    (numpy.linspace(0, VDD, 10), numpy.linspace(VDD, 0, 9)),
    (numpy.array([0.0, 1.8]), numpy.array([1.8, 0.0])),
    (["a", "b", "c"], [1, 2, 3]),
])
def test_garbled_curve_fails(curve):
    with pytest.raises(CurveError):
        margin(*curve, *step(0.9))


def cut(curve, low, high):
    inputs, outputs = curve
    kept = (inputs >= low - 1e-9) & (inputs <= high + 1e-9)
    return inputs[kept], outputs[kept]


@pytest.mark.parametrize("low, high", [
    (0.0, 0.7),  # stops before the switching point
    (1.1, VDD),  # starts after it
    (0.0, 1.0),  # passes the switching point and stops before the curves cross at the Q-high state
    (0.8, VDD),  # the same at the Q-low state
])
@pytest.mark.parametrize("which", [1, 2])
def test_sweep_cut_short_fails(low, high, which):
    full = logistic(0.9, 25.0)
    curves = [full, full]
    curves[which - 1] = cut(full, low, high)
    with pytest.raises(CurveError, match=f"curve {which} is swept from {low:g} to {high:g} V, short of"):
        margin(*curves[0], *curves[1])


def write_curve(path, inputs, outputs):
    rows = [f"{forced / VDD:.6e} {forced:.6e} {free:.6e}" for forced, free in zip(inputs, outputs)]
    path.write_text("v-sweep v(in) v(out)\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("outputs", [
    0.45 + 0.5 * numpy.linspace(0.0, VDD, 1801),  # 0.5 mV a step on a 0.9 V swing
    VDD - logistic(0.9, 25.0)[1],                # a buffer, 11 mV a step at most
], ids=["ramp", "buffer"])
@pytest.mark.parametrize("which", [1, 2])
def test_finely_sampled_rising_curve_fails(outputs, which, tmp_path, capsys):
    inputs = numpy.linspace(0.0, VDD, 1801)
    assert numpy.diff(outputs).max() < RISE_TOLERANCE * numpy.ptp(outputs)
    curves = [write_curve(tmp_path / "inverter.dat", *logistic(0.9, 25.0))] * 2
    curves[which - 1] = write_curve(tmp_path / "rising.dat", inputs, outputs)
    assert main([str(curve) for curve in curves]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"butterfly: curve {which} does not invert: its output climbs by 100% of its swing" in captured.err


def test_curves_that_do_not_overlap_fail():
    inputs, outputs = step(0.9)
    with pytest.raises(CurveError):
        margin(inputs, outputs, inputs + 10.0, outputs)


def test_reads_a_wrdata_file():
    inputs, outputs = read_curve(CASES / "curve_step.dat")
    assert inputs.size == 5
    assert outputs[0] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat", "empty.dat", "short_row.dat"])
def test_bad_file_fails(name):
    with pytest.raises(CurveError):
        read_curve(CASES / name)
    assert main([str(CASES / name), str(CASES / "curve_step.dat")]) != 0


def test_command_line(capsys):
    assert main([str(CASES / "curve_step.dat"), str(CASES / "curve_step.dat")]) == 0
    assert "snm_mv = 900.00" in capsys.readouterr().out
    done = subprocess.run([sys.executable, "-m", "farms.butterfly", str(CASES / "garbled.dat"), str(CASES / "curve_step.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
