import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from clindb import ringcheck
from clindb.layout import mosfets
from clindb.layout import ota as ota_layout
from clindb.layout import rows
from clindb.layout.layers import DRAWN, PIN

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "vga_ota.spice"
LU3_UM = 15.0                      # p-diffusion to n-tap, Magic's rule LU.3


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_layout")
    layout = ota_layout.OtaLayout(NETLIST.read_text(), folder / "devices").build()
    path = layout.write(folder / "vga_ota.gds")
    return layout, path


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*DRAWN[name]))).merged()


def far_pdiff(path, reach_um):
    """p-diffusion that lies further than reach_um from every n-tap."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(ota_layout.CELL)
    nwell = region(layout, cell, "nwell")
    pdiff = region(layout, cell, "diff") & region(layout, cell, "psdm") & nwell
    ntap = region(layout, cell, "tap") & region(layout, cell, "nsdm") & nwell
    if pdiff.is_empty() or ntap.is_empty():
        raise AssertionError("no p-diffusion or no n-tap in the layout")
    return pdiff - ntap.sized(round(reach_um / layout.dbu))


# ROW PLAN
def instance(name, role, w=10.0, kind="nfet"):
    return ota_layout.Instance(name, role, kind, "d", "g", "s", w, 1.0)


def test_every_instance_is_placed_once():
    instances, caps = ota_layout.read_netlist(NETLIST.read_text())
    rows = ota_layout.plan_rows(instances)
    placed = [device.name for row in rows for device in row.devices if device.role != "dummy"]
    assert sorted(placed) == sorted(device.name for device in instances)
    assert len(caps) == 1 and caps[0].top == "vbcm" and caps[0].bottom == "vdd"


def test_pair_row_has_a_dummy_at_each_end_on_vss():
    rows = ota_layout.plan_rows(ota_layout.read_netlist(NETLIST.read_text())[0])
    pair = next(row for row in rows if row.name == "pair")
    assert [device.role for device in pair.devices[::len(pair.devices) - 1]] == ["dummy", "dummy"]
    for dummy in (pair.devices[0], pair.devices[-1]):
        assert (dummy.drain, dummy.gate, dummy.source) == ("vss", "vss", "vss")
        assert (dummy.w, dummy.l) == (pair.devices[1].w, pair.devices[1].l)
    assert sum(device.role == "dummy" for row in rows for device in row.devices) == 2


def test_input_pair_shares_its_centroid():
    rows = ota_layout.plan_rows(ota_layout.read_netlist(NETLIST.read_text())[0])
    pair = next(row for row in rows if row.name == "pair")
    places = {}
    for position, device in enumerate(pair.devices):
        places.setdefault(device.role, []).append(position)
    assert len(places["inp"]) == len(places["inn"]) == 4
    assert sum(places["inp"]) == sum(places["inn"])


@pytest.mark.parametrize("first, second", [(3, 2), (2, 3)])
def test_interleave_keeps_every_device_of_unequal_groups(first, second):
    a = [instance(f"a{i}", "a") for i in range(first)]
    b = [instance(f"b{i}", "b") for i in range(second)]
    order = ota_layout.interleave(a, b)
    assert sorted(device.name for device in order) == sorted(device.name for device in a + b)
    assert [device.role for device in order[:4]] == ["a", "b", "b", "a"]


@pytest.mark.parametrize("count, sizes", [(22, [22]), (23, [12, 11]), (42, [21, 21]), (45, [15, 15, 15])])
def test_long_rows_fold_into_equal_parts(count, sizes):
    parts = ota_layout.fold(list(range(count)), ota_layout.MAX_ROW)
    assert [len(part) for part in parts] == sizes
    assert [item for part in parts for item in part] == list(range(count))


def test_a_role_without_a_row_fails():
    text = NETLIST.read_text().replace("xsinkc ", "xmystery ")
    with pytest.raises(ota_layout.LayoutError, match="no row for mystery"):
        ota_layout.plan_rows(ota_layout.read_netlist(text)[0])


def test_pmos_in_an_nmos_row_fails():
    instances = [instance("xinp_1", "inp"), instance("xinn_1", "inn", kind="pfet")]
    with pytest.raises(ota_layout.LayoutError, match="pfet in the nfet row"):
        ota_layout.plan_rows(instances)


# NETLIST INPUT
@pytest.mark.parametrize("old, new, message", [
    (".subckt vga_ota inp inn", ".subckt vga_ota inn inp", "has ports"),
    (".subckt vga_ota", ".subckt other_ota", "not vga_ota"),
    ("xref ibias ibias vss vss", "xref ibias ibias vss vdd", "bulk on vdd"),
    ("w=2.5 l=1\n", "l=1\n", "no w and l"),
    ("sky130_fd_pr__nfet_g5v0d10v5 w=2.5", "sky130_fd_pr__nfet_01v8 w=2.5", "does not draw"),
    ("xref ", "rref ", "unexpected line"),
    ("xref ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1", "xref w=2.5 l=1", "no nets and model"),
])
def test_garbled_netlist_fails(old, new, message):
    text = NETLIST.read_text()
    assert old in text
    with pytest.raises(ota_layout.LayoutError, match=message):
        ota_layout.read_netlist(text.replace(old, new, 1))


def test_netlist_without_transistors_fails():
    with pytest.raises(ota_layout.LayoutError, match="no transistors"):
        ota_layout.read_netlist(".subckt vga_ota inp inn outp outn vcmfb vbcm ibias vdd vss\n.ends vga_ota\n")


def test_netlist_without_the_mim_fails(tmp_path):
    text = "".join(line + "\n" for line in NETLIST.read_text().splitlines() if not line.startswith("xcbcm"))
    with pytest.raises(ota_layout.LayoutError, match="one MIM"):
        ota_layout.OtaLayout(text, tmp_path)


# MAGIC
def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mosfets.MosfetError, match="magic is not on PATH"):
        mosfets.generate([mosfets.Mosfet("nfet", 2.0, 1.0)], tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mosfets.MosfetError, match="PDK_ROOT"):
        mosfets.generate([mosfets.Mosfet("nfet", 2.0, 1.0)], tmp_path)


def test_kit_without_magic_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(mosfets.MosfetError, match="no Magic start-up file"):
        mosfets.generate([mosfets.Mosfet("nfet", 2.0, 1.0)], tmp_path)


def test_generated_device_has_its_terminals_in_place(tmp_path):
    device = mosfets.Mosfet("pfet", 5.0, 0.5)
    path = mosfets.generate([device], tmp_path)[device]
    layout = db.Layout()
    layout.read(str(path))
    pins = mosfets.terminals(layout, layout.cell(device.cell))
    assert pins.diff.height() == pytest.approx(5.0)
    assert pins.gate.bottom > pins.diff.top
    assert pins.left.right < pins.gate.center().x < pins.right.left
    assert pins.left.bottom == pytest.approx(pins.diff.bottom, abs=0.05)


def test_device_with_two_diffusions_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("broken")
    for x in (0.0, 5.0):
        cell.shapes(layout.layer(*DRAWN["diff"])).insert(db.DBox(x, 0, x + 1, 4))
    with pytest.raises(mosfets.MosfetError, match="2 diffusions"):
        mosfets.terminals(layout, cell)


# BUILT LAYOUT
def test_every_port_is_labelled_on_met3(built):
    layout_db = db.Layout()
    layout_db.read(str(built[1]))
    cell = layout_db.cell(ota_layout.CELL)
    texts = {shape.text.string for shape in cell.shapes(layout_db.layer(DRAWN["met3"][0], PIN)).each()
             if shape.is_text()}
    assert texts == set(ota_layout.PORTS)


def test_every_transistor_is_drawn(built):
    layout, path = built
    instances, _ = ota_layout.read_netlist(NETLIST.read_text())
    assert layout.device_count() == len(instances) + 2
    layout_db = db.Layout()
    layout_db.read(str(path))
    cell = layout_db.cell(ota_layout.CELL)
    gates = region(layout_db, cell, "poly") & region(layout_db, cell, "diff")
    assert gates.count() == len(instances) + 2


def test_every_pmos_diffusion_is_near_an_ntap(built):
    assert far_pdiff(built[1], rows.TAP_REACH).is_empty()
    assert far_pdiff(built[1], LU3_UM).is_empty()


def test_tap_test_sees_a_row_without_tap_columns(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "TAP_REACH", 1000.0)
    layout = ota_layout.OtaLayout(NETLIST.read_text(), tmp_path / "devices").build()
    path = layout.write(tmp_path / "vga_ota.gds")
    assert not far_pdiff(path, LU3_UM).is_empty()


def test_tap_test_measures_the_reach(built):
    assert rows.TAP_REACH < LU3_UM
    assert not far_pdiff(built[1], 3.0).is_empty()


# COMMAND LINE
def run_cli(*arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "clindb", "ota-layout", *arguments], cwd=cwd,
                          capture_output=True, text=True, env=environment, timeout=300)


def test_cli_writes_the_layout(tmp_path):
    result = run_cli("--netlist", str(NETLIST), "--devices", str(tmp_path / "devices"),
                     "--out", str(tmp_path / "vga_ota.gds"))
    assert result.returncode == 0, result.stderr
    assert "72 transistors in 6 rows" in result.stdout
    assert (tmp_path / "vga_ota.gds").is_file()


def test_cli_missing_netlist_fails(tmp_path):
    result = run_cli("--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "vga_ota.gds"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not (tmp_path / "vga_ota.gds").exists()


def test_cli_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("+ w=1\n" + NETLIST.read_text())
    result = run_cli("--netlist", str(netlist), "--out", str(tmp_path / "vga_ota.gds"))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "vga_ota.gds").exists()


# RINGS
def test_ring_check_passes_on_the_built_ota(built):
    report = ringcheck.inspect(built[1], ota_layout.CELL)
    assert report.findings == []
    assert report.guard_rings > len(built[0].rows)


def test_outer_ring_fault_fails_the_ring_check(tmp_path):
    shutil.copytree(ROOT / "src", tmp_path / "src")
    patch = ROOT / "tests" / "faults" / "ota_guard_ring_missing.patch"
    applied = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "src"))
    built = subprocess.run([sys.executable, "-m", "clindb", "ota-layout", "--netlist", str(NETLIST),
                            "--devices", str(tmp_path / "devices"), "--out", str(tmp_path / "vga_ota.gds")],
                           cwd=tmp_path, capture_output=True, text=True, env=environment, timeout=300)
    assert built.returncode == 0, built.stderr
    found = ringcheck.check(tmp_path / "vga_ota.gds", ota_layout.CELL)
    assert found == [finding for finding in found if "no closed guard ring around the whole of vga_ota" in finding]
    assert len(found) == 1
