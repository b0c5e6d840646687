import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT_TWO = numpy.sqrt(2.0)
RISE_TOLERANCE = 0.02   # share of the swing that an inverting curve may climb over any stretch
ZERO_BAND = 1e-4        # share of the swing below which the two curves count as touching
SPAN_TOLERANCE = 1e-3   # share of the swing by which an output may pass the end of a sweep


class CurveError(ValueError):
    pass


@dataclass
class Margin:
    snm: float      # smaller lobe, volts
    lobe_q0: float  # square in the lobe where Q is low and QB high
    lobe_q1: float  # square in the lobe where Q is high and QB low


def _checked(inputs, outputs, name):
    """Points of one half-cell curve, sorted by input, with the curve checked to invert."""
    try:
        inputs = numpy.asarray(inputs, dtype=float)
        outputs = numpy.asarray(outputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise CurveError(f"{name} is not numeric: {error}") from None
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise CurveError(f"{name} needs two one-dimensional arrays of equal length")
    if inputs.size < 3:
        raise CurveError(f"{name} needs at least three points")
    if not (numpy.all(numpy.isfinite(inputs)) and numpy.all(numpy.isfinite(outputs))):
        raise CurveError(f"{name} holds a value that is not finite")

    # ties in the input (an ideal step) keep the high output first
    order = numpy.lexsort((-outputs, inputs))
    inputs, outputs = inputs[order], outputs[order]
    swing = numpy.ptp(outputs)
    if swing <= 0:
        raise CurveError(f"{name} has no swing")

    # A climb is measured from the lowest output so far, because a fine sweep can climb far
    # in steps that each stay under the tolerance.
    climb = numpy.max(outputs - numpy.minimum.accumulate(outputs))
    if climb > RISE_TOLERANCE * swing:
        raise CurveError(f"{name} does not invert: its output climbs by {climb / swing:.0%} of its swing "
                         f"as its input rises")
    return inputs, outputs


def _check_spans(curves, names):
    """Every sweep must reach past the outputs of both curves, or it can miss a stable point."""
    lowest = min(outputs.min() for _, outputs in curves)
    highest = max(outputs.max() for _, outputs in curves)
    slack = SPAN_TOLERANCE * (highest - lowest)
    for (inputs, _), name in zip(curves, names):
        if inputs[0] > lowest + slack or inputs[-1] < highest - slack:
            raise CurveError(f"{name} is swept from {inputs[0]:.4g} to {inputs[-1]:.4g} V, short of the "
                             f"{lowest:.4g} to {highest:.4g} V that the outputs reach")


def _rotated(q, qb):
    u = (q - qb) / ROOT_TWO
    v = (q + qb) / ROOT_TWO
    order = numpy.argsort(u, kind="stable")
    return u[order], v[order]


def _lobes(position, distance, band):
    """Largest separation in the lobe where Q is low (positive) and where Q is high (negative).

    In a bistable cell the lobes are the stretches on either side of a crossing from positive
    to negative, the metastable point. Past a stable point the curves part again, and those
    tails must not count.
    """
    signs = numpy.where(distance > band, 1, numpy.where(distance < -band, -1, 0))
    kept = signs != 0
    signs, values, position = signs[kept], numpy.abs(distance[kept]), position[kept]
    if signs.size == 0:
        return 0.0, 0.0
    starts = numpy.flatnonzero(numpy.r_[True, signs[1:] != signs[:-1]])
    segment_signs = signs[starts]
    segment_peaks = numpy.maximum.reduceat(values, starts)
    crossings = numpy.flatnonzero((segment_signs[:-1] > 0) & (segment_signs[1:] < 0))
    if crossings.size:
        return float(segment_peaks[crossings].max()), float(segment_peaks[crossings + 1].max())

    # MONOSTABLE
    # One lobe stays open. With a tail, the stable point between the two stretches tells which
    # state it is (Q below QB on the left of the diagonal), so which stretch is the lobe.
    if segment_signs.size == 1:
        peak = float(segment_peaks[0])
        return (peak, 0.0) if segment_signs[0] > 0 else (0.0, peak)
    stable = (position[starts[1] - 1] + position[starts[1]]) / 2
    return (float(segment_peaks[1]), 0.0) if stable < 0 else (0.0, float(segment_peaks[0]))


def margin(q_sweep, qb_response, qb_sweep, q_response):
    """Butterfly margin from curve 1 (QB against a forced Q) and curve 2 (Q against a forced QB)."""
    q1, qb1 = _checked(q_sweep, qb_response, "curve 1")
    qb2, q2 = _checked(qb_sweep, q_response, "curve 2")
    _check_spans(((q1, qb1), (qb2, q2)), ("curve 1", "curve 2"))
    u1, v1 = _rotated(q1, qb1)
    u2, v2 = _rotated(q2, qb2)

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise CurveError("the two curves do not overlap")

    # both curves are piecewise linear, so their separation peaks at one of their own points
    grid = numpy.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]
    distance = numpy.interp(grid, u1, v1) - numpy.interp(grid, u2, v2)

    band = ZERO_BAND * max(numpy.ptp(qb1), numpy.ptp(q2))
    lobe_q0, lobe_q1 = (peak / ROOT_TWO for peak in _lobes(grid, distance, band))
    return Margin(float(min(lobe_q0, lobe_q1)), float(lobe_q0), float(lobe_q1))


def read_curve(path, input_column=1, output_column=2):
    """Input and output columns of a wrdata file (a heading line is skipped)."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or (number == 1 and not _numeric(words[0])):
            continue
        if not all(map(_numeric, words)):
            raise CurveError(f"{path}:{number} is not a row of numbers")
        rows.append([float(word) for word in words])
    if not rows:
        raise CurveError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) <= max(input_column, output_column):
        raise CurveError(f"{path} does not have the columns {input_column} and {output_column} on every row")
    table = numpy.array(rows)
    return table[:, input_column], table[:, output_column]


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.butterfly")
    parser.add_argument("curve1", help="QB against a forced Q")
    parser.add_argument("curve2", help="Q against a forced QB")
    parser.add_argument("--columns", type=int, nargs=2, default=(1, 2), metavar=("INPUT", "OUTPUT"),
                        help="zero-based columns of the forced and the free node")
    options = parser.parse_args(arguments)
    try:
        found = margin(*read_curve(options.curve1, *options.columns), *read_curve(options.curve2, *options.columns))
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {found.snm * 1e3:.2f}")
    print(f"lobe_q0_mv = {found.lobe_q0 * 1e3:.2f}")
    print(f"lobe_q1_mv = {found.lobe_q1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
