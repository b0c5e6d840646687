import argparse
import sys
from pathlib import Path

import numpy


class FlipError(ValueError):
    pass


def flip_point(shifts, values, level=0.0, extrapolate=False):
    """Shift at which monotonic data crosses level, by linear interpolation.

    A flag (0 or 1) takes level 0.5, which lands halfway between the last clear and the
    first set shift. With extrapolate, data that stays on one side of level is carried on
    along the straight line through its two nearest points.
    """
    try:
        shifts = numpy.asarray(shifts, dtype=float)
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FlipError(f"the data is not numeric: {error}") from None
    if shifts.ndim != 1 or shifts.shape != values.shape:
        raise FlipError("shifts and values need two one-dimensional arrays of equal length")
    if shifts.size < 2:
        raise FlipError("at least two points are needed")
    if not (numpy.all(numpy.isfinite(shifts)) and numpy.all(numpy.isfinite(values))):
        raise FlipError("the data holds a value that is not finite")

    order = numpy.argsort(shifts, kind="stable")
    shifts, values = shifts[order], values[order]
    if numpy.any(numpy.diff(shifts) == 0):
        raise FlipError("a shift appears twice")
    steps = numpy.diff(values)
    if numpy.any(steps > 0) and numpy.any(steps < 0):
        raise FlipError("the data is not monotonic in the shift")

    offset = values - level
    if not (numpy.any(offset < 0) and numpy.any(offset > 0)):
        if not extrapolate:
            raise FlipError(f"the data never crosses {level:g}")
        if numpy.all(steps == 0) or numpy.all(offset == 0):
            raise FlipError("the data is flat, so it has no flip point")
        k = 0 if abs(offset[0]) < abs(offset[-1]) else shifts.size - 2
        if offset[k + 1] == offset[k]:
            raise FlipError("the two points nearest the level are equal, so the line through them never crosses it")
        return float(shifts[k] + (shifts[k + 1] - shifts[k]) * -offset[k] / (offset[k + 1] - offset[k]))
    exact = numpy.flatnonzero(offset == 0)
    if exact.size:
        return float(shifts[exact].mean())
    k = numpy.flatnonzero(numpy.sign(offset[:-1]) != numpy.sign(offset[1:]))[0]
    return float(shifts[k] + (shifts[k + 1] - shifts[k]) * -offset[k] / (offset[k + 1] - offset[k]))


def read_points(path):
    """Shift and value columns of a text file, split by blanks or commas, # for comments."""
    path = Path(path)
    if not path.is_file():
        raise FlipError(f"{path} does not exist")
    shifts, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#")[0].replace(",", " ").split()
        if not words:
            continue
        try:
            shift, value = map(float, words)
        except ValueError:
            raise FlipError(f"{path}:{number} is not a pair of numbers") from None
        shifts.append(shift)
        values.append(value)
    if not shifts:
        raise FlipError(f"{path} holds no data")
    return shifts, values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.flip")
    parser.add_argument("data", help="rows of shift (mV) and value")
    parser.add_argument("--level", type=float, default=0.0, help="0 for a differential input, 0.5 for a flag")
    options = parser.parse_args(arguments)
    try:
        found = flip_point(*read_points(options.data), level=options.level)
    except FlipError as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1
    print(f"flip_mv = {found:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
