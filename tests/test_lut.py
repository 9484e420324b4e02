import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clindb import lut
from clindb.lut import LutError

CASES = Path(__file__).parent / "cases" / "lut"
ROOT = Path(__file__).resolve().parents[1]
SMALL = lut.Grid(lengths=(1.0, 2.0), vgs_step=0.3, vgs_stop=3.6, vds_step=0.5, vds_stop=3.0,
                 vsb_step=0.4, vsb_stop=0.8)
BIAS = {"l": 1.0, "vgs": 1.2, "vds": 1.5, "vsb": 0.4}
EDGES = {"l": (1.0, 2.0), "vgs": (0.0, 3.6), "vds": (0.0, 3.0), "vsb": (0.0, 0.8)}
_PRINTED = re.compile(r"^@m\.xm1\.msky130_fd_pr__nfet_g5v0d10v5\[(\w+)\]\s*=\s*(\S+)$")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    lut.build(folder, jobs=1, grid=SMALL, devices=("nfet",), corners=(("tt", 27),), progress=None)
    return folder


def copy_of(small, tmp_path):
    folder = tmp_path / "lut"
    shutil.copytree(small, folder)
    return folder


def op_point(tmp_path):
    library = lut.kit_folder() / lut.LIBRARY
    deck = (CASES / "op_nfet.cir").read_text().replace("{library}", str(library))
    (tmp_path / "op.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    assert set(values) == {"id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"}, result.stdout
    return values


# TABLE AGAINST OP

@pytest.mark.slow
def test_grid_point_matches_op(small, tmp_path):
    table = lut.load(small, "nfet", ("tt", 27))
    point = table.at(**BIAS)
    op = op_point(tmp_path)
    expected = {"id": op["id"], "gm": op["gm"], "gds": op["gds"],
                "cgg": op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]}
    for name, value in expected.items():
        assert point[name] == pytest.approx(value, rel=0.005), name
    assert point["gm_id"] == pytest.approx(op["gm"] / op["id"], rel=0.005)
    assert point["id_per_w"] == pytest.approx(op["id"] / 10, rel=0.005)


# EDGES

@pytest.mark.slow
@pytest.mark.parametrize("axis", list(EDGES))
def test_edges_of_every_axis(small, axis):
    table = lut.load(small, "nfet", "tt_27")
    low, high = EDGES[axis]
    for inside in (low, low + 1e-6, high - 1e-6, high):
        assert np.isfinite(table.at(**{**BIAS, axis: inside})["gm"])
    for outside in (low - 1e-6, high + 1e-6):
        with pytest.raises(LutError, match=rf"^{axis} = \S+ .* is outside"):
            table.at(**{**BIAS, axis: outside})


# FILES

@pytest.mark.slow
def test_missing_table(small, tmp_path):
    folder = copy_of(small, tmp_path)
    (folder / "nfet_tt_27.npz").unlink()
    with pytest.raises(LutError, match="not found"):
        lut.load(folder, "nfet", "tt_27")
    with pytest.raises(LutError, match="no pfet tt_27 table"):
        lut.load(folder, "pfet", "tt_27")
    with pytest.raises(LutError, match="not found"):
        lut.load(tmp_path / "nowhere", "nfet", "tt_27")


@pytest.mark.slow
def test_garbled_table(small, tmp_path):
    folder = copy_of(small, tmp_path)
    shutil.copy(CASES / "garbled.npz", folder / "nfet_tt_27.npz")
    with pytest.raises(LutError, match="does not match its index"):
        lut.load(folder, "nfet", "tt_27")

    # Once the index agrees, the archive itself must be refused.
    index = json.loads((folder / "index.json").read_text())
    index["tables"]["nfet/tt_27"]["sha256"] = lut._digest(folder / "nfet_tt_27.npz")
    (folder / "index.json").write_text(json.dumps(index))
    with pytest.raises(LutError, match="cannot read table"):
        lut.load(folder, "nfet", "tt_27")


@pytest.mark.slow
def test_index_that_does_not_match(small, tmp_path):
    folder = copy_of(small, tmp_path)
    index = json.loads((folder / "index.json").read_text())
    index["grid"]["vgs_step"] = 0.2
    (folder / "index.json").write_text(json.dumps(index))
    with pytest.raises(LutError, match="vgs axis of table .* does not match"):
        lut.load(folder, "nfet", "tt_27")

    (folder / "index.json").write_text("{\"tables\": ")
    with pytest.raises(LutError, match="cannot read table index"):
        lut.load(folder, "nfet", "tt_27")


def test_ngspice_missing(tmp_path, monkeypatch):
    with pytest.raises(LutError, match="nokit-ngspice not found"):
        lut.build(tmp_path / "lut", grid=SMALL, devices=("nfet",), corners=("tt_27",), ngspice="nokit-ngspice")

    environment = dict(os.environ, PATH="", PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "clindb.lut", "build", "--out", str(tmp_path / "cli")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == ["lut: error: ngspice not found on PATH"]

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(LutError, match="PDK_ROOT is not set"):
        lut.build(tmp_path / "lut", grid=SMALL, devices=("nfet",), corners=("tt_27",))


def test_ngspice_error_or_short_raw(tmp_path):
    script = tmp_path / "bin" / "nokit-ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho 'Error: unknown subckt'\n")
    script.chmod(0o755)
    with pytest.raises(LutError, match="ngspice reports on line 1"):
        lut.run("nfet", "tt_27", SMALL, tmp_path / "run", tmp_path / "nfet.npz", lut.kit_folder(), str(script))

    header = ("Title: short\nDate: today\nCommand: ngspice-45, Build\nPlotname: DC transfer characteristic\n"
              "Flags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\n"
              "Binary:\n")
    (tmp_path / "short.raw").write_bytes(header.encode() + np.zeros(5).tobytes())
    with pytest.raises(LutError, match="expected 48 for 3 points"):
        lut.read_raw(tmp_path / "short.raw")


# VGS SEARCH

@pytest.mark.slow
def test_vgs_for_gives_back_the_target(small):
    table = lut.load(small, "nfet", "tt_27")
    where = {"l": 1.5, "vds": 1.8, "vsb": 0.2}
    for target in (6.0, 12.0):
        vgs = table.vgs_for(**where, gm_id=target)
        assert table.at(vgs=vgs, **where)["gm_id"] == pytest.approx(target, rel=1e-9)
    vgs = table.vgs_for(**where, id_per_w=1e-6)
    assert table.at(vgs=vgs, **where)["id_per_w"] == pytest.approx(1e-6, rel=1e-9)

    for target in (60.0, 0.01):
        with pytest.raises(LutError, match="out of reach"):
            table.vgs_for(**where, gm_id=target)
    with pytest.raises(LutError, match="out of reach"):
        table.vgs_for(**where, id_per_w=1.0)
    with pytest.raises(LutError, match="does not change with Vgs"):
        table.vgs_for(l=1.5, vds=0.0, vsb=0.2, id_per_w=1e-6)
