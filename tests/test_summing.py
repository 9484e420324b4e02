import json
import math
from pathlib import Path

import pytest

from clindb import caps, chains, sizing, summing
from clindb import spec as specs
from clindb.layout import array as drawn

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "summing"
VIEW = ROOT / "netlist" / "summing.json"

# The model counts full fringe terms, which Magic shields in part, so it may
# lie above the extraction, but not by half again.
MODEL_CEILING = 1.5


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


@pytest.fixture(scope="module")
def coefficients(design):
    return summing.read_coefficients(chains.tech_file(design.spec.kit_dir))


# COEFFICIENTS

def test_default_variant_is_read():
    found = summing.read_coefficients(CASES / "good.tech")
    assert (found.area, found.perimeter, found.overlap, found.side_overlap) == (8.42, 36.68, 84.03, 70.52)
    assert (found.sidewall, found.sidewall_um) == (94.0, 0.57)


@pytest.mark.parametrize("name", ["sidewall_without_spacing", "no_overlap", "duplicate_area",
                                  "garbled_side_overlap"])
def test_bad_tech_files(name):
    with pytest.raises(caps.KitError):
        summing.read_coefficients(CASES / f"{name}.tech")


def test_missing_tech_file():
    with pytest.raises(caps.KitError, match="not found"):
        summing.read_coefficients(CASES / "nokit.tech")


# MODEL

def test_model_parts_by_hand(design, coefficients):
    parts = summing.array_wiring(design.array, coefficients)
    # 90 units end on each summing node: 84 whole units and the first unit of 6 chains
    top = 90 * (4.6 * 4.6 * 84.03 + 4 * 4.6 * 70.52) * 1e-18
    assert parts["top_plates"] == pytest.approx(top, rel=1e-9)

    # 15 tracks of 0.6 um over the shield from 4.7 um below row 0 to the top of the vss plane
    length = 15 * 7.2 + 5 + 0.14 + 1.0 + 7.2 - 2.5
    assert parts["tracks"] == pytest.approx(15 * length * (0.6 * 84.03 + 2 * 70.52) * 1e-18, rel=1e-9)

    # 14 channels hold an xp and an xn track side by side over 16 pitches
    assert parts["other_node"] == pytest.approx(14 * 16 * 7.2 * 94.0 * 1e-18, rel=1e-9)

    node = summing.model(design.array, coefficients)
    ground = sum(value for name, value in parts.items() if name != "other_node")
    route = summing.ROUTE_UM * (0.6 * 84.03 + 2 * 70.52) * 1e-18
    assert node.ground == pytest.approx(ground + summing.OTA_INPUT_WIRING_F + route, rel=1e-12)
    assert node.differential == pytest.approx(node.ground + 2 * node.other_node, rel=1e-12)


def test_model_refuses_tracks_closer_than_the_sidewall_spacing(design, coefficients, monkeypatch):
    monkeypatch.setattr(drawn, "TRACK_XN", (drawn.TRACK_XP[1] + 0.5, drawn.TRACK_XP[1] + 1.1))
    with pytest.raises(summing.SummingError, match="closer"):
        summing.array_wiring(design.array, coefficients)


def test_extracted_nodes_stay_within_the_model(design, coefficients):
    """Both summing nodes of the extracted vga_caps and vga_ota, from the view that the build rewrites."""
    data = json.loads(VIEW.read_text())
    model = summing.model(design.array, coefficients)
    for name in summing.NODES:
        row = data["nodes"][name]
        total = (row["ground_ff"] + row["other_node_ff"]) * 1e-15
        differential = (row["ground_ff"] + 2 * row["other_node_ff"]) * 1e-15
        ota = row["ota_input_ff"] * 1e-15
        print(f"{name}: extracted {total * 1e15:.1f} fF ({differential * 1e15:.1f} fF differential), model "
              f"{model.total * 1e15:.1f} fF ({model.differential * 1e15:.1f} fF), OTA input {ota * 1e15:.1f} fF")
        assert total <= model.total
        assert differential <= model.differential
        assert ota <= summing.OTA_INPUT_WIRING_F
        assert model.total <= MODEL_CEILING * total


@pytest.mark.xfail(strict=True, reason="clindb:review:summing_model_coupling: the model takes the kit's met4 "
                                       "sidewall figure for the xp and xn tracks and leaves out the stubs that "
                                       "face each other in the row gaps, 151.6 fF against 175.2 fF extracted")
def test_coupling_of_the_two_nodes_within_the_model(design, coefficients):
    data = json.loads(VIEW.read_text())
    model = summing.model(design.array, coefficients)
    for name in summing.NODES:
        assert data["nodes"][name]["other_node_ff"] * 1e-15 <= model.other_node


def test_bound_either_side_of_the_model():
    model = summing.Node(800e-15, 150e-15, "model")
    inside = summing.Node(799e-15, 150e-15, "extracted")
    past = summing.Node(801e-15, 150e-15, "extracted")
    assert inside.total <= model.total and not past.total <= model.total
    assert summing.Node(700e-15, 201e-15, "x").differential > model.differential


# EXTRACTED NETLISTS

def test_wiring_of_a_small_netlist_by_hand():
    text = (CASES / "two_nodes.spice").read_text()
    nodes = summing.extracted(text, text)
    assert nodes["xp"]["ground_f"] == pytest.approx((100 + 3.5 + 7) * 1e-15, rel=1e-12)
    assert nodes["xp"]["other_node_f"] == pytest.approx((20 + 2) * 1e-15, rel=1e-12)
    assert nodes["xn"]["ground_f"] == pytest.approx((90 + 4 + 5 + 1) * 1e-15, rel=1e-12)
    assert nodes["xn"]["other_node_f"] == pytest.approx((20 + 2) * 1e-15, rel=1e-12)


def test_garbled_capacitance_fails():
    text = (CASES / "garbled_value.spice").read_text()
    with pytest.raises(summing.SummingError, match="3.5q"):
        summing.extracted(text, text)


def test_missing_or_twice_defined_cell_fails():
    text = (CASES / "two_nodes.spice").read_text()
    ota_only = text[text.index(".subckt vga_ota"):]
    with pytest.raises(summing.SummingError, match="no complete subcircuit vga_caps"):
        summing.extracted(ota_only, text)
    with pytest.raises(summing.SummingError, match="twice"):
        summing.extracted(text + text, text)


def test_view_round_trip_takes_the_worse_half_in_either_order(tmp_path):
    for first, second in (((500.0, 170.0), (510.0, 171.0)), ((510.0, 171.0), (500.0, 170.0))):
        nodes = {name: {"array": {"vss": ground * 1e-15}, "ota": {}, "other_node_f": other * 1e-15,
                        "ground_f": ground * 1e-15} for name, (ground, other) in zip(summing.NODES, (first, second))}
        path = summing.write_view(tmp_path / "summing.json", nodes, {"vga_caps": "vga_caps.spice"})
        node = summing.read_view(path)
        assert node.ground == pytest.approx(510e-15) and node.other_node == pytest.approx(171e-15)
        assert node.source == "extracted"


@pytest.mark.parametrize("text", ["{not json", '{"version": 1}', '{"version": 2, "nodes": {}}',
                                  '{"version": 1, "nodes": {"xp": {"ground_ff": 1, "other_node_ff": 0}}}',
                                  '{"version": 1, "nodes": {"xp": {"ground_ff": 0, "other_node_ff": 0}, '
                                  '"xn": {"ground_ff": 0, "other_node_ff": 0}}}'])
def test_garbled_view_fails(tmp_path, text):
    path = tmp_path / "summing.json"
    path.write_text(text)
    with pytest.raises(summing.SummingError):
        summing.read_view(path)


def test_missing_view_fails(tmp_path):
    with pytest.raises(summing.SummingError, match="cannot read"):
        summing.read_view(tmp_path / "summing.json")


def test_committed_view_is_the_one_the_decks_take(design):
    from clindb import stage

    node = stage.wiring(design, VIEW)
    assert node.source == "extracted"
    assert stage.wiring(design, VIEW.with_name("nokit.json")).source == "model"
    assert math.isfinite(node.differential) and node.differential > 0
