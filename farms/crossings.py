"""Shortest bench of each block at the crossings of the specification's ranges, and their table."""

import argparse
import datetime
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sim

LIMIT_FILES = ["signoff/farms.limits.toml", "signoff/farms.toml", "signoff/farms_column.limits.toml"]
POLL_SECONDS = 2


class CrossingError(RuntimeError):
    pass


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: float
    passives: str  # res and cap together: typical, low or high
    about: str


# Each crossing changes one sign-off corner in supply and temperature, or in its passives alone. The
# ss and ff crossings keep the passives of their sign-off corner unless the passives are what is crossed.
CROSSINGS = {
    "ss_hot": Crossing("ss", 1.62, 105, "high", "slow transistors hot at low supply"),
    "ss_cold_high": Crossing("ss", 1.98, -40, "high", "slow transistors cold at high supply"),
    "ff_hot_low": Crossing("ff", 1.62, 105, "low", "fast transistors hot at low supply"),
    "ff_cold": Crossing("ff", 1.98, -40, "low", "fast transistors cold at high supply"),
    "ss_cold_fast_rc": Crossing("ss", 1.62, -40, "low", "ss_cold with low R and C"),
    "ff_hot_slow_rc": Crossing("ff", 1.98, 105, "high", "ff_hot with high R and C"),
}


def section(library, name):
    """Cards of one section of the kit's combined library with whole paths, and the sections it calls."""
    library = Path(library)
    if not library.is_file():
        raise CrossingError(f"{library} does not exist")
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise CrossingError(f"{library} has no section {name}")
    lines = []
    for line in found.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def models(process, passives, library=sim.KIT_LIBRARY):
    """The kit's nominal section of the process with its resistor and capacitor files swapped for the
    passives' corner. The kit pairs low and high passives with typical transistors only (ll, hh)."""
    text = "\n".join(section(library, process))
    if passives == "typical":
        return text
    if passives not in ("low", "high"):
        raise CrossingError(f"passives are typical, low or high, not {passives}")
    swaps = [("parameters_res_nom", f"parameters_res_{passives}"), ("parameters_cap_nom", f"parameters_cap_{passives}"),
             ("res_typical__cap_typical", f"res_{passives}__cap_{passives}")]
    for old, new in swaps:
        if old not in text:
            raise CrossingError(f"section {process} of {library} names no {old} to replace")
        text = text.replace(old, new)
    for path in re.findall(r"^\.include (\S+)", text, re.M):
        if not Path(path).is_file():
            raise CrossingError(f"{path} does not exist in the kit")
    return text


def header(crossing):
    return (models(crossing.process, crossing.passives)
            + f"\n.option seed=1\n.temp {crossing.temp:g}\n.param vdd={crossing.vdd:g}\n")


# BENCHES

@dataclass(frozen=True)
class Bench:
    block: str
    deck: str = ""
    command: tuple = ()


# shortest bench of each block, longest runs first so that the three slots fill evenly
BENCHES = {
    "read": Bench("whole core", command=("-m", "farms.core_bench", "read")),
    "column": Bench("column alone", deck="benches/column.sp"),
    "startup": Bench("sensor", deck="benches/startup.sp"),
    "chain": Bench("class-A chain", deck="benches/chain.sp"),
    "conveyor": Bench("conveyor", deck="benches/conveyor.sp"),
    "comparator": Bench("comparator", deck="benches/comparator.sp"),
    "mission": Bench("sensor, mission mode", deck="benches/mission.sp"),
    "sense_amp": Bench("sense amplifier", deck="benches/sense_amp.sp"),
    "hold": Bench("bit cell", command=("-m", "farms.snm_bench", "--mode", "hold")),
    "read_snm": Bench("bit cell", command=("-m", "farms.snm_bench", "--mode", "read")),
}


def deck_body(path, listed):
    """The deck without its title and .end, with its own copies of listed cells dropped and other
    includes made absolute, as sign-off assembles a plain deck."""
    path = sim.ROOT / path
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        include = re.match(r"(?i)^\.include\s+[\"']?([^\"'\s]+)", line)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.parent == sim.CELLS and target.stem in listed:
                continue
            line = f".include {target}"
        elif line.strip().lower() == ".end":
            continue
        body.append(line)
    return "\n".join(body)


def prepare(folder, crossing):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing))
    (folder / "netlist.spice").write_text("\n".join((sim.CELLS / f"{cell}.spice").read_text() for cell in sim.listed_cells()))
    (folder / ".spiceinit").write_text(sim.SPICEINIT)


def run_one(bench_name, crossing_name, folder):
    """One bench at one crossing in folder; its figures go to stdout. Returns the exit status."""
    bench, crossing = BENCHES[bench_name], CROSSINGS[crossing_name]
    folder = Path(folder).resolve()
    prepare(folder, crossing)
    if bench.deck:
        title = sim.ROOT.joinpath(bench.deck).read_text().splitlines()[0]
        body = "\n".join([(folder / "header.spice").read_text(), (folder / "netlist.spice").read_text(),
                          deck_body(bench.deck, sim.listed_cells())])
        process = sim.start(folder, title, body)
        try:
            sim.finish(folder, process)
        finally:
            # figures printed before an error still go out, for the record of what broke
            print((folder / "ngspice.log").read_text(errors="replace"), end="")
        return 0

    # Command benches take their corner through the variables that sign-off sets for them.
    environment = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "FARMS_"))}
    environment.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "netlist.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing_name, SIGNOFF_PROCESS=crossing.process,
                       SIGNOFF_VDD=f"{crossing.vdd:g}", SIGNOFF_TEMP=f"{crossing.temp:g}")
    return subprocess.run([sys.executable, *bench.command], cwd=sim.ROOT, env=environment).returncode


# MIM CAPACITOR
MIM_DECK = """V1 A 0 DC 0 AC 1
XMIM A 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
set num_threads=1
ac lin 1 1meg 1meg
let mim_ff = abs(i(v1))/(2*pi*1e6)*1e15
echo "mim_ff = $&mim_ff"
.endc"""


def mim_capacitance(folder, crossing):
    """A 10 by 10 um MIM capacitor in the crossing's models, in fF, to show which passive corner is in force."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sim.SPICEINIT)
    text = sim.simulate(folder, "MIM capacitor at the crossing", header(crossing) + MIM_DECK)
    (folder / "output.txt").write_text(text)
    return read_figures(text, ["mim_ff"])["mim_ff"][0]


# RUNS

def launch(bench_name, crossing_name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("output.txt", "errors.txt", "status.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "output.txt", "w") as out, open(folder / "errors.txt", "w") as errors:
        return subprocess.Popen([sys.executable, "-m", "farms.crossings", "one", bench_name, crossing_name, str(folder)],
                                cwd=sim.ROOT, stdout=out, stderr=errors, start_new_session=True)


def run_all(run, benches, crossings, limit):
    """Every bench at every crossing, limit at once. A failed run is recorded and the others go on."""
    if limit < 1:
        raise CrossingError("at least one job is needed")
    waiting = [(bench, crossing) for bench in benches for crossing in crossings]
    running = []
    began = time.monotonic()
    try:
        while waiting or running:
            while waiting and len(running) < limit:
                bench, crossing = waiting.pop(0)
                folder = run / crossing / bench
                process = launch(bench, crossing, folder)
                running.append((bench, crossing, folder, process, time.monotonic()))
                print(f"started {bench} at {crossing} (pid {process.pid})", flush=True)
            time.sleep(POLL_SECONDS)
            for entry in list(running):
                bench, crossing, folder, process, started = entry
                code = process.poll()
                if code is None:
                    continue
                running.remove(entry)
                (folder / "status.txt").write_text(f"exit = {code}\nwall_s = {time.monotonic() - started:.1f}\n")
                print(f"finished {bench} at {crossing}, exit {code}, after {time.monotonic() - began:.0f} s", flush=True)
    finally:
        # each run is a process group of its own, so its ngspice ends with it
        for bench, crossing, folder, process, _ in running:
            if process.poll() is None:
                try:
                    os.killpg(process.pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass
                process.wait()
                print(f"ended {bench} at {crossing} (pid {process.pid})", file=sys.stderr)
    return time.monotonic() - began


# FIGURES AND LIMITS

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, expected):
    """Every value printed as `name = number` under each expected name. A missing figure or a value that
    is not a finite number raises."""
    values = {name: [] for name in expected}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in values:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingError(f"{match.group(1)} printed as {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{match.group(1)} printed as {match.group(2)!r}")
        values[match.group(1)].append(value)
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise CrossingError(f"no figure {', '.join(missing)}")
    return values


def load_rows(root=sim.ROOT):
    """Limits of every row by figure (bench.name): (min, max, unit)."""
    rows = {}
    for name in LIMIT_FILES:
        with open(root / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["figure"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return rows


def slack(value, low, high):
    margins = [value - low] if low is not None else []
    margins += [high - value] if high is not None else []
    return min(margins)


def judge(values, low, high):
    """(worst value, met) over every value printed. A value that meets a lone max only by being negative
    fails."""
    if low is None and high is None:
        raise CrossingError("a row needs a min or a max")
    worst = min(values, key=lambda value: slack(value, low, high))
    met = all(slack(value, low, high) >= 0 and not (low is None and value < 0) for value in values)
    return worst, met


def limit_text(low, high, unit):
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return ", ".join(parts) + f" {unit}".rstrip()


BROKE = re.compile(r"(?i)error|failed|no such|not measured|no common|below unity|no unity|killed")


def last_error(folder):
    """The first error of the run's own messages, else the last complaint in its output, without paths."""
    for name in ("errors.txt", "output.txt"):
        path = folder / name
        lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()] if path.exists() else []
        useful = [line for line in lines if BROKE.search(line)]
        if useful:
            line = useful[0] if name == "errors.txt" else useful[-1]
            line = re.sub(r"^error:\s*", "", line)
            line = re.sub(r"ngspice failed in \S+ \(exit -?\d+\):\s*(Error:\s*)?", "ngspice error: ", line)
            return re.sub(r"\s+", " ", line.split("; ")[0]).strip()
    return ""


def printed(folder, figures):
    """Values that a failed run printed for its figures before it broke, as text."""
    path = folder / "output.txt"
    text = path.read_text(errors="replace") if path.exists() else ""
    found = []
    for figure in figures:
        name = figure.split(".", 1)[1]
        try:
            values = read_figures(text, [name])[name]
        except CrossingError:
            continue
        found.append(f"{name} {', '.join(short(value) for value in values)}")
    return "; ".join(found)


def outcome(folder, figures):
    """Every value printed for each figure, {figure: [values]}, or raise with what broke."""
    status = folder / "status.txt"
    if not status.exists():
        raise CrossingError("the run did not finish")
    code = re.search(r"exit = (-?\d+)", status.read_text())
    text = (folder / "output.txt").read_text(errors="replace") if (folder / "output.txt").exists() else ""
    detail = last_error(folder)
    if not code or code.group(1) != "0":
        raise CrossingError(f"exit {code.group(1) if code else 'unknown'}{', ' + detail if detail else ''}")
    try:
        values = read_figures(text, [figure.split(".", 1)[1] for figure in figures])
    except CrossingError as error:
        raise CrossingError(f"{error}{': ' + detail if detail else ''}") from None
    return {figure: values[figure.split(".", 1)[1]] for figure in figures}


# TABLE

def short(value):
    return f"{value:.4g}"


def cell_text(folder, figure, limits):
    try:
        values = outcome(folder, [figure])[figure]
    except CrossingError:
        return "failed", None
    worst, met = judge(values, *limits[:2])
    return f"{short(worst)} {'met' if met else 'missed'}", met


def rst_table(heading, rows):
    widths = [max(len(str(line[index])) for line in [heading, *rows]) for index in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(word).ljust(width) for word, width in zip(heading, widths)).rstrip(), rule]
    text += ["  ".join(str(word or "\\-").ljust(width) for word, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join(text + [rule])


def mim_text(folder):
    try:
        return f"{short(read_figures((folder / 'output.txt').read_text(errors='replace'), ['mim_ff'])['mim_ff'][0])} fF"
    except (CrossingError, OSError):
        return "failed"


def page(run, benches, crossings, rows, summary):
    crossing_rows = [(name, crossing.process, f"{crossing.vdd:g} V", f"{crossing.temp:g} C", crossing.passives,
                      mim_text(run / name / "mim"), crossing.about)
                     for name, crossing in CROSSINGS.items() if name in crossings]
    result_rows, failures, counts = [], [], {"met": 0, "missed": 0, "failed": 0}
    for bench in benches:
        figures = [figure for figure in rows if figure.split(".", 1)[0] == bench]
        for figure in figures:
            line = [figure, limit_text(*rows[figure])]
            for crossing in crossings:
                text, met = cell_text(run / crossing / bench, figure, rows[figure])
                line.append(text)
                counts["failed" if met is None else "met" if met else "missed"] += 1
            result_rows.append(line)
        for crossing in crossings:
            try:
                outcome(run / crossing / bench, figures)
            except CrossingError as error:
                failures.append((bench, crossing, str(error).replace("`", "'"), printed(run / crossing / bench, figures)))

    text = ["Crossings", "=========", "",
            "This page is generated by ``make crossings`` (farms/crossings.py) from the runs in",
            f"``{run}``, which ended on {summary['date']} after {summary['wall_min']:.1f} minutes with {summary['jobs']} runs at",
            "once. Change the generator, not the page.", "",
            "The five sign-off corners pair each process with one end of the supply and temperature ranges",
            "and with one passive corner. The crossings take the other ends of the specification's ranges",
            "(1.62 to 1.98 V, -40 to 105 C) and set the passives against the transistors. The ss and ff",
            "crossings keep the passives of their sign-off corner unless the passives are what is crossed.", "",
            "The kit's combined library (sky130.lib.spice) pairs low and high R and C with typical transistors",
            "only (sections ll, hh, hl and lh). Each crossing therefore takes the section of its process and",
            "swaps in the passive corner's files: parameters_res_*, parameters_cap_* (which hold the MIM",
            "capacitor's area capacitance sw_cap_mim_ca and edge bias sw_cap_mim_dw) and rescap/res_*__cap_*.",
            "The MIM column is a 10 by 10 um cap_mim_m3_1 from an AC run in the same models, to show which",
            "passive corner was in force. FARMS has no resistor, so its blocks meet the passive corner only",
            "through their MIM capacitors.", "",
            rst_table(["Crossing", "Process", "Supply", "Temperature", "R and C", "MIM", "Case"], crossing_rows), "",
            "Every run uses the nominal models (no mismatch, seed 1), the schematics and one ngspice thread.",
            "The column bench runs on the column's schematic, not on its extracted layout, and the read bench",
            "is the whole core on transistors.", "",
            "Results", "-------", "",
            "Each entry is the worst value that the bench printed for the figure at that crossing, judged",
            "against the row's limit. A run that ended in an error or printed no figure is marked failed.", "",
            rst_table(["Figure", "Limit", *crossings], result_rows), "",
            f"Of {sum(counts.values())} entries, {counts['met']} are met, {counts['missed']} missed and "
            f"{counts['failed']} failed.", ""]
    if failures:
        text += ["Failed runs", "-----------", "",
                 rst_table(["Bench", "Crossing", "What broke", "Printed before it"], failures), ""]
    return "\n".join(text), counts


def table_target(options, wall=None):
    run = Path(options.run)
    summary_path = run / "summary.txt"
    if wall is not None:
        summary_path.write_text(f"date = {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}\n"
                                f"wall_min = {wall / 60:.2f}\njobs = {options.jobs}\n")
    if not summary_path.exists():
        raise CrossingError(f"{summary_path} does not exist; run the crossings first")
    summary = dict(line.split(" = ", 1) for line in summary_path.read_text().splitlines() if " = " in line)
    summary["wall_min"] = float(summary["wall_min"])
    text, counts = page(run, options.benches, options.crossings, load_rows(), summary)
    Path(options.out).write_text(text)
    print(f"wrote {options.out}: {counts['met']} met, {counts['missed']} missed, {counts['failed']} failed")
    return 1 if counts["missed"] or counts["failed"] else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.crossings", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "table"):
        command = commands.add_parser(name)
        command.add_argument("--run", required=True, help="folder of the runs")
        command.add_argument("--out", required=True, help="reStructuredText table")
        command.add_argument("--jobs", type=int, default=3, help="runs at once")
        command.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
        command.add_argument("--crossings", nargs="+", default=list(CROSSINGS), choices=list(CROSSINGS))
    single = commands.add_parser("one", help="one bench at one crossing, figures to stdout")
    single.add_argument("bench", choices=list(BENCHES))
    single.add_argument("crossing", choices=list(CROSSINGS))
    single.add_argument("folder")
    options = parser.parse_args(argv)
    try:
        if options.command == "one":
            return run_one(options.bench, options.crossing, options.folder)
        wall = None
        if options.command == "run":
            run = Path(options.run)
            run.mkdir(parents=True, exist_ok=True)
            # a kit file missing for any crossing stops the record before the first run
            for crossing in options.crossings:
                mim_capacitance(run / crossing / "mim", CROSSINGS[crossing])
            wall = run_all(run, options.benches, options.crossings, options.jobs)
        return table_target(options, wall)
    except (CrossingError, sim.SimulationError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
