import shutil
from pathlib import Path

import klayout.db as db
import pytest

from clindb import netlist, ringcheck
from clindb.layout import switches as cells
from clindb.layout.layers import DRAWN, PIN
from clindb.layout.rows import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
COMMITTED = ROOT / "netlist"


# FINGERS

@pytest.mark.parametrize("width, expected", [
    (20.0, (1, 20.0)), (38.0, (2, 19.0)), (114.0, (6, 19.0)), (180.0, (9, 20.0)), (79.5, (4, 19.875)),
    (1.0, (1, 1.0)),
])
def test_fingers_stay_within_the_rule(width, expected):
    assert cells.fingers(width) == expected


def test_finger_off_the_grid_takes_one_more():
    # 50.5 um in three fingers is 16.8333 um, off the 5 nm grid
    assert cells.fingers(50.5) == (4, 12.625)


def test_width_that_never_splits_on_the_grid_fails():
    with pytest.raises(LayoutError, match="equal fingers"):
        cells.fingers(20.005)


def test_just_past_the_widest_finger_splits():
    assert cells.fingers(cells.FINGER_UM)[0] == 1
    count, finger = cells.fingers(cells.FINGER_UM + 0.01)
    assert count == 2 and finger == pytest.approx((cells.FINGER_UM + 0.01) / 2)


def test_every_width_of_the_sizing_splits_on_the_grid():
    for steps in range(1, 801):
        width = steps * netlist.WIDTH_STEP_UM
        count, finger = cells.fingers(width)
        assert finger <= cells.FINGER_UM + 1e-9
        assert count * finger == pytest.approx(width, abs=1e-9)
        assert abs(finger / cells.WIDTH_GRID_UM - round(finger / cells.WIDTH_GRID_UM)) < 1e-6


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan")])
def test_bad_width_fails(width):
    with pytest.raises(LayoutError, match="above 0"):
        cells.fingers(width)


# CELL NETLISTS

def test_committed_cells_are_the_ones_the_stage_instantiates():
    names = cells.stage_cells((COMMITTED / "vga_fine.spice").read_text())
    bundle = (COMMITTED / "vga_cells.spice").read_text()
    held = [line.split()[1] for line in bundle.splitlines() if line.startswith(".subckt")]
    assert sorted(held) == sorted(names + [netlist.CMFB_CELL])
    assert len(names) == len(set(names))


def test_every_committed_cell_is_listed_for_signoff():
    text = (ROOT / "signoff" / "vga_fine.toml").read_text()
    for name in cells.stage_cells((COMMITTED / "vga_fine.spice").read_text()) + [netlist.CMFB_CELL]:
        assert f'"{name}"' in text, name


def test_switch_cell_reads_back():
    name, ports, devices = cells.read_cell(netlist.switch_subckt(38.0, 114.0))
    assert name == "vga_sw_38_114" and ports == cells.SWITCH_PORTS
    assert [device[:4] for device in devices] == [("nfet", "a", "on", "b"), ("pfet", "a", "off", "b"),
                                                  ("pfet", "a", "off", "b")]
    assert sum(device[4] for device in devices if device[0] == "pfet") == 114.0


def test_inverter_cell_reads_back():
    name, ports, devices = cells.read_cell(netlist.inverter_subckt(1.0))
    assert name == "vga_inv_1_3" and ports == cells.INVERTER_PORTS
    assert [device[:4] for device in devices] == [("nfet", "out", "in", "vss"), ("pfet", "out", "in", "vdd")]


@pytest.mark.parametrize("case, message", [
    ("no_subckt.spice", "unexpected line"),
    ("empty.spice", "no cell subcircuit"),
    ("two_subckts.spice", "second subcircuit"),
    ("wrong_bulk.spice", "bulk on vdd"),
    ("resistor.spice", "unexpected line"),
    ("no_width.spice", "with w and l"),
])
def test_garbled_cell_netlist_fails(case, message):
    with pytest.raises(LayoutError, match=message):
        cells.read_cell((CASES / case).read_text())


def test_stage_without_cells_fails():
    with pytest.raises(LayoutError, match="no switch or inverter cell"):
        cells.stage_cells("* empty\n.subckt vga_fine a b\nxota a b vga_ota\n.ends vga_fine\n")


def test_rows_split_every_device_into_fingers():
    _, _, devices = cells.read_cell(netlist.switch_subckt(38.0, 114.0))
    nmos, pmos = cells.plan_rows(devices)
    assert [device.w for device in nmos.devices] == [19.0] * 2
    assert [device.w for device in pmos.devices] == [19.0] * 6
    assert {(device.drain, device.gate, device.source) for device in pmos.devices} == {("a", "off", "b")}


# DRAWN CELLS

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the cells cannot be drawn")
    folder = tmp_path_factory.mktemp("cells")
    paths = []
    for name, text in (("vga_sw_2_6", netlist.switch_subckt(2.0, 6.0)), ("vga_inv_1_3", netlist.inverter_subckt(1.0))):
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return {name: (path, cell) for name, path, cell in cells.draw(paths, folder / "devices", folder)}


def labels(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = set()
    for metal in ("met3",):
        for shape in cell.shapes(layout.layer(DRAWN[metal][0], PIN)).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


@pytest.mark.parametrize("name, ports", [("vga_sw_2_6", cells.SWITCH_PORTS), ("vga_inv_1_3", cells.INVERTER_PORTS)])
def test_every_port_is_labelled(drawn, name, ports):
    path, cell = drawn[name]
    assert labels(path, name) == set(ports)
    assert cell.device_count() == 2


@pytest.mark.parametrize("name", ["vga_sw_2_6", "vga_inv_1_3"])
def test_drawn_cell_passes_the_ring_check(drawn, name):
    report = ringcheck.inspect(drawn[name][0], name)
    assert report.passed, report.findings
    assert report.clusters == 2
