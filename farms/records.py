"""Long records of the sensor: mismatch seeds at typical, and the shift sweep over corners and seeds."""

import argparse
import math
import os
import signal
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy

from . import charge_split, core_bench, flip, plots, sim
from .plots import CORNERS, pyplot

SEED_SHIFTS = (20, 100)           # mV, the fresh and aged shifts of the flag rows
SWEEP_SHIFTS = (0, 25, 50, 75, 100, 125, 150)
SWEEP_SEEDS = (1, 2)              # the sign-off samples
ROWS = charge_split.ROWS
POLL_SECONDS = 2.0

# Errors in equivalent shift at tt from the plan's sensor budget, mV sigma
BUDGET = {
    "cell mismatch, pull-ups": 6.0,
    "cell mismatch, access and pull-down devices": 6.0,
    "chain gains after chopping": 1.0,
    "set-point step at the exchange": 3.0,
    "trip units against their main units": 3.0,
    "comparator offset": 3.0,
    "integrator capacitors, leakage, trip dump": 2.0,
}
CELL_TERMS = ("cell mismatch, pull-ups", "cell mismatch, access and pull-down devices")

SEED_COLUMNS = ("seed", "shift", "difference_mv", "flag", "read_errors", "monitored_fc", "replica_fc")
SWEEP_COLUMNS = ("corner", "seed", "shift", "difference_mv", "flag", "read_errors")
FLOOR_COLUMNS = ("seed", "shift", "monitored_fc", "replica_fc")


class RecordError(ValueError):
    pass


def budget_sigma(names=None):
    """Root sum of squares of the budget terms (all of them when names is None)."""
    return math.sqrt(sum(BUDGET[name] ** 2 for name in (names or BUDGET)))


# ONE RUN

def sensor_run(shift_mv):
    """The self-test on the slice with its sensor, as the sensor bench runs each of its shifts."""
    _, vdd, _ = sim.conditions()
    nodes = core_bench.MARCH_NODES
    shift = shift_mv / 1e3
    run = core_bench.start_march(f"shift{shift_mv}", lambda folder: core_bench.slice_top(shift, folder), core_bench.slice_instance(),
                                 core_bench.SLICE_PORTS, ["vddc_mon", "vddc_rep", *nodes], 1, vdd, "xslice.")
    figures = core_bench.collect(*run, vdd, 1, nodes)
    return {"difference_mv": figures["difference_mv"], "flag": figures["flag"], "read_errors": figures["errors"]}


def held_run(shift_mv):
    """Window charge of both rails held by bench sources, the slice without its sensor (farms.charge_split)."""
    figures = charge_split.measure((shift_mv / 1e3,), 1)
    return {"monitored_fc": figures[f"charge{shift_mv}_fc"], "replica_fc": figures[f"replica{shift_mv}_fc"]}


def one(kind, shift_mv):
    figures = {"sensor": sensor_run, "held": held_run}[kind](shift_mv)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} could not be measured")
    return figures


# RUNS IN PARALLEL

class Job:
    def __init__(self, folder, kind, shift, corner, seed):
        self.folder, self.kind, self.shift, self.corner, self.seed = Path(folder), kind, shift, corner, seed

    @property
    def name(self):
        return f"{self.corner} seed {self.seed} {self.kind} {self.shift} mV"


def launch(job):
    """Start one run as a process of its own, in a session of its own so that its ngspice can be ended with it."""
    job.folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FARMS_CORNER=job.corner, FARMS_SEED=str(job.seed), FARMS_RUN=str(job.folder))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        environment.pop(name, None)
    with open(job.folder / "figures.txt", "w") as out, open(job.folder / "errors.txt", "w") as errors:
        return subprocess.Popen([sys.executable, "-m", "farms.records", "one", job.kind, str(job.shift)], cwd=sim.ROOT,
                                env=environment, stdout=out, stderr=errors, start_new_session=True)


def last_line(path):
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def run_all(jobs, limit):
    """Run every job, at most limit at once. The first failure ends the others and raises."""
    if limit < 1:
        raise RecordError("at least one job is needed")
    waiting, running = list(jobs), []
    began = time.monotonic()
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                job = waiting.pop(0)
                process = launch(job)
                running.append((job, process))
                print(f"started {job.name} (pid {process.pid}) in {job.folder}", flush=True)
            time.sleep(POLL_SECONDS)
            for job, process in list(running):
                code = process.poll()
                if code is None:
                    continue
                running.remove((job, process))
                if code:
                    raise RecordError(f"{job.name} failed (exit {code}): {last_line(job.folder / 'errors.txt')} "
                                      f"(see {job.folder})")
                print(f"finished {job.name} after {time.monotonic() - began:.0f} s", flush=True)
    finally:
        # the runs are process groups of their own, so their ngspice goes with them
        for job, process in running:
            if process.poll() is None:
                try:
                    os.killpg(process.pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass
                process.wait()
                print(f"ended {job.name} (pid {process.pid})", file=sys.stderr)


def job_figures(job):
    path = job.folder / "figures.txt"
    try:
        return plots.read_figures(path)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None


# RECORD FILES

def write_record(path, columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(str(row[column]) for column in columns) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, columns):
    """Rows of a record file as dictionaries: corner stays text, seed, shift and flag become integers."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise RecordError(f"{path} does not begin with the heading {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise RecordError(f"{path}: row {number} has {len(words)} fields, not {len(columns)}")
        row = {}
        for column, word in zip(columns, words):
            try:
                row[column] = word if column == "corner" else int(word) if column in ("seed", "shift", "flag", "read_errors") else float(word)
            except ValueError:
                raise RecordError(f"{path}: row {number} has {word!r} for {column}") from None
            if isinstance(row[column], float) and not math.isfinite(row[column]):
                raise RecordError(f"{path}: row {number} has no number for {column}")
        rows.append(row)
    return rows


def read_summary(path):
    """Figures (name = value) that sensor_seeds left for the sweep's margins."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is absent, so the margins have no sigma: run make sensor_seeds first")
    try:
        figures = plots.read_figures(path)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    missing = [name for name in ("input_sigma20_equivalent_mv", "input_sigma100_equivalent_mv") if name not in figures]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0 and name.endswith("_equivalent_mv"):
            raise RecordError(f"{path}: {name} = {value} is no usable sigma")
    return figures


# REDUCTION

def sigma(values):
    if len(values) < 2:
        raise RecordError("a sigma needs at least two seeds")
    return float(numpy.std(values, ddof=1))


def equivalent(spread, change):
    """Sigma in mV of equivalent shift, from a sigma and the change of the quantity per mV of shift."""
    if not math.isfinite(change) or change == 0:
        raise RecordError("the quantity does not change between the two shifts, so it has no equivalent shift")
    return spread / abs(change)


def by_seed(rows, seeds, shifts):
    """Rows keyed by (seed, shift), failing on any seed or shift that is missing or twice."""
    table = {}
    for row in rows:
        key = (row["seed"], row["shift"])
        if key in table:
            raise RecordError(f"seed {key[0]} at {key[1]} mV appears twice")
        table[key] = row
    for seed in seeds:
        missing = [shift for shift in shifts if (seed, shift) not in table]
        if len(missing) == len(shifts):
            raise RecordError(f"seed {seed} is missing")
        if missing:
            raise RecordError(f"seed {seed} lacks the {', '.join(map(str, missing))} mV run")
    extra = sorted({seed for seed, _ in table} - set(seeds))
    if extra:
        raise RecordError(f"seeds {', '.join(map(str, extra))} were not asked for")
    return table


def reduce_seeds(rows, seeds, shifts=SEED_SHIFTS):
    """Sigmas at each shift, the change per mV between the two shifts and the flips of every seed."""
    small, large = shifts
    table = by_seed(rows, seeds, shifts)
    for row in table.values():
        if row["replica_fc"] <= 0:
            raise RecordError(f"seed {row['seed']} at {row['shift']} mV has no replica charge")
        row["ratio"] = row["monitored_fc"] / row["replica_fc"]

    result = {"seeds": list(seeds), "quantities": {}, "flips": {}}
    for quantity in ("ratio", "difference_mv"):
        values = {shift: [table[seed, shift][quantity] for seed in seeds] for shift in shifts}
        change = float(numpy.mean(numpy.subtract(values[large], values[small]))) / (large - small)
        result["quantities"][quantity] = {
            shift: {"mean": float(numpy.mean(values[shift])), "sigma": sigma(values[shift]), "change": change,
                    "equivalent": equivalent(sigma(values[shift]), change)} for shift in shifts}
    for seed in seeds:
        try:
            result["flips"][seed] = core_bench.trip_point(table[seed, small]["difference_mv"], table[seed, large]["difference_mv"],
                                                          (float(small), float(large)))
        except flip.FlipError as error:
            raise RecordError(f"seed {seed} has no flip point: {error}") from None
    points = list(result["flips"].values())
    result["flip_mean"], result["flip_sigma"] = float(numpy.mean(points)), sigma(points)
    result["wrong_flags"] = {small: sum(table[seed, small]["flag"] != 0 for seed in seeds),
                             large: sum(table[seed, large]["flag"] != 1 for seed in seeds)}
    result["read_errors"] = sum(row["read_errors"] for row in table.values())
    result["table"] = table
    return result


def reduce_floor(rows, seeds, shifts=SEED_SHIFTS):
    """Sigma of the monitored-to-replica charge ratio at each shift, and in mV of equivalent shift."""
    small, large = shifts
    table = by_seed(rows, seeds, shifts)
    for row in table.values():
        if row["replica_fc"] <= 0:
            raise RecordError(f"seed {row['seed']} at {row['shift']} mV has no replica charge")
        row["ratio"] = row["monitored_fc"] / row["replica_fc"]
    values = {shift: [table[seed, shift]["ratio"] for seed in seeds] for shift in shifts}
    change = float(numpy.mean(numpy.subtract(values[large], values[small]))) / (large - small)
    ratio = {shift: {"mean": float(numpy.mean(values[shift])), "sigma": sigma(values[shift]), "change": change,
                     "equivalent": equivalent(sigma(values[shift]), change)} for shift in shifts}
    return {"seeds": list(seeds), "ratio": ratio, "table": table}


def floor_summary(result):
    lines = []
    for shift, figures in result["ratio"].items():
        lines.append(f"ratio_sigma{shift} = {figures['sigma']:.6g}")
        lines.append(f"ratio_sigma{shift}_equivalent_mv = {figures['equivalent']:.6g}")
    lines.append(f"seeds = {len(result['seeds'])}")
    return "\n".join(lines) + "\n"


def summary_text(result):
    lines = []
    for quantity, name in (("ratio", "ratio"), ("difference_mv", "input")):
        for shift, figures in result["quantities"][quantity].items():
            lines.append(f"{name}_sigma{shift} = {figures['sigma']:.6g}")
            lines.append(f"{name}_sigma{shift}_equivalent_mv = {figures['equivalent']:.6g}")
    lines.append(f"flip_sigma_mv = {result['flip_sigma']:.6g}")
    lines.append(f"seeds = {len(result['seeds'])}")
    return "\n".join(lines) + "\n"


def margins(point, sigmas, rows=ROWS):
    """Distances of a flip to the fresh and aged rows, each in sigma of equivalent shift at that row."""
    return (point - rows[0]) / sigmas[0], (rows[1] - point) / sigmas[1]


def reduce_sweep(rows, corners, seeds, shifts, sigmas):
    """Flip and margins of every corner and seed. A curve that gives no flip keeps the reason in place of
    its numbers."""
    table = {}
    for row in rows:
        key = (row["corner"], row["seed"], row["shift"])
        if key in table:
            raise RecordError(f"{key[0]} seed {key[1]} at {key[2]} mV appears twice")
        table[key] = row
    missing = [f"{corner} seed {seed} at {shift} mV" for corner in corners for seed in seeds for shift in shifts
               if (corner, seed, shift) not in table]
    if missing:
        raise RecordError(f"the record lacks {', '.join(missing)}")

    curves = []
    for corner in corners:
        for seed in seeds:
            runs = [table[corner, seed, shift] for shift in shifts]
            curve = {"corner": corner, "seed": seed, "runs": runs, "flip": None, "margins": None, "reason": ""}
            try:
                curve["flip"] = flip.flip_point(shifts, [run["difference_mv"] for run in runs], extrapolate=True)
                curve["margins"] = margins(curve["flip"], sigmas)
            except flip.FlipError as error:
                curve["reason"] = str(error)
            curves.append(curve)
    return curves


# TABLES

def commit():
    """HEAD of this tree, or unknown outside a git checkout."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def rst_table(headings, rows):
    """A simple reStructuredText table; every cell is text and the first column is never empty."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headings), rule, *(line(row) for row in rows), rule])


def paragraph(*parts):
    return textwrap.fill(" ".join(parts), 100)


def first_line(target, source):
    """source is the run folder, or the record file that was reduced again."""
    where = f"the record {source}" if Path(source).is_file() else f"the runs in {source}"
    return f".. Generated by ``make {target}`` at commit {commit()} from {where}."


def seeds_page(result, run):
    small, large = SEED_SHIFTS
    count = len(result["seeds"])
    budget = {"ratio": budget_sigma(CELL_TERMS), "difference_mv": budget_sigma()}
    names = {"ratio": "charge ratio, held rails", "difference_mv": "comparator input (mV)"}
    rows = []
    for quantity in ("ratio", "difference_mv"):
        for shift, figures in result["quantities"][quantity].items():
            digits = 5 if quantity == "ratio" else 2
            rows.append([names[quantity], shift, f"{figures['mean']:.{digits}f}", f"{figures['sigma']:.{digits + 1}f}",
                         f"{figures['change']:.{digits + 2}f}", f"{figures['equivalent']:.1f}", f"{budget[quantity]:.1f}"])
    rows.append(["flip point (mV)", f"{small} and {large}", f"{result['flip_mean']:.1f}", f"{result['flip_sigma']:.1f}",
                 "1", f"{result['flip_sigma']:.1f}", f"{budget['difference_mv']:.1f}"])
    summary = rst_table(["Quantity", "Shift (mV)", "Mean", "Sigma", "Change per mV", "Equivalent (mV)", "Budget (mV)"], rows)

    table = result["table"]
    per_seed = rst_table(
        ["Seed", f"Ratio {small}", f"Ratio {large}", f"Input {small}", f"Input {large}", f"Flag {small}", f"Flag {large}", "Flip"],
        [[seed, f"{table[seed, small]['ratio']:.5f}", f"{table[seed, large]['ratio']:.5f}",
          f"{table[seed, small]['difference_mv']:.2f}", f"{table[seed, large]['difference_mv']:.2f}",
          table[seed, small]["flag"], table[seed, large]["flag"], f"{result['flips'][seed]:.1f}"] for seed in result["seeds"]])

    wrong = result["wrong_flags"]
    return "\n".join([
        first_line("sensor_seeds", run), "",
        "Sensor mismatch over seeds", "==========================", "",
        paragraph(
            f"The sensor slice ran the self-test at tt over {count} mismatch seeds, with a {small} and a {large} mV shift",
            "on the monitored pull-ups. The comparator input is the monitored less the replica integrator at FIRE,",
            "in mV. The cell floor is the same slice without its sensor, with both rails held at VDD - 90 mV by bench",
            "sources, and its figure is the ratio of the monitored to the replica rail's charge over the window.",
            f"Each sigma is converted to equivalent shift through the mean change of its quantity from {small} to",
            f"{large} mV, divided by {large - small} mV. The budget is the plan's cell terms ({budget['ratio']:.1f} mV) for",
            f"the cell floor and its total ({budget['difference_mv']:.1f} mV) for the comparator input and the flip."), "",
        summary, "",
        paragraph(
            f"The flag was wrong on {wrong[small]} of {count} seeds at {small} mV and on {wrong[large]} of {count} at {large} mV,",
            f"and {result['read_errors']} bits were read wrong over all runs. The flip of each seed is the shift in mV at",
            "which the comparator input crosses zero on the straight line through its two runs (farms/flip.py)."), "",
        per_seed, ""])


def floor_page(result, run):
    small, large = SEED_SHIFTS
    count = len(result["seeds"])
    budget = budget_sigma(CELL_TERMS)
    rows = [[shift, f"{figures['mean']:.5f}", f"{figures['sigma']:.6f}", f"{figures['change']:.7f}",
             f"{figures['equivalent']:.1f}", f"{budget:.1f}"] for shift, figures in result["ratio"].items()]
    summary = rst_table(["Shift (mV)", "Mean ratio", "Sigma", "Change per mV", "Equivalent (mV)", "Budget (mV)"], rows)
    table = result["table"]
    per_seed = rst_table(
        ["Seed", f"Monitored {small} (fC)", f"Replica {small} (fC)", f"Ratio {small}", f"Monitored {large} (fC)",
         f"Replica {large} (fC)", f"Ratio {large}"],
        [[seed, f"{table[seed, small]['monitored_fc']:.3f}", f"{table[seed, small]['replica_fc']:.3f}",
          f"{table[seed, small]['ratio']:.5f}", f"{table[seed, large]['monitored_fc']:.3f}",
          f"{table[seed, large]['replica_fc']:.3f}", f"{table[seed, large]['ratio']:.5f}"] for seed in result["seeds"]])
    return "\n".join([
        first_line("sensor_floor", run), "",
        "Cell floor over seeds", "=====================", "",
        paragraph(
            f"The sensor slice without its sensor ran the self-test's window at tt over {count} mismatch seeds, with a",
            f"{small} and a {large} mV shift on the monitored pull-ups and both rails held at VDD - 90 mV by bench sources",
            "(schematic, step capped at 50 ps while cells flip). The figure is the ratio of the monitored to the",
            "replica rail's charge over the window. Its sigma is converted to equivalent shift through the mean change",
            f"of the ratio from {small} to {large} mV, divided by {large - small} mV, and set against the plan's two cell",
            f"terms ({budget:.1f} mV together). It is the floor under any replica comparison: no sensor can do better."), "",
        summary, "", per_seed, ""])


def sweep_page(curves, shifts, sigmas, summary_path, run):
    rows = []
    for curve in curves:
        cells = [f"{entry['difference_mv']:.2f} ({entry['flag']})" for entry in curve["runs"]]
        if curve["flip"] is None:
            numbers = [f"none, {curve['reason']}", "none", "none"]
        else:
            numbers = [f"{curve['flip']:.1f}", f"{curve['margins'][0]:.2f}", f"{curve['margins'][1]:.2f}"]
        rows.append([curve["corner"], curve["seed"], *cells, *numbers])
    headings = ["Corner", "Seed", *[f"{shift} mV" for shift in shifts], "Flip (mV)", f"Margin {ROWS[0]:g}", f"Margin {ROWS[1]:g}"]
    read_errors = sum(entry["read_errors"] for curve in curves for entry in curve["runs"])
    return "\n".join([
        first_line("sensor_sweep", run), "",
        "Sensor flip over corners", "========================", "",
        paragraph(
            "The sensor slice ran the self-test at each corner and seed with every shift below on the monitored",
            "pull-ups. Each cell holds the comparator input at FIRE in mV and the flag in parentheses. The flip is",
            "where the input crosses zero on the straight segments through the points (farms/flip.py), carried",
            "on beyond them when it does not cross. The margins are the flip's distance to the 20 mV row (flag 0)",
            "and to the 100 mV row (flag 1) in sigma of the comparator input in equivalent shift, from",
            f"{summary_path}: {sigmas[0]:.1f} mV at {ROWS[0]:g} mV and {sigmas[1]:.1f} mV at {ROWS[1]:g} mV.",
            f"Over all runs {read_errors} bits were read wrong."), "",
        rst_table(headings, rows), ""])


def plot(curves, corners, out):
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    seeds = sorted({curve["seed"] for curve in curves})
    for number, (seed, marker) in enumerate(zip(seeds, "os^vD")):
        # seeds side by side at each corner
        offset = 0.1 * (number - (len(seeds) - 1) / 2)
        points = [(corners.index(curve["corner"]) + offset, curve["flip"]) for curve in curves
                  if curve["seed"] == seed and curve["flip"] is not None]
        if points:
            axes.plot(*zip(*points), marker, linestyle="none", label=f"seed {seed}")
    for row in ROWS:
        axes.axhline(row, color="grey", linewidth=0.7, linestyle="--")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    plots.finish(figure, axes, "flip point (mV of shift)", "Sensor flip point by corner, schematic", out)


# TARGETS

def seed_jobs(run, seeds):
    jobs = []
    for seed in seeds:
        for shift in SEED_SHIFTS:
            jobs.append(Job(run / f"seed{seed:02d}" / f"sensor{shift}", "sensor", shift, "tt", seed))
            jobs.append(Job(run / f"seed{seed:02d}" / f"held{shift}", "held", shift, "tt", seed))
    return jobs


def seeds_target(options):
    run = Path(options.run)
    seeds = list(range(1, options.seeds + 1))
    record = run / "record.txt"
    if not options.records:
        jobs = seed_jobs(run, seeds)
        run_all(jobs, options.jobs)
        rows = {}
        for job in jobs:
            rows.setdefault((job.seed, job.shift), {"seed": job.seed, "shift": job.shift}).update(job_figures(job))
        for row in rows.values():
            missing = [column for column in SEED_COLUMNS if column not in row]
            if missing:
                raise RecordError(f"seed {row['seed']} at {row['shift']} mV printed no {', '.join(missing)}")
            row["flag"], row["read_errors"] = int(row["flag"]), int(row["read_errors"])
        write_record(record, SEED_COLUMNS, rows.values())
    else:
        record = Path(options.records)
    result = reduce_seeds(read_record(record, SEED_COLUMNS), seeds)
    run.mkdir(parents=True, exist_ok=True)
    (run / "summary.txt").write_text(summary_text(result))
    Path(options.out).write_text(seeds_page(result, run if not options.records else record))
    print(f"wrote {options.out} and {run / 'summary.txt'}")
    return 0


def floor_target(options):
    run = Path(options.run)
    seeds = list(range(1, options.seeds + 1))
    record = run / "record.txt"
    if not options.records:
        jobs = [Job(run / f"seed{seed:02d}" / f"held{shift}", "held", shift, "tt", seed) for seed in seeds for shift in SEED_SHIFTS]
        run_all(jobs, options.jobs)
        rows = []
        for job in jobs:
            figures = job_figures(job)
            missing = [column for column in ("monitored_fc", "replica_fc") if column not in figures]
            if missing:
                raise RecordError(f"{job.name} printed no {', '.join(missing)}")
            rows.append({"seed": job.seed, "shift": job.shift, **{column: figures[column] for column in ("monitored_fc", "replica_fc")}})
        write_record(record, FLOOR_COLUMNS, rows)
    else:
        record = Path(options.records)
    result = reduce_floor(read_record(record, FLOOR_COLUMNS), seeds)
    run.mkdir(parents=True, exist_ok=True)
    (run / "summary.txt").write_text(floor_summary(result))
    Path(options.out).write_text(floor_page(result, run if not options.records else record))
    print(f"wrote {options.out} and {run / 'summary.txt'}")
    return 0


def sweep_target(options):
    run = Path(options.run)
    shifts = sorted({int(word) for word in options.shifts.split(",") if word.strip()})
    seeds = sorted({int(word) for word in options.seeds.split(",") if word.strip()})
    unknown = [corner for corner in options.corners if corner not in sim.CORNERS]
    if unknown:
        raise RecordError(f"unknown corners: {', '.join(unknown)}")
    if len(shifts) < 2 or not seeds:
        raise RecordError("the sweep needs at least two shifts and one seed")
    corners = [corner for corner in CORNERS if corner in options.corners]

    # missing inputs of the reduction stop the sweep before any run
    summary = read_summary(options.sigma)
    if options.plot and pyplot is None:
        raise RecordError(f"the plot needs matplotlib for {sys.executable} (on Debian: apt-get install python3-matplotlib)")
    sigmas = (summary["input_sigma20_equivalent_mv"], summary["input_sigma100_equivalent_mv"])
    record = run / "record.txt"
    if not options.records:
        jobs = [Job(run / corner / f"seed{seed}" / f"shift{shift}", "sensor", shift, corner, seed)
                for corner in corners for seed in seeds for shift in shifts]
        run_all(jobs, options.jobs)
        rows = []
        for job in jobs:
            figures = job_figures(job)
            missing = [column for column in ("difference_mv", "flag", "read_errors") if column not in figures]
            if missing:
                raise RecordError(f"{job.name} printed no {', '.join(missing)}")
            rows.append({"corner": job.corner, "seed": job.seed, "shift": job.shift, "difference_mv": figures["difference_mv"],
                         "flag": int(figures["flag"]), "read_errors": int(figures["read_errors"])})
        write_record(record, SWEEP_COLUMNS, rows)
    else:
        record = Path(options.records)
    curves = reduce_sweep(read_record(record, SWEEP_COLUMNS), corners, seeds, shifts, sigmas)
    Path(options.out).write_text(sweep_page(curves, shifts, sigmas, options.sigma, run if not options.records else record))
    print(f"wrote {options.out}")
    if options.plot:
        plot(curves, corners, options.plot)
        print(f"wrote {options.plot}")
    lost = [f"{curve['corner']} seed {curve['seed']} ({curve['reason']})" for curve in curves if curve["flip"] is None]
    if lost:
        print(f"error: no flip point for {'; '.join(lost)}; the table says so in place of the figures", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.records", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    seeds = commands.add_parser("seeds", help="the slice and the held-rail floor over mismatch seeds at tt")
    seeds.add_argument("--seeds", type=int, default=40)
    floor = commands.add_parser("floor", help="the held-rail cell floor alone over mismatch seeds at tt")
    floor.add_argument("--seeds", type=int, default=40)
    sweep = commands.add_parser("sweep", help="the slice over shifts, corners and seeds")
    sweep.add_argument("--corners", nargs="+", default=CORNERS)
    sweep.add_argument("--shifts", default=",".join(map(str, SWEEP_SHIFTS)), help="mV, comma separated")
    sweep.add_argument("--seeds", default=",".join(map(str, SWEEP_SEEDS)), help="comma separated")
    sweep.add_argument("--sigma", required=True, help="summary.txt of sensor_seeds")
    sweep.add_argument("--plot", help="PNG of the flip points")
    for command in (seeds, floor, sweep):
        command.add_argument("--run", required=True, help="folder of the runs")
        command.add_argument("--jobs", type=int, default=6, help="runs at once")
        command.add_argument("--out", required=True, help="reStructuredText table")
        command.add_argument("--records", help="reduce this record file instead of running")
    single = commands.add_parser("one", help="one run in FARMS_RUN at FARMS_CORNER and FARMS_SEED")
    single.add_argument("kind", choices=["sensor", "held"])
    single.add_argument("shift", type=int, help="mV")
    options = parser.parse_args(argv)
    try:
        if options.command == "one":
            for name, value in one(options.kind, options.shift).items():
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
            return 0
        if options.command in ("seeds", "floor"):
            if options.seeds < 2:
                raise RecordError("a sigma needs at least two seeds")
            return seeds_target(options) if options.command == "seeds" else floor_target(options)
        return sweep_target(options)
    except (sim.SimulationError, subprocess.CalledProcessError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
