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
OTA = "vga_ota"
OTA_RING = "x 0..90 um, y 0..66 um"


def layout(tmp_path, name="case", **changes):
    return ring_layouts.write(tmp_path / f"{name}.gds", **changes)


def findings(tmp_path, **changes):
    return ringcheck.check(layout(tmp_path, **changes), CELL, array=True)


def ota(tmp_path, name="ota", **changes):
    return ring_layouts.write_ota(tmp_path / f"{name}.gds", **changes)


def ota_findings(tmp_path, **changes):
    return ringcheck.check(ota(tmp_path, **changes), OTA)


def expect(found, text):
    assert found, "the check passed"
    assert any(text in finding for finding in found), found


# COMPLETE LAYOUT

def test_complete_layout_passes(tmp_path):
    report = ringcheck.inspect(layout(tmp_path), CELL, array=True)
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
    assert ringcheck.check(packed, CELL, array=True) == []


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


@pytest.mark.parametrize("inner, outer, floating", [(True, "unwired", "x -7..29 um, y -7..29 um"),
                                                     (False, "wired", "x -4..26 um, y -4..26 um")],
                         ids=["inner-wired", "outer-wired"])
def test_unwired_second_ring_fails(tmp_path, inner, outer, floating):
    found = findings(tmp_path, ring_wired=inner, outer_ring=outer)
    assert found == [f"p-tap ring at {floating} is not wired to vss through metal"]


def test_two_wired_rings_pass(tmp_path):
    report = ringcheck.inspect(layout(tmp_path, outer_ring="wired"), CELL, array=True)
    assert report.findings == []
    assert report.guard_rings == 2


def test_two_unwired_rings_fail(tmp_path):
    found = findings(tmp_path, ring_wired=False, outer_ring="unwired")
    assert found == ["guard ring around the array is not wired to vss through metal"]


@pytest.mark.parametrize("margin", [0.0, 1.0], ids=["on-plate-edge", "clear"])
def test_ring_hole_outside_the_plates_passes(tmp_path, margin):
    assert findings(tmp_path, ring_margin=margin) == []


@pytest.mark.parametrize("margin", [-0.001, -0.9], ids=["one-step-in", "clear-of-capm"])
def test_ring_hole_across_the_dummy_plates_fails(tmp_path, margin):
    assert findings(tmp_path, ring_margin=margin) == ["no closed guard ring around the array"]
    whole = ringcheck.check(layout(tmp_path, "cell", ring_margin=margin), CELL)
    assert whole == ["no closed guard ring around the whole of vga_caps, whose rings, devices and capacitors "
                     "span x -1..23 um, y -1..23 um"]


# WITHOUT THE ARRAY CHECKS

def test_array_passes_without_array_checks(tmp_path):
    report = ringcheck.inspect(layout(tmp_path), CELL)
    assert report.findings == []
    assert report.summary() == "ring check PASS: vga_caps, 0 MOS clusters, 1 guard rings"


def test_dummies_are_not_asked_for_without_array_checks(tmp_path):
    path = layout(tmp_path, missing=((0, 0), (3, 1)), open_top=((3, 2),))
    assert ringcheck.check(path, CELL) == []
    assert len(ringcheck.check(path, CELL, array=True)) == 3


def test_missing_ring_without_array_checks_fails(tmp_path):
    found = ringcheck.check(layout(tmp_path, ring=False), CELL)
    assert found == ["no closed guard ring around the whole of vga_caps, whose rings, devices and capacitors "
                     "span x -1..23 um, y -1..23 um"]


def test_cell_with_nothing_to_check_fails(tmp_path):
    assert ringcheck.check(layout(tmp_path, capm=False), CELL) == ["no MOS devices and no capm shapes in vga_caps"]


# MOS CLUSTERS

def test_bare_mos_cluster_fails(tmp_path):
    found = findings(tmp_path, mos="bare")
    assert found == ["no closed guard ring around the MOS cluster at x 40..44 um, y 10..12 um"]


def test_ringed_mos_cluster_passes(tmp_path):
    report = ringcheck.inspect(layout(tmp_path, mos="ringed"), CELL, array=True)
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
    good = str(layout(tmp_path, "good"))
    assert ringcheck.main([good, "--cell", CELL, "--array"]) == 0
    assert capsys.readouterr().out.splitlines() == ["ring check PASS: vga_caps, 16 units, 12 dummies, 1 guard rings"]
    assert ringcheck.main([good, "--cell", CELL]) == 0
    assert capsys.readouterr().out.splitlines() == ["ring check PASS: vga_caps, 0 MOS clusters, 1 guard rings"]

    bad = str(layout(tmp_path, "bad", missing=((0, 0),), ring_gap=True))
    assert ringcheck.main([bad, "--cell", CELL, "--array"]) == 1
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
    good = run_module(str(layout(tmp_path, "good")), "--cell", CELL, "--array")
    assert good.returncode == 0, good.stdout + good.stderr
    assert good.stdout.splitlines()[-1].startswith("ring check PASS: vga_caps")

    amplifier = run_module(str(ota(tmp_path)), "--cell", OTA)
    assert amplifier.returncode == 0, amplifier.stdout + amplifier.stderr
    assert amplifier.stdout.splitlines()[-1] == "ring check PASS: vga_ota, 4 MOS clusters, 5 guard rings"

    faulty = run_module(str(ota(tmp_path, "faulty", outer=False)), "--cell", OTA)
    assert faulty.returncode == 1
    assert faulty.stdout.splitlines()[-1] == "ring check FAIL: vga_ota, 1 findings"

    absent = run_module(str(tmp_path / "absent.gds"), "--cell", CELL)
    assert absent.returncode == 1
    assert absent.stdout.splitlines()[-1] == "ring check FAIL: vga_caps, 1 findings"


# OTA

def test_complete_ota_passes(tmp_path):
    report = ringcheck.inspect(ota(tmp_path), OTA)
    assert report.findings == []
    assert report.summary() == "ring check PASS: vga_ota, 4 MOS clusters, 5 guard rings"


def test_ota_rows_split_by_an_n_tap_column_pass(tmp_path):
    report = ringcheck.inspect(ota(tmp_path, stripe=("p1",)), OTA)
    assert report.findings == []
    assert (report.clusters, report.guard_rings) == (5, 6)


def test_missing_outer_ring_fails(tmp_path):
    assert ota_findings(tmp_path, outer=False) == [
        "no closed guard ring around the whole of vga_ota, whose rings, devices and capacitors "
        "span x 4..86.5 um, y 4..58 um"]


@pytest.mark.parametrize("row, cluster", [("n2", "x 8..36 um, y 20..24 um"), ("p1", "x 8..36 um, y 35..39 um")],
                         ids=["nmos", "pmos"])
def test_missing_row_ring_fails(tmp_path, row, cluster):
    assert ota_findings(tmp_path, unringed=(row,)) == [
        f"no closed guard ring around the MOS cluster at {cluster} apart from the ring at {OTA_RING}, "
        "which holds other rings"]


def test_unwired_n_tap_ring_fails(tmp_path):
    assert ota_findings(tmp_path, unwired=("p1",)) == [
        "guard ring around the MOS cluster at x 8..36 um, y 35..39 um is not wired to vdd through metal"]


def test_n_tap_ring_outside_the_nwell_fails(tmp_path):
    assert ota_findings(tmp_path, out_of_well=("p2",)) == [
        "the tap ring at x 4..40 um, y 48..58 um around the MOS cluster at x 8..36 um, y 51..55 um "
        "is not a closed n-tap ring inside the nwell"]


def test_p_tap_ring_in_the_nwell_around_pmos_fails(tmp_path):
    assert ota_findings(tmp_path, ptap=("p2",)) == [
        "the tap ring at x 4..40 um, y 48..58 um around the MOS cluster at x 8..36 um, y 51..55 um "
        "is not a closed n-tap ring inside the nwell"]


def test_p_tap_ring_outside_the_nwell_around_pmos_fails(tmp_path):
    assert ota_findings(tmp_path, ptap=("p2",), out_of_well=("p2",)) == [
        "the MOS cluster at x 8..36 um, y 51..55 um is PMOS but sits in the p-tap ring at x 4..40 um, "
        "y 48..58 um, where an n-tap ring is needed"]


def test_missing_vdd_label_fails(tmp_path):
    found = ota_findings(tmp_path, vdd_label=False)
    assert found[0] == "no vdd label in vga_ota, which holds PMOS devices"
    unwired = "guard ring around the MOS cluster at x 8..36 um, y {} um is not wired to vdd through metal"
    assert unwired.format("35..39") in found and unwired.format("51..55") in found


@pytest.mark.parametrize("place, expected", [
    ("island", ["vdd labels sit on 2 separate nets"]),
    ("vss", ["vdd labels sit on 2 separate nets", "vss and vdd labels sit on one net"]),
])
def test_vdd_labels_on_two_nets_fail(tmp_path, place, expected):
    assert ota_findings(tmp_path, extra_vdd=place) == expected


def test_missing_vss_label_fails_in_the_ota(tmp_path):
    found = ota_findings(tmp_path, vss_label=False)
    assert found[0] == "no vss label in vga_ota"
    assert "guard ring around the whole of vga_ota is not wired to vss through metal" in found


def test_gate_across_the_nwell_edge_fails(tmp_path):
    expect(ota_findings(tmp_path, nwell_bottom=37.0),
           "the MOS gate at x 9.5..10.5 um, y 35..39 um lies partly inside the nwell")


# OTA LIMITS

@pytest.mark.parametrize("side", ["nmos_left", "pmos_left"])
def test_device_on_the_hole_edge_passes(tmp_path, side):
    assert ota_findings(tmp_path, **{side: 5.0}) == []


@pytest.mark.parametrize("side, row", [("nmos_left", "y 7..11 um"), ("pmos_left", "y 35..39 um")])
def test_device_one_grid_step_into_the_ring_fails(tmp_path, side, row):
    assert ota_findings(tmp_path, **{side: 4.999}) == [
        f"no closed guard ring around the MOS cluster at x 4.999..12 um, {row} apart from the ring at "
        f"{OTA_RING}, which holds other rings"]


def test_outer_ring_on_the_mim_plate_edge_passes(tmp_path):
    assert ota_findings(tmp_path, outer_right=87.5) == []


@pytest.mark.parametrize("right", [87.499, 87.2], ids=["one-step-in", "clear-of-capm"])
def test_outer_ring_across_the_mim_plate_fails(tmp_path, right):
    expect(ota_findings(tmp_path, outer_right=right), "no closed guard ring around the whole of vga_ota")


# OTA RINGS IN BOTH ORDERS

def test_unwired_ring_around_the_ota_fails(tmp_path):
    assert ota_findings(tmp_path, extra_ring="outside") == [
        "p-tap ring at x -3..93 um, y -3..69 um is not wired to vss through metal"]


def test_unwired_outer_ring_inside_a_wired_one_fails(tmp_path):
    assert ota_findings(tmp_path, extra_ring="outside", extra_wired=True, outer_wired=False) == [
        f"p-tap ring at {OTA_RING} is not wired to vss through metal"]


def test_two_wired_rings_around_the_ota_pass(tmp_path):
    report = ringcheck.inspect(ota(tmp_path, extra_ring="outside", extra_wired=True), OTA)
    assert report.findings == []
    assert report.guard_rings == 6


def test_unwired_ring_inside_a_row_ring_fails(tmp_path):
    assert ota_findings(tmp_path, extra_ring="inside") == [
        "guard ring around the MOS cluster at x 8..36 um, y 7..11 um is not wired to vss through metal"]


def test_unwired_ring_around_a_row_ring_fails(tmp_path):
    assert ota_findings(tmp_path, extra_ring="around") == [
        "p-tap ring at x 2.5..41.5 um, y 2.5..15.5 um is not wired to vss through metal"]


def test_array_checks_ask_the_ota_for_a_dummy_ring(tmp_path):
    expect(ringcheck.check(ota(tmp_path), OTA, array=True), "dummy at (column 0, row 0)")
