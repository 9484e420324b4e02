import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from clindb import ringcheck
from clindb.caps import HALVES
from clindb.sizing import release_array
from clindb.layout.array import ArrayLayout
from clindb.layout.placement import Placement, Site

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "vga_caps.gds"
    layout = ArrayLayout(release_array()).build()
    layout.write(path)
    return layout, path


# PLACEMENT
def test_every_unit_is_placed_once():
    array = release_array()
    placement = Placement(array)
    placed = list(placement.sites.values())
    assert len(placed) == array.unit_count() == 210
    assert len({(u.half, u.name) for u in placed}) == 210
    assert len(placement.spares()) == 15 * 15 - 210


def test_both_halves_of_every_element_are_centred():
    centroids = Placement(release_array()).centroids()
    for element in release_array().elements:
        dx, dy = centroids[(element.name, "both")]
        assert abs(dx) < 1e-9 and abs(dy) < 1e-9, element.name


def test_even_single_elements_are_centred_in_each_half():
    centroids = Placement(release_array()).centroids()
    for name in ("b4", "b5", "b6"):
        for half in HALVES:
            dx, dy = centroids[(name, half)]
            assert abs(dx) < 1e-9 and abs(dy) < 1e-9, (name, half)


def test_chain_units_are_stacked_in_order():
    placement = Placement(release_array())
    for site, unit in placement.sites.items():
        if unit.position > 0:
            below = placement.sites[Site(site.column, site.row - 1)]
            assert below.element == unit.element and below.position == unit.position - 1
            assert below.bottom == unit.top


def test_full_array_refuses_more_units():
    with pytest.raises(RuntimeError):
        Placement(release_array(), size=14)


# DRAWN ARRAY
def test_ring_check_passes_on_the_built_array(built):
    _, path = built
    assert ringcheck.check(path, "vga_caps", array=True) == []


def test_every_port_is_labelled_on_metal(built):
    layout, path = built
    names = {text for text, *_ in ringcheck.labels(*ringcheck.load(path, "vga_caps"))}
    assert names == set(release_array().ports())


def test_unit_count_and_area(built):
    layout, _ = built
    capm = db.Region(layout.top.shapes(layout.layers["capm"]))
    assert capm.count() == 17 * 17
    width, height = layout.bbox()
    assert 150 < width < 250 and 100 < height < 200


def nets_of(path):
    layout, cell = ringcheck.load(path, "vga_caps")
    nets = ringcheck.Nets(layout, cell)
    found = {}
    for text, point, _, conductor in ringcheck.labels(layout, cell):
        net = nets.l2n.probe_net(nets.layers[conductor], point)
        assert net is not None, text
        found[text] = net
    return nets, found


def net_region(nets, net, layer):
    return nets.l2n.shapes_of_net(net, nets.layers[layer], True)


def test_no_bottom_plate_wire_under_a_summing_node_without_met3(built):
    _, path = built
    nets, found = nets_of(path)
    layers = nets.layers
    summing = db.Region()
    for name in ("xp", "xn"):
        summing += net_region(nets, found[name], "met4")
    vss_wires = net_region(nets, found["vss"], "met1") + net_region(nets, found["vss"], "met2")
    vss_met3 = net_region(nets, found["vss"], "met3")
    bottom_wires = (layers["met1"] + layers["met2"]) - vss_wires
    plates = layers["capm"].sized(140)

    unshielded = (summing & bottom_wires) - layers["met3"]
    assert unshielded.is_empty(), unshielded.bbox()

    shielded_by_signal = ((summing & bottom_wires) - vss_met3) - plates
    assert shielded_by_signal.is_empty(), shielded_by_signal.bbox()

    over_bottom_met3 = (summing & (layers["met3"] - vss_met3)) - plates
    assert over_bottom_met3.is_empty(), over_bottom_met3.bbox()


def test_shield_test_sees_a_planted_crossing(built, tmp_path):
    layout, _ = built
    planted = ArrayLayout(release_array()).build()
    x = planted.bus_x("b3p", "left")
    x_low, y_low, x_high, y_high = planted.ring_box()
    planted.rect("met4", x - 1.0, y_low + 2.0, x + 1.0, y_low + 2.6)
    planted.rect("met4", x - 1.0, y_low + 2.0, x_low + 20.0, y_low + 2.6)
    planted.rect("met4", x_low + 19.4, y_low - 2.0, x_low + 20.0, y_low + 2.6)
    path = planted.write(tmp_path / "crossing.gds")
    with pytest.raises(AssertionError):
        test_no_bottom_plate_wire_under_a_summing_node_without_met3((None, path))


def floating_plates(path):
    nets, found = nets_of(path)
    ports = {net.cluster_id for net in found.values()}
    circuit = nets.l2n.netlist().top_circuit()
    plates = db.Region()
    for net in circuit.each_net():
        if net.cluster_id not in ports:
            plates += nets.l2n.shapes_of_net(net, nets.layers["met3"], True)
    return nets, plates


def test_no_track_under_a_floating_chain_plate(built):
    _, path = built
    nets, plates = floating_plates(path)
    assert plates.count() > 0
    wires = nets.layers["met1"] + nets.layers["met2"]
    loaded = wires & plates
    assert loaded.is_empty(), loaded.bbox()


def test_plate_test_sees_a_planted_track(tmp_path):
    planted = ArrayLayout(release_array()).build()
    placement = planted.placement
    site = next(s for s, u in placement.sites.items() if placement.is_inner(u))
    x0, y0 = planted.origin(site.column, site.row)
    planted.rect("met2", x0 - 3.0, y0 + 2.0, x0 + 1.0, y0 + 2.26)
    path = planted.write(tmp_path / "planted.gds")
    with pytest.raises(AssertionError):
        test_no_track_under_a_floating_chain_plate((None, path))


def test_every_driven_plate_has_an_exit():
    placement = Placement(release_array())
    for site, unit in placement.sites.items():
        if not placement.is_inner(unit):
            assert placement.exits(site), site
    assert all(site not in placement.sites for site in placement.trapped())


# FAULT PATCHES
@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.stem)
def test_fault_patch_applies_and_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.stem)
def test_fault_patch_still_builds_a_layout(patch, tmp_path):
    import shutil
    import sys

    shutil.copytree(ROOT / "src", tmp_path / "src")
    shutil.copytree(ROOT / "specs", tmp_path / "specs")
    applied = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run([sys.executable, "-m", "clindb", "layout", "--out", str(tmp_path / "fault.gds")],
                           cwd=tmp_path, capture_output=True, text=True,
                           env={**__import__("os").environ, "PYTHONPATH": str(tmp_path / "src")})
    assert built.returncode == 0, built.stderr
    assert (tmp_path / "fault.gds").is_file()
