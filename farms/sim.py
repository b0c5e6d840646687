"""Deck assembly and ngspice runs for the command benches and the make targets."""

import os
import re
import resource
import subprocess
import time
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# Hand runs only; under signoff the corner comes from its header.
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 105),
    "sf_cold": ("sf", 1.62, -40),
    "fs_hot": ("fs", 1.62, 105),
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


def listed_cells():
    with open(ROOT / "signoff/farms.toml", "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def conditions():
    """(corner name, vdd, temperature) of this run."""
    if "SIGNOFF_HEADER" in os.environ:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("FARMS_CORNER", "tt")
    process, vdd, temp = CORNERS[corner]
    return corner, vdd, temp


def header():
    """Models, temperature and vdd: the sign-off header, or one built for a hand run."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = os.environ.get("FARMS_CORNER", "tt")
    process, vdd, temp = CORNERS[corner]
    seed = os.environ.get("FARMS_SEED", "")
    section = process + ("_mm" if seed else "")
    return (f".lib {KIT_LIBRARY} {section}\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n")


def netlist():
    """The listed cells: the sign-off netlist, or the schematics for a hand run."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((CELLS / f"{cell}.spice").read_text() for cell in listed_cells())


def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("FARMS_RUN", "/tmp/farms")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def start(folder, title, body):
    """Write deck.sp in folder and start ngspice on it."""
    deck = folder / "deck.sp"
    deck.write_text(f"* {title}\n{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    # ngspice writes its progress to stderr, so that goes to a file of its own
    with open(folder / "ngspice.log", "w") as log, open(folder / "progress.log", "w") as progress:
        return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=progress, env=environment)


ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|non-increasing|simulation\(s\) aborted|singular matrix|"
                    r"could not find a valid modelname|unknown subckt|too (few|many) parameters")


def finish(folder, process):
    """Wait for the run and raise on any error it printed."""
    code = process.wait()
    text = (folder / "ngspice.log").read_text(errors="replace")
    text += re.sub(r"Reference value :\s*\S+\s*", "", (folder / "progress.log").read_text(errors="replace"))
    found = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if code or found:
        raise SimulationError(f"ngspice failed in {folder} (exit {code}): {'; '.join(found[:3])}")
    return text


def simulate(folder, title, body):
    return finish(folder, start(folder, title, body))


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    heading = lines[0].split()
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(heading):
        raise SimulationError(f"{path} holds no usable data")
    table = {}
    for name in ["time", *names]:
        matches = [index for index, word in enumerate(heading) if word.lower() == name.lower()]
        if not matches:
            raise SimulationError(f"{path} lacks the vector {name}")
        table[name] = data[:, matches[0]]
    return table


def value_at(table, name, time):
    return float(numpy.interp(time, table["time"], table[name]))


def crossing(table, name, level, start, stop, rising=None):
    """First time in [start, stop] that the vector crosses level, or None."""
    time, values = table["time"], table[name]
    window = (time >= start) & (time <= stop)
    index = numpy.nonzero(window)[0]
    if len(index) < 2:
        return None
    segment, moments = values[index] - level, time[index]
    for k in range(len(segment) - 1):
        a, b = segment[k], segment[k + 1]
        if a == b or a * b > 0 or (a == 0 and k > 0):
            continue
        if rising is True and b < a or rising is False and b > a:
            continue
        return float(moments[k] + (moments[k + 1] - moments[k]) * (-a) / (b - a))
    return None


def print_cost(began):
    """Wall and CPU time of the simulations started since began, for the time budget."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.monotonic() - began:.1f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
