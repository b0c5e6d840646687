"""Whole-core and slice benches: checkerboard, read access, power, self-test and sensor."""

import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy

from . import flip, sim, stimulus

CORE_PORTS = ["CLK", "CEN", "WE", "A0", "A1", "A2", "A3", *[f"D{bit}" for bit in range(16)], "TEST", "INTEG", "FIRE"]
SLICE_PORTS = ["CLK", "CEN", "WE", "A0", "A1", "A2", "A3", "D0", "TEST", "INTEG", "FIRE"]
OUTPUT_LOAD = "10f"
PULL_UPS = 32  # two a cell, sixteen cells a column
SENSOR_NODES = ["xsensor.out_mon", "xsensor.out_rep"]
MARCH_NODES = SENSOR_NODES  # the sensor nodes whose figures a self-test run reports


def wordline_load():
    """Bench-only load: the access devices of the fifteen columns left out of the slice. Each cell has one
    access device on a low node and one on a high node; the fifteen of each kind on a wordline are merged
    into one device of their summed width, with both ends tied so that no current flows."""
    lines = [".subckt farms_wordline_load " + " ".join(f"WL{row}" for row in range(16)) + " VDD VSS"]
    for row in range(16):
        lines.append(f"XLOW{row} VSS WL{row} VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.83 ad=1.83 ps=13.2 pd=13.2 nf=1")
        lines.append(f"XHIGH{row} VDD WL{row} VDD VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.83 ad=1.83 ps=13.2 pd=13.2 nf=1")
    return "\n".join(lines + [".ends farms_wordline_load"])


def aged(folder, top_text, instance, shift):
    """The top with its monitored column given series gate sources of shift volts, by farms.shift."""
    netlist = folder / "cells.spice"
    netlist.write_text(sim.netlist())
    top = folder / "top_fresh.spice"
    top.write_text(top_text)
    out = folder / "top_aged.spice"
    subprocess.run([sys.executable, "-m", "farms.shift", "--netlist", str(netlist), "--top", str(top), "--instance", instance,
                    "--cell", "farms_column", "--rail", "VDDC", "--shift", f"{shift}", "--out", str(out),
                    "--expect", str(PULL_UPS)],
                   check=True, cwd=sim.ROOT)
    return out.read_text()


def core_top(shift=None, folder=None):
    top = sim.netlist() + "\n" + (sim.CELLS / "farms_sensor.spice").read_text() + "\n" + (sim.CELLS / "farms_core.spice").read_text()
    if shift:
        top = sim.netlist() + "\n" + aged(folder, (sim.CELLS / "farms_sensor.spice").read_text() + "\n"
                                           + (sim.CELLS / "farms_core.spice").read_text(), "XCOL0", shift)
    return top


def slice_top(shift=None, folder=None, sensor=True):
    """The slice; with a shift, even 0 V, its monitored column goes through farms.shift, so that every shift
    of one mismatch seed has the same netlist and hence the same random draws."""
    own = (sim.CELLS / "farms_sensor.spice").read_text() * sensor + "\n" + wordline_load() + "\n" + (sim.BENCHES / "farms_slice.spice").read_text()
    if shift is not None:
        own = aged(folder, own, "XCOL0", shift)
    return sim.netlist() + "\n" + own


def deck(top, plan, vdd, instance, ports, saves, extra=""):
    sources, stop = stimulus.sources(plan, vdd, ports)
    return "\n".join([
        sim.header(), top,
        "VDD VDD 0 {vdd}", "VVSS VSS 0 0",
        instance, sources, extra,
        f".tran 0.5n {stop:.4e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "save " + " ".join(saves), "run",
        "wrdata waves.txt " + " ".join(saves), ".endc"])


def core_instance():
    pins = " ".join(["CLK CEN WE A0 A1 A2 A3", *[f"D{bit}" for bit in range(16)], *[f"Q{bit}" for bit in range(16)]])
    loads = "\n".join(f"CLOAD{bit} Q{bit} VSS {OUTPUT_LOAD}" for bit in range(16))
    return f"XCORE {pins} TEST INTEG FIRE FLAG VDD VSS farms_core\n{loads}"


def slice_instance(rails=None):
    """The slice with its sensor, or with the rails held by bench sources (rails = (monitored, replica) volts)."""
    text = ["XSLICE CLK CEN WE A0 A1 A2 A3 D0 Q0 TEST VDDC_MON VDDC_REP VDD VSS farms_slice", f"CLOAD0 Q0 VSS {OUTPUT_LOAD}"]
    if rails is None:
        text.append("XSENSOR TEST INTEG FIRE FLAG VDDC_MON VDDC_REP VDD VSS farms_sensor")
    else:
        text += [f"VMON VDDC_MON 0 {rails[0]:.4f}", f"VREP VDDC_REP 0 {rails[1]:.4f}"]
    return "\n".join(text)


def opposite_contents(prefix, vdd):
    """Monitored column all ones, as a finished self-test leaves it, and the replica all zeros."""
    lines = []
    for row in range(16):
        lines.append(f".ic v({prefix}xcol0.xcell{row}.q)={vdd} v({prefix}xcol0.xcell{row}.qb)=0")
        lines.append(f".ic v({prefix}xcolrep.xcell{row}.q)=0 v({prefix}xcolrep.xcell{row}.qb)={vdd}")
    return "\n".join(lines)


def read_errors(table, plan, vdd, bits):
    """Wrong bits over the plan's reads, sampled just before the next edge, and the worst margin in mV
    (negative when wrong)."""
    errors, margin = 0, math.inf
    for index, cycle in enumerate(plan):
        if cycle.expect is None:
            continue
        moment = stimulus.edge_time(index + 1) - 0.2e-9
        for bit in range(bits):
            volts = sim.value_at(table, f"q{bit}", moment)
            want = cycle.expect >> bit & 1
            signed = (volts - vdd / 2) * (1 if want else -1)
            errors += signed <= 0
            margin = min(margin, signed * 1e3)
    return errors, margin


def vectors(folder, saves, instance=""):
    """The run's saved vectors, voltages named by their node without v( ) and without the instance prefix."""
    return {(word[2:-1] if word.startswith("v(") else word).replace(instance, ""): values
            for word, values in sim.read_table(folder / "waves.txt", saves).items()}


def start_core(name, title, plan, vdd, extra=()):
    """Start one whole-core run of the plan that saves the outputs (q0 to q15) and the extra vectors."""
    folder = sim.run_folder(name)
    saves = [*extra, *[f"v(q{bit})" for bit in range(16)]]
    return folder, sim.start(folder, title, deck(core_top(), plan, vdd, core_instance(), CORE_PORTS, saves)), saves


def run_core(name, title, plan, vdd, extra=()):
    """One whole-core run of the plan; the table of the outputs (q0 to q15) and of the extra vectors."""
    folder, process, saves = start_core(name, title, plan, vdd, extra)
    sim.finish(folder, process)
    return vectors(folder, saves)


# CHECKERBOARD

def checkerboard():
    _, vdd, _ = sim.conditions()
    plan = stimulus.checkerboard()
    table = run_core("checkerboard", "checkerboard", plan, vdd)
    errors, margin = read_errors(table, plan, vdd, 16)
    # the slowest output edge shows mismatch at work where every bit is right and the margin is the rail
    times = [moment for moment in access_times(table, plan, vdd, 16) if math.isfinite(moment)]
    return {"errors": errors, "output_margin_mv": margin, "slowest_read_ns": max(times) * 1e9}


# READ ACCESS

def access_times(table, plan, vdd, bits):
    """Clock to 50 % of the output, for every bit that changes on a read after the first."""
    times, previous = [], None
    for index, cycle in enumerate(plan):
        if cycle.expect is None:
            continue
        edge = stimulus.edge_time(index)
        for bit in range(bits * (previous is not None)):
            want = cycle.expect >> bit & 1
            if (previous >> bit & 1) == want:
                continue
            moment = sim.crossing(table, f"q{bit}", vdd / 2, edge, edge + stimulus.PERIOD, rising=bool(want))
            times.append(math.inf if moment is None else moment - edge)
        previous = cycle.expect
    return times


def read():
    _, vdd, _ = sim.conditions()
    plan = stimulus.access()
    table = run_core("read", "read access", plan, vdd)
    errors, _ = read_errors(table, plan, vdd, 16)
    times = access_times(table, plan, vdd, 16)
    return {"access_ns": max(times) * 1e9, "fastest_ns": min(times) * 1e9, "errors": errors}


# POWER

def power():
    _, vdd, _ = sim.conditions()
    plan = stimulus.power()
    table = run_core("power", "power", plan, vdd, ["i(vdd)"])
    start, stop = stimulus.edge_time(2), stimulus.edge_time(len(plan))
    time, current = table["time"], table["i(vdd)"]
    window = (time >= start) & (time <= stop)
    charge = numpy.trapezoid(-current[window], time[window])
    mw = charge * vdd / (stop - start) * 1e3
    errors, _ = read_errors(table, plan, vdd, 16)
    return {"power_mw": mw, "errors": errors}


# SELF-TEST AND SENSOR

def march_figures(table, plan, vdd, nodes):
    """Flag at the valid instant, comparator input at FIRE, rail droop during the test writes."""
    integrate, last_write, fire, _ = stimulus.march_edges(plan)
    valid = stimulus.edge_time(last_write + 2) - 0.1e-9
    fire_time = stimulus.edge_time(fire) + stimulus.PERIOD / 2
    flag = int(sim.value_at(table, "flag", valid) > vdd / 2)
    monitored = sim.value_at(table, nodes[0], fire_time)
    replica = sim.value_at(table, nodes[1], fire_time)
    time = table["time"]
    writes = (time >= stimulus.edge_time(stimulus.SETTLE + 1)) & (time <= stimulus.edge_time(fire))
    droop = float(numpy.max(vdd - table["vddc_mon"][writes]))
    settled = stimulus.edge_time(integrate)
    return {"flag": flag, "difference_mv": (monitored - replica) * 1e3, "monitored_v": monitored, "replica_v": replica,
            "droop_mv": droop * 1e3,
            "rail_mon_v": sim.value_at(table, "vddc_mon", settled), "rail_rep_v": sim.value_at(table, "vddc_rep", settled)}


def start_march(name, top, instance, ports, nodes, bits, vdd, prefix):
    plan = stimulus.march()
    folder = sim.run_folder(name)
    saves = ["v(flag)", *[f"v({node})" for node in nodes], *[f"v(q{bit})" for bit in range(bits)]]
    process = sim.start(folder, name, deck(top(folder), plan, vdd, instance, ports, saves, opposite_contents(prefix, vdd)))
    return folder, process, plan, saves


def collect(folder, process, plan, saves, vdd, bits, nodes, instance=""):
    """Figures of a finished self-test run; instance is the prefix taken off the saved node names."""
    sim.finish(folder, process)
    table = vectors(folder, saves, instance)
    errors, _ = read_errors(table, plan, vdd, bits)
    figures = march_figures(table, plan, vdd, nodes)
    figures["errors"] = errors
    return figures


def trip_point(small, large, shifts=(20.0, 100.0)):
    """Shift in mV at which the comparator input crosses zero, on the straight line through the two
    runs, by farms.flip. Extrapolates when the trip lies outside them."""
    return flip.flip_point(shifts, (small, large), extrapolate=True)


def sensor():
    """The slice, once with a 20 mV and once with a 100 mV shift, as two processes."""
    _, vdd, _ = sim.conditions()
    nodes = ["vddc_mon", "vddc_rep", *MARCH_NODES]
    figures = {}
    runs = {}
    for shift in (0.02, 0.1):
        name = f"shift{round(shift * 1e3)}"
        top = lambda folder, shift=shift: slice_top(shift, folder)
        runs[name] = start_march(name, top, slice_instance(), SLICE_PORTS, nodes, 1, vdd, "xslice.")
    results = {name: collect(*run, vdd, 1, MARCH_NODES) for name, run in runs.items()}
    small, large = results["shift20"], results["shift100"]
    figures["flag_shift20"] = small["flag"]
    figures["flag_shift100"] = large["flag"]
    figures["trip_diff_mv"] = small["difference_mv"] - large["difference_mv"]
    figures["rail_droop_mv"] = max(small["droop_mv"], large["droop_mv"])
    figures["difference20_mv"] = small["difference_mv"]
    figures["difference100_mv"] = large["difference_mv"]
    figures["trip_point_mv"] = trip_point(small["difference_mv"], large["difference_mv"])
    figures["integrator_mon_v"] = small["monitored_v"]
    figures["rail_mon_v"] = small["rail_mon_v"]
    figures["rail_rep_v"] = small["rail_rep_v"]
    figures["read_errors"] = small["errors"] + large["errors"]
    return figures


def selftest():
    """Whole core at typical: checkerboard and inverse, then the self-test fresh and with a 100 mV shift.
    The three simulations run at once, 2.9 GB each, which the sign-off run's job count leaves room for."""
    _, vdd, _ = sim.conditions()
    nodes = ["xcore.vddc_mon", "xcore.vddc_rep", *[f"xcore.{node}" for node in SENSOR_NODES]]
    plan = stimulus.checkerboard()
    board, process, saves = start_core("selftest_checkerboard", "checkerboard", plan, vdd)
    started = [process]
    runs = {}
    try:
        for name, shift in (("fresh", None), ("shifted", 0.1)):
            runs[name] = start_march(f"selftest_{'fresh' if shift is None else 'shift100'}",
                                     lambda folder, shift=shift: core_top(shift, folder), core_instance(), CORE_PORTS, nodes,
                                     16, vdd, "xcore.")
            started.append(runs[name][1])
        sim.finish(board, started[0])
        board_errors, _ = read_errors(vectors(board, saves), plan, vdd, 16)
        results = {name: collect(*run, vdd, 16, SENSOR_NODES, "xcore.") for name, run in runs.items()}
    finally:
        # a failed run must not leave the others running
        for process in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    wrong_flags = (results["fresh"]["flag"] != 0) + (results["shifted"]["flag"] != 1)
    return {"fails": board_errors + results["fresh"]["errors"] + results["shifted"]["errors"] + wrong_flags,
            "checkerboard_errors": board_errors, "march_errors": results["fresh"]["errors"] + results["shifted"]["errors"],
            "flag_fresh": results["fresh"]["flag"], "flag_shift100": results["shifted"]["flag"],
            "difference_fresh_mv": results["fresh"]["difference_mv"], "difference_shift100_mv": results["shifted"]["difference_mv"]}


BENCHES = {"checkerboard": checkerboard, "read": read, "power": power, "selftest": selftest, "sensor": sensor}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        figures = BENCHES[options.bench]()
    except (sim.SimulationError, subprocess.CalledProcessError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None or isinstance(value, float) and not math.isfinite(value):
            print(f"error: {name} could not be measured", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sim.print_cost(start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
