import re
import subprocess
import sys
from pathlib import Path

import pytest

from farms.shift import NetlistError, insert_shift

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/shift"


def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "farms.shift", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends\b.*?$", text)
    assert found, f"no subcircuit {name}"
    return found.group(0)


def sources(text):
    return re.findall(r"(?im)^V\S+ (\S+) (\S+) DC (\S+)$", text)


def instance_cell(text, name):
    line = re.search(rf"(?im)^{name} .*$", text).group(0)
    return line.split()[-1]


# HIERARCHICAL SCHEMATIC

def test_hierarchical_column_gets_sources_on_its_pull_ups_only():
    text, count, aged = insert_shift([CASES / "cells.spice"], CASES / "core.spice", "xcol0", "small_column", "VDDC", 0.1)

    assert aged == "small_column_aged"
    assert instance_cell(text, "xcol0") == "small_column_aged"
    assert instance_cell(text, "xcol1") == "small_column"
    assert count == 8

    cell = subcircuit(text, "small_bitcell_aged")
    added = sources(cell)
    assert len(added) == 2
    assert len(sources(text)) == 2
    assert {old for _, old, _ in added} == {"QB", "Q"}
    assert all(float(volts) == pytest.approx(0.1) for _, _, volts in added)
    assert re.search(r"(?m)^XPUQ Q XPUQ_gate_aged VDDC ", cell)
    assert re.search(r"(?m)^XPUB QB XPUB_gate_aged VDDC ", cell)

    column = subcircuit(text, "small_column_aged")
    assert len(re.findall(r"(?m)^XC\d .* small_bitcell_aged$", column)) == 4
    assert not sources(column)
    for device in ("XPRE", "XPREB", "XEQ"):
        assert re.search(rf"(?m)^{device} \S+ PCB ", column), f"{device} must keep its gate"


def test_original_subcircuits_are_left_alone():
    text, _, _ = insert_shift([CASES / "cells.spice"], CASES / "core.spice", "xcol1", "small_column", "VDDC", 0.1)
    original = (CASES / "cells.spice").read_text()
    assert "small_column_aged" in text and "small_bitcell_aged" in text
    assert "gate_aged" not in original
    assert instance_cell(text, "xcol0") == "small_column"


# FLAT EXTRACTED COLUMN

def test_flat_extracted_column():
    text, count, aged = insert_shift([CASES / "column_extracted.spice"], CASES / "core_extracted.spice",
                                     "xmon", "small_column_flat", "VDDC", 0.1)
    assert count == 4
    assert instance_cell(text, "xmon") == aged
    assert instance_cell(text, "xrep") == "small_column_flat"

    column = subcircuit(text, aged)
    added = sources(column)
    assert sorted(old for _, old, _ in added) == ["x0_q", "x0_qb", "x1_n", "x1_nb"]
    assert len(sources(text)) == 4

    # the pull-up X3 has its drain on the rail and sits on a continued line
    assert re.search(r"(?m)^X3 VDDC X3_gate_aged x0_qb VDD ", column)
    for device in ("X12", "X13", "X14"):
        assert re.search(rf"(?m)^{device} \S+ PCB ", column)


def test_command_line_writes_the_copies(tmp_path):
    out = tmp_path / "aged.spice"
    done = run_script("--netlist", CASES / "cells.spice", "--top", CASES / "core.spice", "--instance", "xcol0",
                      "--cell", "small_column", "--rail", "VDDC", "--shift", "0.1", "--out", out)
    assert done.returncode == 0, done.stderr
    assert len(sources(out.read_text())) == 2


def test_wrong_pull_up_count_fails(tmp_path):
    arguments = ["--netlist", CASES / "cells.spice", "--top", CASES / "core.spice", "--instance", "xcol0",
                 "--cell", "small_column", "--rail", "VDDC", "--shift", "0.1", "--out"]
    assert run_script(*arguments, tmp_path / "right.spice", "--expect", "8").returncode == 0
    done = run_script(*arguments, tmp_path / "wrong.spice", "--expect", "32")
    assert done.returncode == 1
    assert "not 32" in done.stderr
    assert not (tmp_path / "wrong.spice").exists()


def test_product_column_shifts_32_pull_ups(tmp_path):
    """The column of cells/ on the schematic and extracted (make layout extract writes it)."""
    top = tmp_path / "top.sp"
    ports = "WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB PCHB WEN DIN CLAMP VDDC VDD VSS"
    top.write_text(f"XCOL0 {ports} farms_column\nXREP {ports} farms_column\n")
    cells = Path(__file__).resolve().parent.parent / "cells"
    netlists = [[cells / "farms_column.spice", cells / "farms_bitcell.spice"]]
    extracted = cells.parent / "build/extracted/farms_column.spice"
    assert extracted.exists(), "the extracted column is missing: make layout extract"
    netlists.append([extracted])
    for files in netlists:
        text, count, aged = insert_shift(files, top, "XCOL0", "farms_column", "VDDC", 0.1)
        assert count == 32, files


# GATE LEVEL IN NGSPICE

def test_shifted_gate_sits_above_the_old_gate(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(f"""gate sources of the shift script
.include {CASES / 'gate_check.spice'}
XCELL WL BL BLB VDDC VDD 0 small_bitcell
VVDD VDD 0 1.8
VVDDC VDDC 0 1.8
VWL WL 0 0
VBL BL 0 1.8
VBLB BLB 0 1.8
.control
op
let up_q = v(xcell.xpuq_gate_aged) - v(xcell.qb)
let up_b = v(xcell.xpub_gate_aged) - v(xcell.q)
echo "up_q = $&up_q"
echo "up_b = $&up_b"
.endc
.end
""")
    text, count, _ = insert_shift([CASES / "gate_check.spice"], top, "XCELL", "small_bitcell", "VDDC", 0.1)
    assert count == 2
    deck = tmp_path / "aged.sp"
    deck.write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    levels = dict(re.findall(r"(?m)^(up_[qb]) = (\S+)", done.stdout))
    assert set(levels) == {"up_q", "up_b"}, done.stdout + done.stderr
    assert float(levels["up_q"]) == pytest.approx(0.1, abs=1e-6)
    assert float(levels["up_b"]) == pytest.approx(0.1, abs=1e-6)


# FAILURES

@pytest.mark.parametrize("change, message", [
    ({"netlist": "missing.spice"}, "does not exist"),
    ({"top": "missing.spice"}, "does not exist"),
    ({"netlist": "garbled.spice"}, "names no nodes"),
    ({"instance": "xcol7"}, "0 instances"),
    ({"cell": "small_row"}, "not defined"),
    ({"rail": "VDDQ"}, "no port"),
    ({"rail": "VSS"}, "no pfet_01v8"),
])
def test_bad_input_fails(change, message, tmp_path):
    options = {"netlist": "cells.spice", "top": "core.spice", "instance": "xcol0", "cell": "small_column", "rail": "VDDC"}
    options.update(change)
    out = tmp_path / "aged.spice"
    done = run_script("--netlist", CASES / options["netlist"], "--top", CASES / options["top"],
                      "--instance", options["instance"], "--cell", options["cell"], "--rail", options["rail"],
                      "--shift", "0.1", "--out", out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_two_instances_of_one_name_fail(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text((CASES / "core.spice").read_text().replace("xcol1", "xcol0"))
    with pytest.raises(NetlistError, match="2 instances"):
        insert_shift([CASES / "cells.spice"], top, "xcol0", "small_column", "VDDC", 0.1)


def test_instance_of_another_cell_fails():
    with pytest.raises(NetlistError, match="instances small_column, not small_bitcell"):
        insert_shift([CASES / "cells.spice"], CASES / "core.spice", "xcol0", "small_bitcell", "VDDC", 0.1)


@pytest.mark.parametrize("garbage", [
    "@@ QB Q VDDC VDD pfet\n",
    "+ w=0.42\n",
    "XPUB QB Q VDDC VDD sky130_fd_pr__pfet_01v8 w={0.42\n",
    "M1 QB Q VDDC\n",
    ".subckt\n",
])
def test_garbled_lines_fail(garbage, tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (CASES / "cells.spice").read_text()
    netlist.write_text(garbage + text if garbage.startswith("+") else text.replace(".ends small_bitcell", garbage + ".ends small_bitcell"))
    with pytest.raises(NetlistError):
        insert_shift([netlist], CASES / "core.spice", "xcol0", "small_column", "VDDC", 0.1)


def test_binary_file_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(bytes(range(256)))
    with pytest.raises(NetlistError):
        insert_shift([netlist], CASES / "core.spice", "xcol0", "small_column", "VDDC", 0.1)


# REPEATED DEFINITIONS

def test_identical_repeated_definition_is_accepted():
    plain = insert_shift([CASES / "cells.spice"], CASES / "core.spice", "xcol0", "small_column", "VDDC", 0.1)
    repeated = insert_shift([CASES / "cells_repeated.spice"], CASES / "core.spice", "xcol0", "small_column", "VDDC", 0.1)
    assert repeated[1] == plain[1]
    assert sources(repeated[0]) == sources(plain[0])


def test_differing_repeated_definition_fails():
    with pytest.raises(NetlistError):
        insert_shift([CASES / "cells_conflict.spice"], CASES / "core.spice", "xcol0", "small_column", "VDDC", 0.1)
