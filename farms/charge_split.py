"""Monitored rail charge over the March window, split into contention, node charging, give-back and leakage."""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

from . import core_bench, flip, sim, stimulus
from .plots import CORNERS, read_figures

SETPOINT = 0.09           # both rails held at VDD less this
SHIFTS = (0.0, 0.05, 0.1, 0.15)
PREFIX = "xslice."
ROWS = (20.0, 100.0)      # the fresh and aged shifts of the flag rows, in mV
# The access device starts to conduct well before the wordline is halfway up, so the edges are taken low.
WORDLINE_LEVEL = 0.2
# The contention current of a write is no stored charge, so the solver's error control lets a flip pass in two or
# three steps of up to 0.5 ns; uncapped, the window charge at sf_cold came out 20 % low and varied from write to write.
MAX_STEP = "50p"


class SplitError(ValueError):
    pass


# INTEGRALS OVER SOLVER STEPS

def clip(time, current, start, stop):
    """Samples of the current between start and stop, with the two ends interpolated."""
    if stop <= start:
        return numpy.array([start, start]), numpy.zeros(2)
    inside = (time > start) & (time < stop)
    moments = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, current)], current[inside], [numpy.interp(stop, time, current)]))
    return moments, values


def parts(time, current, start, stop):
    """(positive, negative) charge of the current between start and stop, summed over solver steps.

    The sign is taken per step, not per sample, because ngspice's trapezoidal rule lets a source current
    ring from one step to the next by a few uA while the charge of each step stays right."""
    moments, values = clip(time, current, start, stop)
    steps = (values[:-1] + values[1:]) / 2 * numpy.diff(moments)
    return float(steps[steps > 0].sum()), float(steps[steps < 0].sum())


def charge(time, current, start, stop):
    return sum(parts(time, current, start, stop))


# SPLIT

def wordline_edges(table, name, start, stop, vdd):
    """Rise and fall of the wordline through WORDLINE_LEVEL of vdd inside one cycle."""
    level = WORDLINE_LEVEL * vdd
    rise = sim.crossing(table, name, level, start, stop, rising=True)
    fall = None if rise is None else sim.crossing(table, name, level, rise, stop, rising=False)
    if rise is None or fall is None:
        raise SplitError(f"{name} does not rise and fall between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return rise, fall


def split(table, plan, vdd, rail="i(vmon)"):
    """Window charge of the rail and its parts, in coulombs, and the idle current in amperes.

    The window runs from the INTEG edge to the FIRE edge and is tiled by whole cycles. The idle current is
    the mean over the read and idle cycles of the window. In each write cycle the positive charge is split
    at the written wordline's edges, and the idle current over the same stretch is taken off the contention
    and the node charging parts; the negative charge is the give-back. Leakage is the idle current over the
    whole window, so the residue is the positive charge before the wordline rises less its leakage."""
    integrate, _, fire, _ = stimulus.march_edges(plan)
    time, current = table["time"], -table[rail]
    window = (stimulus.edge_time(integrate), stimulus.edge_time(fire))
    if time[0] > window[0] or time[-1] < window[1]:
        raise SplitError("the run does not cover the window")

    quiet_charge = quiet_time = 0.0
    writes = []
    for index in range(integrate, fire):
        cycle = plan[index]
        start, stop = stimulus.edge_time(index), stimulus.edge_time(index + 1)
        if cycle.enable and cycle.write:
            rise, fall = wordline_edges(table, f"wl{cycle.address}", start, stop, vdd)
            writes.append((start, rise, fall, stop))
        else:
            quiet_charge += charge(time, current, start, stop)
            quiet_time += stop - start
    if not quiet_time:
        raise SplitError("the window holds no read or idle cycle to take the idle current from")
    if not writes:
        raise SplitError("the window holds no write")
    idle = quiet_charge / quiet_time

    figures = dict.fromkeys(["contention", "charging", "given_back", "writes"], 0.0)
    for start, rise, fall, stop in writes:
        figures["contention"] += parts(time, current, rise, fall)[0] - idle * (fall - rise)
        figures["charging"] += parts(time, current, fall, stop)[0] - idle * (stop - fall)
        figures["given_back"] += parts(time, current, start, stop)[1]
        figures["writes"] += charge(time, current, start, stop)
    figures["total"] = charge(time, current, *window)
    figures["leakage"] = idle * (window[1] - window[0])
    figures["quiet"] = quiet_charge
    figures["residue"] = figures["total"] - sum(figures[name] for name in ("contention", "charging", "given_back", "leakage"))
    figures["idle"] = idle
    return figures


def summary(splits, replicas):
    """Printed figures from the splits of each shift (volts to split) and the replica charges."""
    figures = {}
    for shift, pieces in splits.items():
        tag = round(shift * 1e3)
        for name in ("total", "contention", "charging", "given_back", "leakage", "residue", "writes", "quiet"):
            key = "charge" if name == "total" else name
            figures[f"{key}{tag}_fc"] = pieces[name] * 1e15
        figures[f"idle{tag}_na"] = pieces["idle"] * 1e9
        figures[f"leakage_share{tag}_pct"] = pieces["leakage"] / pieces["total"] * 100
        figures[f"replica{tag}_fc"] = replicas[shift] * 1e15
    if 0.0 in splits:
        fresh = splits[0.0]
        for shift, pieces in splits.items():
            if shift:
                tag = round(shift * 1e3)
                fall = fresh["total"] - pieces["total"]
                figures[f"fall{tag}_fc"] = fall * 1e15
                figures[f"leakage_fall_share{tag}_pct"] = (fresh["leakage"] - pieces["leakage"]) / fall * 100
        if 0.1 in splits:
            figures["s_pct"] = (1 - splits[0.1]["total"] / fresh["total"]) * 100
    return figures


# RUNS

def capped(body, step):
    """The deck with the solver's step capped."""
    text, count = re.subn(r"(?m)^(\.tran \S+ \S+)( uic)$", rf"\1 0 {step}\2", body)
    if count != 1:
        raise SplitError("the deck has no single .tran line of the expected form, so the step can't be capped")
    return text


def start(shift, plan, vdd, step):
    folder = sim.run_folder(f"charge_split_{round(shift * 1e3)}")
    top = core_bench.slice_top(shift, folder, sensor=False)
    saves = ["i(vmon)", "i(vrep)", *[f"v({PREFIX}wl{row})" for row in range(16)]]
    rails = (vdd - SETPOINT, vdd - SETPOINT)
    body = core_bench.deck(top, plan, vdd, core_bench.slice_instance(rails), core_bench.SLICE_PORTS, saves)
    return folder, sim.start(folder, f"charge split {shift}", capped(body, step)), saves


def measure(shifts, jobs, step=MAX_STEP):
    _, vdd, _ = sim.conditions()
    # held rails need no settling or guard cycles
    plan = stimulus.march(reads=False, settle=1, guard=2)
    integrate, _, fire, _ = stimulus.march_edges(plan)
    window = (stimulus.edge_time(integrate), stimulus.edge_time(fire))
    splits, replicas = {}, {}
    for first in range(0, len(shifts), jobs):
        batch = {shift: start(shift, plan, vdd, step) for shift in shifts[first:first + jobs]}
        try:
            for shift, (folder, process, saves) in batch.items():
                sim.finish(folder, process)
                table = core_bench.vectors(folder, saves, PREFIX)
                splits[shift] = split(table, plan, vdd)
                replicas[shift] = charge(table["time"], -table["i(vrep)"], *window)
        finally:
            # a failed run must not leave the others running
            for _, process, _ in batch.values():
                if process.poll() is None:
                    process.kill()
                    process.wait()
    return summary(splits, replicas)


# FLIPS FROM THE CHARGE CURVES

def curve(figures):
    """Shifts in mV and charges relative to the fresh charge, from one corner's printed figures."""
    shifts = sorted(int(match[1]) for name in figures if (match := re.fullmatch(r"charge(\d+)_fc", name)))
    if 0 not in shifts or len(shifts) < 2:
        raise SplitError("a curve needs the fresh charge and at least one shifted charge")
    return shifts, [figures[f"charge{shift}_fc"] / figures["charge0_fc"] for shift in shifts]


def flip_at(shifts, relative, trip):
    """Shift at which the charge has fallen by trip/(1 + trip), on the straight segments through the points."""
    try:
        return flip.flip_point(shifts, relative, level=1 / (1 + trip))
    except flip.FlipError as error:
        raise SplitError(f"no flip for a trip fraction of {trip:.4f}: {error}") from None


def balanced_trip(low, high, rows=ROWS):
    """Trip fraction at which the corner with the least fall (low) is as far under the aged row as the
    corner with the most fall (high) is over the fresh row, by bisection."""
    def excess(trip):
        return (flip_at(*high, trip) - rows[0]) - (rows[1] - flip_at(*low, trip))

    lowest = 1e-4
    highest = 1 / max(low[1][-1], high[1][-1]) - 1 - 1e-6
    if excess(lowest) > 0 or excess(highest) < 0:
        raise SplitError("no trip fraction inside the measured curves balances the two margins")
    for _ in range(60):
        middle = (lowest + highest) / 2
        lowest, highest = (middle, highest) if excess(middle) < 0 else (lowest, middle)
    return (lowest + highest) / 2


def flips(folder, trip=None, low="tt", high="fs_hot"):
    curves = {corner: curve(read_figures(Path(folder) / f"{corner}.txt")) for corner in CORNERS
              if (Path(folder) / f"{corner}.txt").is_file()}
    missing = [corner for corner in (low, high) if corner not in curves]
    if missing:
        raise SplitError(f"{folder} lacks the runs of {', '.join(missing)}")
    if trip is None:
        trip = balanced_trip(curves[low], curves[high])
    figures = {"trip_pct": trip * 100}
    for corner, (shifts, relative) in curves.items():
        point = flip_at(shifts, relative, trip)
        figures[f"flip_{corner}_mv"] = point
        figures[f"margin_{corner}_mv"] = min(point - ROWS[0], ROWS[1] - point)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.charge_split", description=__doc__)
    parser.add_argument("--shifts", default=",".join(f"{round(shift * 1e3)}" for shift in SHIFTS), help="mV, comma separated")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--max-step", default=MAX_STEP, help="longest solver step, with its SPICE unit")
    parser.add_argument("--flips", metavar="FOLDER", help="read CORNER.txt files of earlier runs and print the flips")
    parser.add_argument("--trip", type=float, help="trip fraction in percent for --flips, balanced if not given")
    parser.add_argument("--balance", default="tt,fs_hot", help="the corners of least and most fall whose margins --flips balances")
    options = parser.parse_args(argv)
    began = time.monotonic()
    try:
        if options.flips:
            low, high = options.balance.split(",")
            figures = flips(options.flips, None if options.trip is None else options.trip / 100, low, high)
        else:
            shifts = tuple(sorted({float(word) / 1e3 for word in options.shifts.split(",") if word.strip()}))
            if not shifts or options.jobs < 1:
                raise SplitError("at least one shift and one job are needed")
            figures = measure(shifts, options.jobs, options.max_step)
    except (sim.SimulationError, subprocess.CalledProcessError, SplitError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} could not be measured", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    if not options.flips:
        sim.print_cost(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
