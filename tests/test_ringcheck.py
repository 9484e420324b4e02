import gzip
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import ring_layouts
from clindb import ringcheck

CELL = "vga_caps"


def layout(tmp_path, name="case", **changes):
    return ring_layouts.write(tmp_path / f"{name}.gds", **changes)


def findings(tmp_path, **changes):
    return ringcheck.check(layout(tmp_path, **changes), CELL)


def expect(found, text):
    assert found, "the check passed"
    assert any(text in finding for finding in found), found


# COMPLETE LAYOUT

def test_complete_layout_passes(tmp_path):
    report = ringcheck.inspect(layout(tmp_path), CELL)
    assert report.findings == []
    assert report.summary() == "ring check PASS: vga_caps, 16 units, 12 dummies, 1 guard rings"


def test_active_units_are_on_their_own_nets(tmp_path):
    layout_db, cell = ringcheck.load(layout(tmp_path), CELL)
    nets = ringcheck.Nets(layout_db, cell)
    vss = nets.at("met3", db.DPoint(-0.5, 11).to_itype(layout_db.dbu))
    plates = []
    for column, row in sorted(ring_layouts.ACTIVE):
        x, y = ring_layouts.unit_origin(column, row)
        centre = db.DPoint(x + ring_layouts.UNIT / 2, y + ring_layouts.UNIT / 2).to_itype(layout_db.dbu)
        plates += [nets.at("capm", centre), nets.at("met3", centre)]
    assert vss is not None and None not in plates
    assert len(set(plates)) == len(plates) and vss not in plates


def test_gzipped_layout_passes(tmp_path):
    plain = layout(tmp_path)
    packed = tmp_path / "case.gds.gz"
    packed.write_bytes(gzip.compress(plain.read_bytes()))
    assert ringcheck.check(packed, CELL) == []


# DUMMY RING

@pytest.mark.parametrize("position", [(0, 0), (3, 3), (2, 0), (0, 1)], ids=["corner", "far-corner", "bottom-edge", "left-edge"])
def test_missing_dummy_fails(tmp_path, position):
    found = findings(tmp_path, missing=(position,))
    assert found == [f"dummy ring: no unit at position (column {position[0]}, row {position[1]})"]


def test_dummy_top_plate_off_vss_fails(tmp_path):
    assert findings(tmp_path, open_top=((3, 2),)) == ["dummy at (column 3, row 2): top plate is not on vss"]


def test_dummy_bottom_plate_off_vss_fails(tmp_path):
    assert findings(tmp_path, island_bottom=((3, 1),)) == ["dummy at (column 3, row 1): bottom plate is not on vss"]


def test_open_interior_unit_is_not_a_dummy(tmp_path):
    assert findings(tmp_path, open_top=((1, 2),)) == []


@pytest.mark.parametrize("shift", [(0.001, 0.0), (-0.001, 0.0), (0.0, 0.001), (0.0, -0.001)],
                         ids=["right", "left", "up", "down"])
def test_unit_one_grid_step_off_fails(tmp_path, shift):
    expect(findings(tmp_path, shift=((1, 1), *shift)), "do not form a regular grid")


def test_no_capm_fails(tmp_path):
    assert findings(tmp_path, capm=False) == ["no capm shapes in vga_caps"]


# GUARD RING AROUND THE ARRAY

def test_gap_in_guard_ring_fails(tmp_path):
    assert findings(tmp_path, ring_gap=True) == ["no closed guard ring around the array"]


def test_nwell_across_guard_ring_fails(tmp_path):
    assert findings(tmp_path, ring_nwell=True) == ["no closed guard ring around the array"]


def test_missing_guard_ring_fails(tmp_path):
    assert findings(tmp_path, ring=False) == ["no closed guard ring around the array"]


def test_unwired_guard_ring_fails(tmp_path):
    assert findings(tmp_path, ring_wired=False) == ["guard ring around the array is not wired to vss through metal"]


def test_guard_ring_with_its_own_vss_label_fails(tmp_path):
    assert findings(tmp_path, ring_wired=False, ring_label=True) == ["vss labels sit on 2 separate nets"]


@pytest.mark.parametrize("inner, outer", [(True, "unwired"), (False, "wired")], ids=["inner-wired", "outer-wired"])
def test_one_wired_ring_of_two_passes(tmp_path, inner, outer):
    report = ringcheck.inspect(layout(tmp_path, ring_wired=inner, outer_ring=outer), CELL)
    assert report.findings == []
    assert report.guard_rings == 1


def test_two_unwired_rings_fail(tmp_path):
    found = findings(tmp_path, ring_wired=False, outer_ring="unwired")
    assert found == ["guard ring around the array is not wired to vss through metal"]


# MOS CLUSTERS

def test_bare_mos_cluster_fails(tmp_path):
    found = findings(tmp_path, mos="bare")
    assert found == ["no closed guard ring around the MOS cluster at x 40..44 um, y 10..12 um"]


def test_ringed_mos_cluster_passes(tmp_path):
    report = ringcheck.inspect(layout(tmp_path, mos="ringed"), CELL)
    assert report.findings == []
    assert report.guard_rings == 2


def test_mos_on_the_ring_hole_edge_passes(tmp_path):
    assert findings(tmp_path, mos="ringed", mos_right=46.0) == []


def test_mos_one_grid_step_into_its_ring_fails(tmp_path):
    expect(findings(tmp_path, mos="ringed", mos_right=46.001), "no closed guard ring around the MOS cluster")


def boxes(*corners):
    return [db.DBox(*corner).to_itype(0.001) for corner in corners]


@pytest.mark.parametrize("reverse", [False, True], ids=["near-first", "far-first"])
def test_devices_10um_apart_cluster(reverse):
    devices = boxes((0, 0, 1, 1), (11, 0, 12, 1))
    if reverse:
        devices.reverse()
    assert ringcheck.cluster_boxes(devices, 10_000) == boxes((0, 0, 12, 1))


@pytest.mark.parametrize("reverse", [False, True], ids=["near-first", "far-first"])
def test_devices_just_past_10um_stay_apart(reverse):
    devices = boxes((0, 0, 1, 1), (11.001, 0, 12.001, 1))
    if reverse:
        devices.reverse()
    assert ringcheck.cluster_boxes(devices, 10_000) == boxes((0, 0, 1, 1), (11.001, 0, 12.001, 1))


def test_cluster_reach_is_euclidean():
    near = boxes((0, 0, 1, 1), (7, 7, 8, 8))  # corner gap 8.49 um
    far = boxes((0, 0, 1, 1), (8.1, 8.1, 9, 9))  # corner gap 10.04 um
    assert len(ringcheck.cluster_boxes(near, 10_000)) == 1
    assert len(ringcheck.cluster_boxes(far, 10_000)) == 2


def test_chained_devices_form_one_cluster():
    devices = boxes((20, 0, 21, 1), (0, 0, 1, 1), (10, 0, 11, 1))
    assert ringcheck.cluster_boxes(devices, 10_000) == boxes((0, 0, 21, 1))


# VSS LABEL

def test_missing_vss_label_fails(tmp_path):
    found = findings(tmp_path, vss_label=False)
    assert found[0] == "no vss label in vga_caps"
    assert "guard ring around the array is not wired to vss through metal" in found


# INPUT ERRORS

def test_missing_file_fails(tmp_path):
    assert ringcheck.check(tmp_path / "absent.gds", CELL) == [f"no GDS file at {tmp_path / 'absent.gds'}"]


def test_random_bytes_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    expect(ringcheck.check(garbled, CELL), "is not a GDS stream")


def test_truncated_gds_fails(tmp_path):
    whole = layout(tmp_path).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    expect(ringcheck.check(cut, CELL), "could not be read")


def test_header_followed_by_random_bytes_fails(tmp_path):
    whole = layout(tmp_path).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[:6] + random.Random(7).randbytes(4096))
    expect(ringcheck.check(garbled, CELL), "could not be read")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    expect(ringcheck.check(empty, CELL), "is not a GDS stream")


def test_wrong_cell_fails(tmp_path):
    path = layout(tmp_path)
    assert ringcheck.check(path, "no_such_cell") == [f"no cell no_such_cell in {path}"]


def test_crash_is_a_failure(tmp_path, monkeypatch, capsys):
    def broken(*arguments):
        raise ValueError("probe lost")

    monkeypatch.setattr(ringcheck, "Nets", broken)
    path = layout(tmp_path)
    assert ringcheck.check(path, CELL) == ["ring check could not run: ValueError: probe lost"]
    assert ringcheck.main([str(path), "--cell", CELL]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ring check FAIL: vga_caps, 1 findings"


# COMMAND LINE

def test_main_pass_and_fail(tmp_path, capsys):
    assert ringcheck.main([str(layout(tmp_path, "good")), "--cell", CELL]) == 0
    assert capsys.readouterr().out.splitlines() == ["ring check PASS: vga_caps, 16 units, 12 dummies, 1 guard rings"]

    assert ringcheck.main([str(layout(tmp_path, "bad", missing=((0, 0),), ring_gap=True)), "--cell", CELL]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "dummy ring: no unit at position (column 0, row 0)",
        "no closed guard ring around the array",
        "ring check FAIL: vga_caps, 2 findings",
    ]


def run_module(*arguments):
    source = str(Path(ringcheck.__file__).resolve().parents[1])
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [source, os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "clindb.ringcheck", *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def test_module_exit_codes(tmp_path):
    good = run_module(str(layout(tmp_path, "good")), "--cell", CELL)
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout.splitlines()[-1].startswith("ring check PASS: vga_caps")

    absent = run_module(str(tmp_path / "absent.gds"), "--cell", CELL)
    assert absent.returncode == 1
    assert absent.stdout.splitlines()[-1] == "ring check FAIL: vga_caps, 1 findings"
