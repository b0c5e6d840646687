"""Datasheet plots from recorded runs: column charge against shift, and the self-test waveforms."""

import argparse
import re
import sys
from pathlib import Path

from . import sim, stimulus

# matplotlib is optional for everything but the plots, so main reports it missing in one line
try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
except ImportError:
    pyplot = None

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().split("\n"):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def finish(figure, axes, label, title, out):
    """Label, grid and legend of a one-axes figure, written to out."""
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def charge(folder, out):
    """folder holds CORNER.txt, the output of the charge bench at each corner."""
    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        figures = read_figures(Path(folder) / f"{corner}.txt")
        shifts = sorted(int(name[6:-3]) for name in figures if re.fullmatch(r"charge\d+_fc", name))
        if not shifts:
            raise ValueError(f"no charge figures for {corner} in {folder}")
        axes.plot(shifts, [figures[f"charge{shift}_fc"] for shift in shifts], marker="o", label=corner)
    axes.set_xlabel("pull-up shift (mV)")
    finish(figure, axes, "column charge over the window (fC)", "Monitored column write charge, schematic", out)


def selftest(folder, out):
    """folder holds the selftest_fresh and selftest_shift100 runs of the self-test bench."""
    figure, (rails, integrators) = pyplot.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for run, style in (("selftest_fresh", "-"), ("selftest_shift100", "--")):
        names = ["v(xcore.vddc_mon)", "v(xcore.vddc_rep)", "v(xcore.xsensor.out_mon)", "v(xcore.xsensor.out_rep)"]
        table = sim.read_table(Path(folder) / run / "waves.txt", names)
        time = table["time"] * 1e9
        label = "fresh" if run.endswith("fresh") else "100 mV"
        rails.plot(time, table[names[0]], style, label=f"monitored rail, {label}", linewidth=0.8)
        rails.plot(time, table[names[1]], style, label=f"replica rail, {label}", linewidth=0.8)
        integrators.plot(time, table[names[2]], style, label=f"monitored, {label}", linewidth=0.8)
        integrators.plot(time, table[names[3]], style, label=f"replica, {label}", linewidth=0.8)
    for edge in (65, 128):
        integrators.axvline(stimulus.edge_time(edge) * 1e9, color="grey", linewidth=0.5)
    rails.set_ylabel("rail (V)")
    integrators.set_ylabel("integrator (V)")
    integrators.set_xlabel("time (ns)")
    rails.set_title("Self-test at tt, whole core, schematic", fontsize=9)
    rails.legend(fontsize=6)
    integrators.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["charge", "selftest"])
    parser.add_argument("folder")
    parser.add_argument("out")
    options = parser.parse_args(argv)
    if pyplot is None:
        print("error: the plots need matplotlib (on Debian: apt-get install python3-matplotlib)", file=sys.stderr)
        return 1
    try:
        {"charge": charge, "selftest": selftest}[options.plot](options.folder, options.out)
    except (OSError, ValueError, sim.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
