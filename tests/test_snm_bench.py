import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from farms.shift import parse
from farms.snm_bench import BenchError, storage_nodes

ROOT = Path(__file__).resolve().parent.parent
BITCELL = ROOT / "cells/farms_bitcell.spice"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def bench(mode, folder, header=True, netlist=BITCELL):
    if header:
        (folder / "header.spice").write_text(f".lib {KIT_LIBRARY} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt", SIGNOFF_SEED="")
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, "-m", "farms.snm_bench", "--mode", mode], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    return done, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_storage_nodes_of_the_bit_cell():
    cell = parse(BITCELL).subcircuits["farms_bitcell"]
    assert storage_nodes(cell) == ("q", "qb")


def test_cell_without_a_latch_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BITCELL.read_text().replace("XPDB QB Q VSS", "XPDB QB WL VSS"))
    with pytest.raises(BenchError):
        storage_nodes(parse(netlist).subcircuits["farms_bitcell"])


def test_hold_and_aged_read_on_the_kit_models(tmp_path):
    hold_folder, read_folder, aged_folder = (tmp_path / name for name in ("hold", "read", "aged"))
    for folder in (hold_folder, read_folder, aged_folder):
        folder.mkdir()
    done, hold = bench("hold", hold_folder)
    assert done.returncode == 0, done.stderr
    _, read = bench("read", read_folder)
    _, aged = bench("read_aged", aged_folder)

    # nominal models draw no mismatch, so both lobes of the symmetric cell agree
    assert hold["lobe_q0_mv"] == pytest.approx(hold["lobe_q1_mv"], abs=1.0)
    assert 300 < hold["snm_mv"] < 900
    assert 0 < read["snm_mv"] < hold["snm_mv"]
    assert 0 < aged["snm_mv"] < read["snm_mv"]
    assert len(re.findall(r"(?m)^V\S+ \S+ \S+ DC 0.1$", (aged_folder / "aged.spice").read_text())) == 2


def test_missing_header_fails(tmp_path):
    done, figures = bench("hold", tmp_path, header=False)
    assert done.returncode != 0
    assert "snm_mv" not in figures


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BITCELL.read_text().replace("farms_bitcell", "other_cell"))
    done, figures = bench("hold", tmp_path, netlist=netlist)
    assert done.returncode != 0
    assert "snm_mv" not in figures


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BITCELL.read_text().replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_nokit"))
    done, figures = bench("hold", tmp_path, netlist=netlist)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "snm_mv" not in figures
