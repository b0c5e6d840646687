import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

from . import core_bench, sim, stimulus
from .stimulus import Cycle

# Words 0 and 15 hold opposite checkerboards, so each read after the first turns every output over.
CONTENTS = {0: 0x5555, 15: 0xAAAA}
READS = [Cycle(1, 0, 0, expect=0x5555), Cycle(1, 0, 15, expect=0xAAAA), Cycle(1, 0, 0, expect=0x5555)]
TAIL = 6e-9                      # the clock source ends half a period and an edge after the last edge
TIMED_WORD = 15
ROWS = 16
COLUMNS = 17                     # sixteen data columns and the replica
LOAD_SPLIT = 0.2                 # volts between the inputs of the amplifiers that only load SAE
CAPACITANCE_SINK = 50e-6         # amperes drawn from the bitline in the capacitance run
CAPACITANCE_SPAN = (0.1, 0.7)    # volts below VDD between which the bitline is timed
SENSE_SPLITS = (0.5, 1.0)        # between the bitlines at SAE 50 %, in parts of VDD
SENSE_SPACING = 10e-9
TESTBENCH = sim.BENCHES / "farms_model_access_tb.sv"
MODEL = sim.ROOT / "rtl/farms_model.sv"


def merged(name, kind, drain, gate, source, bulk, width):
    """One device standing for several of the same length, with junctions of the summed width."""
    junction = 0.29 * width
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:.4g} l=0.15 "
            f"as={junction:.4g} ad={junction:.4g} ps={2 * (width + 0.29):.4g} pd={2 * (width + 0.29):.4g} nf=1")


def bitline_wire(core_text):
    """The bitline wire estimate that farms_core places on each data column, as a SPICE value."""
    match = re.search(r"(?im)^CWBL1\s+BL1\s+VSS\s+(\S+)\s*$", core_text)
    if not match:
        raise sim.SimulationError("farms_core has no bitline wire estimate on BL1")
    return match.group(1)


def run(name, title, body, saves):
    folder = sim.run_folder(name)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "save " + " ".join(saves), "run",
               "wrdata waves.txt " + " ".join(saves), ".endc"]
    sim.simulate(folder, title, "\n".join([body, *control]))
    return core_bench.vectors(folder, saves)


def edge_crossing(table, name, level, start, rising, span=6e-9):
    moment = sim.crossing(table, name, level, start, start + span, rising=rising)
    if moment is None:
        raise sim.SimulationError(f"{name} does not cross {level:.3f} V within {span * 1e9:.0f} ns of {start * 1e9:.1f} ns")
    return moment


# CONTROL AND DECODER

def control_loads(vdd):
    """The rest of the core on the control's and decoder's outputs: the column gates and every sense
    amplifier as drawn, and the columns' and registers' gates merged by kind."""
    plain = COLUMNS - 2
    lines = [
        "XGATEMON VDD PCHB WEN SAE PCHBM WENM SAEM CLAMPM VDD VSS farms_column_gate",
        "XGATEREP VSS PCHB WEN SAE PCHBR WENR SAER CLAMPR VDD VSS farms_column_gate",
        "VBLS BLS VSS {vdd}", f"VBLBS BLBS VSS {{vdd-{LOAD_SPLIT}}}",
        "XSA0 BLS BLBS SAEM Q0 VDD VSS farms_sense_amp",
        "XSAREP BLS BLBS SAER QREP VDD VSS farms_sense_amp",
    ]
    lines += [f"XSA{bit} BLS BLBS SAE Q{bit} VDD VSS farms_sense_amp" for bit in range(1, 16)]
    lines += [f"CLOAD{bit} Q{bit} VSS {core_bench.OUTPUT_LOAD}" for bit in range(16)]
    # precharge and equalize, 2.42 um a column
    lines.append(merged("XPCHLOAD", "pfet", "VDD", "PCHB", "VDD", "VDD", plain * 2.42))
    lines += [merged(f"XPCHLOAD{side}", "pfet", "VDD", f"PCHB{side}", "VDD", "VDD", 2.42) for side in ("M", "R")]
    # write enable: complement inverter and two 1 um enables a column
    for net, count in (("WEN", plain), ("WENM", 1), ("WENR", 1)):
        lines.append(merged(f"XWENLOADP{net}", "pfet", "VDD", net, "VDD", "VDD", count * 0.84))
        lines.append(merged(f"XWENLOADN{net}", "nfet", "VSS", net, "VSS", "VSS", count * 2.42))
    for net in ("CLAMPM", "CLAMPR"):
        lines.append(merged(f"XCLAMPLOAD{net}", "nfet", "VSS", net, "VSS", "VSS", 0.84))
    # data registers' clock inverters
    lines.append(merged("XDCLKLOADP", "pfet", "VDD", "DCLK", "VDD", "VDD", 16 * 0.84))
    lines.append(merged("XDCLKLOADN", "nfet", "VSS", "DCLK", "VSS", "VSS", 16 * 0.42))
    # access devices of every column on each wordline, half on a low node and half on a high one
    for row in range(ROWS):
        lines.append(merged(f"XROWLOW{row}", "nfet", "VSS", f"WL{row}", "VSS", "VSS", COLUMNS * 0.42))
        lines.append(merged(f"XROWHIGH{row}", "nfet", "VDD", f"WL{row}", "VDD", "VSS", COLUMNS * 0.42))
    return "\n".join(lines)


def control_timing(vdd):
    """Clock to WLEN, wordline and SAE, from the control and decoder with the core's loads."""
    plan = [Cycle(1, 0, 0), Cycle(1, 0, TIMED_WORD)]
    sources, stop = stimulus.sources(plan, vdd, ["CLK", "CEN", "WE", "A0", "A1", "A2", "A3"], tail=8e-9)
    rows = " ".join(f"WL{row}" for row in range(ROWS))
    body = "\n".join([
        sim.header(), sim.netlist(),
        "VDD VDD 0 {vdd}", "VVSS VSS 0 0",
        "XCTRL CLK CEN WE A0 A1 A2 A3 DCLK RA0 RA1 RA2 RA3 PCHB WLEN SAE WEN VDD VSS farms_ctrl",
        f"XDEC RA0 RA1 RA2 RA3 WLEN {rows} VDD VSS farms_decoder",
        control_loads(vdd), sources,
        f".tran 0.5n {stop:.4e} uic"])
    saves = ["v(wlen)", f"v(wl{TIMED_WORD})", "v(sae)"]
    table = run("control", "control and decoder timing", body, saves)

    edge = stimulus.edge_time(1)
    wlen = edge_crossing(table, "wlen", vdd / 2, edge, True)
    wordline = edge_crossing(table, f"wl{TIMED_WORD}", vdd / 2, edge, True)
    sae = edge_crossing(table, "sae", vdd / 2, edge, True)
    rise = edge_crossing(table, "sae", 0.9 * vdd, edge, True) - edge_crossing(table, "sae", 0.1 * vdd, edge, True)
    return {"clock_wlen_ns": (wlen - edge) * 1e9, "wlen_wl_ns": (wordline - wlen) * 1e9,
            "clock_sae_ns": (sae - edge) * 1e9, "sae_rise_ns": rise * 1e9}


# CELL AND BITLINE

def read_current(vdd):
    """Cell read current with the wordline and both bitlines at VDD, from an operating point."""
    body = "\n".join([
        sim.header(), sim.netlist(),
        "VDD VDD 0 {vdd}", "VWL WL 0 {vdd}", "VBL BL 0 {vdd}", "VBLB BLB 0 {vdd}",
        "XCELL WL BL BLB VDD VDD 0 farms_bitcell",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
        ".control", "op", "let read_ua = -i(vbl)*1e6", "let q_v = v(xcell.q)",
        "echo \"read_ua = $&read_ua\"", "echo \"q_v = $&q_v\"", ".endc"])
    folder = sim.run_folder("cell")
    text = sim.simulate(folder, "cell read current", body)
    figures = printed(text, ["read_ua", "q_v"])
    if figures["q_v"] > vdd / 2:
        raise sim.SimulationError(f"the cell lost its 0 under the read ({figures['q_v']:.3f} V)")
    return figures["read_ua"]


def printed(text, names):
    """Values of name = number lines in a log, the last of each, all required."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise sim.SimulationError(f"the run printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise sim.SimulationError(f"{name} = {found[-1]} is not a number")
    return values


def bitline_capacitance(vdd):
    """Bitline of one column with the core's wire estimate and its amplifier, from the time a known
    current takes it down. The precharge fills the amplifier's nodes first and is off when the
    current starts; every wordline is low."""
    wire = bitline_wire((sim.CELLS / "farms_core.spice").read_text())
    rows = " ".join("WLOFF" for _ in range(ROWS))
    cells = "\n".join(f".ic v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}}" for row in range(ROWS))
    body = "\n".join([
        sim.header(), sim.netlist(),
        "VDD VDD 0 {vdd}", "VVSS VSS 0 0", "VOFF WLOFF 0 0", "VPCHB PCHB 0 PWL(0 0 0.5n 0 0.6n {vdd} 4n {vdd})",
        "VWEN WEN 0 0", "VDIN DIN 0 0",
        "VCLAMP CLAMP 0 0", "VSAE SAE 0 0",
        f"XCOL {rows} BL BLB PCHB WEN DIN CLAMP VDD VDD VSS farms_column",
        f"CWBL BL VSS {wire}", f"CWBLB BLB VSS {wire}",
        "XSA BL BLB SAE Q VDD VSS farms_sense_amp", f"CQ Q VSS {core_bench.OUTPUT_LOAD}",
        f"ISINK BL VSS PWL(0 0 1n 0 1.02n {CAPACITANCE_SINK:.4g} 4n {CAPACITANCE_SINK:.4g})",
        cells, ".ic v(bl)={vdd} v(blb)={vdd}",
        ".tran 10p 4n uic"])
    table = run("bitline", "bitline capacitance", body, ["v(bl)"])
    upper = edge_crossing(table, "bl", vdd - CAPACITANCE_SPAN[0], 1e-9, False, span=3e-9)
    lower = edge_crossing(table, "bl", vdd - CAPACITANCE_SPAN[1], 1e-9, False, span=3e-9)
    return CAPACITANCE_SINK * (lower - upper) / (CAPACITANCE_SPAN[1] - CAPACITANCE_SPAN[0]) * 1e15


# SENSE AMPLIFIER

def sense_reads(vdd):
    """(read of 1, split in volts) for each read: both outputs at each split, so Q turns over every read."""
    return [(one, part * vdd) for part in SENSE_SPLITS for one in (True, False)]


def sense_waves(vdd, slew, rise, reads):
    """PWL text for SAE, BL and BLB. SAE is a ramp of the control's 10 to 90 % rise, and the falling
    bitline falls at the cell's slew from the instant that leaves the given split at SAE 50 %."""
    ramp = rise / 0.8
    sae, lines = [(0.0, 0.0)], {"BL": [(0.0, vdd)], "BLB": [(0.0, vdd)]}
    for index, (one, split) in enumerate(reads):
        middle = (index + 0.5) * SENSE_SPACING
        sae += [(middle - ramp / 2, 0.0), (middle + ramp / 2, vdd), (middle + 2.5e-9, vdd), (middle + 2.5e-9 + ramp, 0.0)]
        start = middle - split / slew
        bottom = min(start + vdd / slew, middle + 2.9e-9)
        falling, held = ("BLB", "BL") if one else ("BL", "BLB")
        lines[falling] += [(start, vdd), (bottom, max(0.0, vdd - slew * (bottom - start))), (middle + 3e-9, 0.0),
                           (middle + 3.2e-9, vdd)]
        lines[held] += [(start, vdd), (middle + 3.2e-9, vdd)]
    stop = len(reads) * SENSE_SPACING

    def text(points):
        points = points + [(stop, points[-1][1])]
        return " ".join(f"{moment:.7e} {volts:.4g}" for moment, volts in points)

    return text(sae), text(lines["BL"]), text(lines["BLB"]), stop


def sense_delays(vdd, slew, rise):
    """SAE 50 % to Q 50 % for each read of sense_reads, of an amplifier on SAE (direct) and of one
    behind the monitored column's gate (gated)."""
    reads = sense_reads(vdd)
    sae, bitline, complement, stop = sense_waves(vdd, slew, rise, reads)
    body = "\n".join([
        sim.header(), sim.netlist(),
        "VDD VDD 0 {vdd}", "VVSS VSS 0 0",
        f"VSAE SAE 0 PWL({sae})", f"VBL BLS 0 PWL({bitline})", f"VBLB BLBS 0 PWL({complement})",
        "RBL BLS BL 100", "RBLB BLBS BLB 100", "RBLG BLS BLG 100", "RBLBG BLBS BLBG 100",
        "XSA BL BLB SAE Q VDD VSS farms_sense_amp", f"CQ Q VSS {core_bench.OUTPUT_LOAD}",
        "XGATE VDD VDD VSS SAE PCHBG WENG SAEG CLAMPG VDD VSS farms_column_gate",
        "XSAG BLG BLBG SAEG QG VDD VSS farms_sense_amp", f"CQG QG VSS {core_bench.OUTPUT_LOAD}",
        ".ic v(xsa.qi)=0 v(xsa.qbi)={vdd} v(xsag.qi)=0 v(xsag.qbi)={vdd}",
        # The latch regenerates in tens of ps, and a longer step can land it on the wrong side.
        f".tran 5p {stop:.4e} 0 5p"])
    table = run("sense", "sense amplifier delay", body, ["v(q)", "v(qg)"])
    delays = {"direct": [], "gated": []}
    for path, output in (("direct", "q"), ("gated", "qg")):
        for index, (one, split) in enumerate(reads):
            middle = (index + 0.5) * SENSE_SPACING
            moment = sim.crossing(table, output, vdd / 2, middle - 1e-9, middle + 4e-9, rising=one)
            if moment is None:
                raise sim.SimulationError(f"the {path} amplifier lost the read of {int(one)} at {split * 1e3:.0f} mV")
            delays[path].append((moment - middle) * 1e9)
    return reads, delays


def sense_figures(reads, delays):
    """Direct delays of both outputs with the full split, the mean delay added per e-fold of less
    split, and the mean delay that the monitored column's gate adds with the full split."""
    low, high = sorted({split for _, split in reads})
    direct, gated = dict(zip(reads, delays["direct"])), dict(zip(reads, delays["gated"]))
    slopes = [(direct[(one, low)] - direct[(one, high)]) / math.log(high / low) for one in (True, False)]
    gate = [gated[(one, high)] - direct[(one, high)] for one in (True, False)]
    return {"sense_one_ns": direct[(True, high)], "sense_zero_ns": direct[(False, high)],
            "sense_tau_ns": sum(slopes) / len(slopes), "gate_ns": sum(gate) / len(gate)}


# MODEL

MODEL_PARAMETERS = {"VDD_V": "vdd_v", "CLOCK_WLEN_NS": "clock_wlen_ns", "WLEN_WL_NS": "wlen_wl_ns",
                    "CLOCK_SAE_NS": "clock_sae_ns", "GATE_NS": "gate_ns", "READ_UA": "read_ua",
                    "BITLINE_FF": "bitline_ff", "SENSE_ONE_NS": "sense_one_ns",
                    "SENSE_ZERO_NS": "sense_zero_ns", "SENSE_TAU_NS": "sense_tau_ns"}


def parameter_file(figures):
    values = ", ".join(f".{name}({figures[key]:.6g})" for name, key in MODEL_PARAMETERS.items())
    return (f"// Generated by farms/model_bench.py from the block simulations of one corner.\n"
            f"`define FARMS_ACCESS_PARAMETERS {values}\n")


def plan_file(plan):
    return "".join(f"{cycle.enable:x} {cycle.write:x} {cycle.address:x} {cycle.data:04x}\n" for cycle in plan)


def model_events(text):
    """Q changes printed by the model's testbench: {bit: [(seconds, value or None for x)]}, and the
    number of cycles it played."""
    events, cycles = {bit: [] for bit in range(16)}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "q" and len(words) == 4 and words[3] in ("0", "1", "x", "z"):
            try:
                bit, moment = int(words[1]), float(words[2])
            except ValueError:
                raise sim.SimulationError(f"model line {number} unreadable: {line}") from None
            if bit not in events:
                raise sim.SimulationError(f"model line {number} names bit {bit}")
            events[bit].append((moment * 1e-9, int(words[3]) if words[3] in ("0", "1") else None))
        elif len(words) == 3 and words[:2] == ["cycles", "="] and words[2].isdigit():
            cycles = int(words[2])
        elif line.startswith(("VCD info", "farms_model_access_tb.sv:")) or "$finish called" in line:
            continue
        else:
            raise sim.SimulationError(f"model line {number} unexpected: {line}")
    if cycles is None:
        raise sim.SimulationError("the model run did not finish its plan")
    return events, cycles


def model_table(events, vdd, stop):
    """Q as vectors on one time axis, stepping within a femtosecond at each event. An unknown
    value holds the previous level, so a read left unknown never crosses."""
    step = 1e-15
    moments = sorted({0.0, stop} | {moment for changes in events.values() for moment, _ in changes}
                     | {moment + step for changes in events.values() for moment, _ in changes})
    table = {"time": numpy.array(moments)}
    for bit, changes in events.items():
        values, level, pending = [], 0.0, sorted(changes)
        for moment in moments:
            while pending and pending[0][0] < moment:
                if pending[0][1] is not None:
                    level = pending[0][1] * vdd
                pending.pop(0)
            values.append(level)
        table[f"q{bit}"] = numpy.array(values)
    return table


def icarus():
    """iverilog and the vvp beside it, since a vvp file of one Icarus version does not run on another."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise sim.SimulationError("iverilog is not on PATH")
    runner = Path(compiler).parent / "vvp"
    if not runner.exists():
        raise sim.SimulationError(f"no vvp beside {compiler}")
    return compiler, str(runner)


def model_access(figures, vdd):
    plan = [Cycle(1, 1, word, data) for word, data in CONTENTS.items()] + READS
    folder = sim.run_folder("model")
    (folder / "access_parameters.svh").write_text(parameter_file(figures))
    (folder / "plan.txt").write_text(plan_file(plan))
    compiler, runner = icarus()
    build = subprocess.run([compiler, "-g2012", "-I", str(folder),
                            "-P", f"farms_model_access_tb.FIRST_EDGE_NS={stimulus.FIRST_EDGE * 1e9:g}",
                            "-P", f"farms_model_access_tb.PERIOD_NS={stimulus.PERIOD * 1e9:g}",
                            "-o", str(folder / "model.vvp"), str(MODEL), str(TESTBENCH)],
                           capture_output=True, text=True)
    if build.returncode or build.stderr.strip():
        raise sim.SimulationError(f"iverilog failed: {(build.stderr or build.stdout).strip()[:500]}")
    result = subprocess.run([runner, "-n", str(folder / "model.vvp"), "+plan=plan.txt"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode or "error" in result.stdout.lower() or result.stderr.strip():
        raise sim.SimulationError(f"the model run failed: {(result.stderr or result.stdout).strip()[:500]}")
    events, cycles = model_events(result.stdout)
    if cycles != len(plan):
        raise sim.SimulationError(f"the model played {cycles} of {len(plan)} cycles")
    table = model_table(events, vdd, stimulus.edge_time(len(plan)) + TAIL)
    return max(core_bench.access_times(table, plan, vdd, 16)) * 1e9


# TRANSISTORS

def stored_words(vdd):
    """Every cell of the data columns set, words 0 and 15 to their checkerboards and the others to 0."""
    lines = []
    for bit in range(16):
        for row in range(ROWS):
            one = CONTENTS.get(row, 0) >> bit & 1
            lines.append(f".ic v(xcore.xcol{bit}.xcell{row}.q)={vdd if one else 0} "
                         f"v(xcore.xcol{bit}.xcell{row}.qb)={0 if one else vdd}")
    return "\n".join(lines)


def transistor_access(vdd):
    """Clock to Q of the whole core as the read bench takes it, on reads of cells set from the start."""
    sources, stop = stimulus.sources(READS, vdd, core_bench.CORE_PORTS, tail=TAIL)
    body = "\n".join([sim.header(), core_bench.core_top(), "VDD VDD 0 {vdd}", "VVSS VSS 0 0", core_bench.core_instance(),
                      sources, stored_words(vdd), f".tran 0.5n {stop:.4e} uic"])
    saves = [f"v(q{bit})" for bit in range(16)]
    table = run("core", "whole-core read access", body, saves)
    errors, _ = core_bench.read_errors(table, READS, vdd, 16)
    if errors:
        raise sim.SimulationError(f"the core read {errors} wrong bits")
    return max(core_bench.access_times(table, READS, vdd, 16)) * 1e9


def measure():
    _, vdd, _ = sim.conditions()
    figures = {"vdd_v": vdd}
    figures.update(control_timing(vdd))
    figures["read_ua"] = read_current(vdd)
    figures["bitline_ff"] = bitline_capacitance(vdd)
    slew = figures["read_ua"] / figures["bitline_ff"] * 1e9
    figures.update(sense_figures(*sense_delays(vdd, slew, figures["sae_rise_ns"] * 1e-9)))
    figures["model_access_ns"] = model_access(figures, vdd)
    figures["transistor_access_ns"] = transistor_access(vdd)
    figures["access_error_pct"] = abs(figures["model_access_ns"] / figures["transistor_access_ns"] - 1) * 100
    return figures


def main():
    began = time.monotonic()
    try:
        figures = measure()
    except (sim.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    order = ["access_error_pct", "model_access_ns", "transistor_access_ns"]
    for name in order + [name for name in figures if name not in order]:
        value = figures[name]
        if not math.isfinite(value):
            print(f"error: {name} could not be measured", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    sim.print_cost(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
