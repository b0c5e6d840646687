import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from farms.butterfly import CurveError, margin, read_curve
from farms.shift import NFET, NetlistError, insert_shift, parse

CELL = "farms_bitcell"
PROBE = "farms_bitcell_probe"
RAIL = "VDDC"
AGED_SHIFT = 0.1  # volts on each pull-up gate, the specification's aged case
SWEEP_STEP = 0.001  # share of vdd, so 1001 points per curve

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
ERRORS = re.compile(r"(?im)^\s*(error\b|error:|fatal\b).*|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|too (few|many) parameters|unknown subckt|could not find a valid modelname")

WORDLINE = {"hold": "0", "read": "{vdd}", "read_aged": "{vdd}"}


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set")
    return value


# PROBE CELL

def storage_nodes(cell):
    """(Q, QB) of a 6T cell: the cross-coupled pull-down pair, Q on the BL side."""
    nfets = []
    for line in cell.body:
        words = line.words
        if not words or words[0][0].lower() not in "xm":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) == 5 and NFET.match(plain[4]):
            nfets.append(plain[:4])
    ports = {port.lower() for port in cell.ports}
    pairs = {(drain.lower(), gate.lower()) for drain, gate, _, _ in nfets}
    nodes = sorted({drain for drain, gate in pairs if (gate, drain) in pairs and drain not in ports and gate not in ports})
    if len(nodes) != 2:
        raise BenchError(f"{cell.name} has no single cross-coupled pull-down pair (found {nodes or 'none'})")
    bitline = next((port for port in cell.ports if port.lower() == "bl"), None)
    if bitline is None:
        raise BenchError(f"{cell.name} has no port BL")
    on_bitline = {node.lower() for drain, _, source, _ in nfets for node in (drain, source)
                  if bitline.lower() in (drain.lower(), source.lower())}
    q = [node for node in nodes if node in on_bitline]
    if len(q) != 1:
        raise BenchError(f"{cell.name}: no single storage node reaches BL through an access device")
    return q[0], next(node for node in nodes if node != q[0])


def write_probe(netlist, folder):
    """A copy of the bit cell with both storage nodes brought out as ports."""
    cells = parse(netlist).subcircuits
    if CELL not in cells:
        raise BenchError(f"{netlist} does not define {CELL}")
    cell = cells[CELL]
    q, qb = storage_nodes(cell)
    lines = [f".subckt {PROBE} {' '.join(cell.ports)} {q} {qb}"]
    lines += [f".ends {PROBE}" if line.words and line.words[0].lower() == ".ends" else line.text for line in cell.body]
    path = folder / "probe.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, cell.ports


# DECK

def write_deck(mode, folder, header, netlist, probe, ports):
    nets = {"wl": "wl", "bl": "bl", "blb": "blb", "vddc": "vddc", "vdd": "vdd", "vss": "0"}
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise BenchError(f"{CELL} has ports that the bench does not know: {', '.join(missing)}")
    top = folder / "top.spice"
    top.write_text(f"xcell {' '.join(nets[port.lower()] for port in ports)} q qb {PROBE}\n")

    instance = top
    if mode == "read_aged":
        text, count, _ = insert_shift([probe], top, "xcell", PROBE, RAIL, AGED_SHIFT)
        if count != 2:
            raise BenchError(f"the shift reached {count} pull-ups of the cell, not 2")
        instance = folder / "aged.spice"
        instance.write_text(text)

    deck = folder / "deck.sp"
    deck.write_text(f"""* farms bit cell butterfly, {mode}
.include "{header}"
.include "{netlist}"
.include "{probe}"
.include "{instance}"

* SUPPLIES AND BITLINES
vvdd vdd 0 {{vdd}}
vvddc vddc 0 {{vdd}}
vwl wl 0 {WORDLINE[mode]}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}

* FORCING
* Both storage nodes hang on a resistor to a swept source. The resistor is 1 mOhm on
* the forced node and 1 TOhm on the free one, so one instance (one mismatch draw)
* gives both half-cell curves.
vsweep sweep 0 0
eq forceq 0 sweep 0 {{vdd}}
eqb forceqb 0 sweep 0 {{vdd}}
rq q forceq 1e-3
rqb qb forceqb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 {SWEEP_STEP}
wrdata curve1.dat v(q) v(qb)
alter rq = 1e12
alter rqb = 1e-3
dc vsweep 0 1 {SWEEP_STEP}
wrdata curve2.dat v(qb) v(q)
.endc
.end
""")
    return deck


def simulate(folder, deck):
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    for name in ("curve1.dat", "curve2.dat"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    found = [match.group(0).strip() for match in ERRORS.finditer(text)]
    if code or found:
        raise BenchError(f"ngspice failed (exit {code}): {'; '.join(found[:3]) or 'see ngspice.log'}")


def curve(path, vdd):
    forced, free = read_curve(path, 1, 2)
    expected = round(1 / SWEEP_STEP) + 1
    if forced.size != expected:
        raise BenchError(f"{path.name} holds {forced.size} points, not {expected}")
    if forced.min() > 0.01 * vdd or forced.max() < 0.99 * vdd:
        raise BenchError(f"{path.name}: the forced node spans {forced.min():.3f} to {forced.max():.3f} V, not the rails")
    return forced, free


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m farms.snm_bench")
    parser.add_argument("--mode", required=True, choices=sorted(WORDLINE))
    options = parser.parse_args(arguments)
    try:
        header = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        folder = Path(setting("SIGNOFF_DIR"))
        vdd = float(setting("SIGNOFF_VDD"))
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        folder.mkdir(parents=True, exist_ok=True)

        probe, ports = write_probe(netlist, folder)
        deck = write_deck(options.mode, folder, header.resolve(), netlist.resolve(), probe, ports)
        simulate(folder, deck)
        found = margin(*curve(folder / "curve1.dat", vdd), *curve(folder / "curve2.dat", vdd))
    except (BenchError, CurveError, NetlistError, OSError, ValueError) as error:
        print(f"snm_bench: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {found.snm * 1e3:.2f}")
    print(f"lobe_q0_mv = {found.lobe_q0 * 1e3:.2f}")
    print(f"lobe_q1_mv = {found.lobe_q1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
