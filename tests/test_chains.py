import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest
from scipy.optimize import brentq

from clindb import caps, chains
from clindb.caps import KitError
from clindb.sizing import release_array
from clindb.layout.array import PITCH_Y, PLATE, UNIT, ArrayLayout

CASES = Path(__file__).parent / "cases" / "chains"
UNIT_F = 53e-15
NODE_F = 1.3e-15


def kit_dir():
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


@pytest.fixture(scope="module")
def node_f():
    return chains.node_capacitance(chains.read_coefficients(chains.tech_file(kit_dir())))


# TECH FILE

def test_kit_coefficients():
    found = chains.read_coefficients(chains.tech_file(kit_dir()))
    assert (found.met3_area, found.met3_perimeter, found.met4_area, found.met4_perimeter) == (12.37, 40.99, 8.42, 36.68)


def test_default_variant_is_read():
    found = chains.read_coefficients(CASES / "good.tech")
    assert (found.met3_area, found.met3_perimeter, found.met4_area, found.met4_perimeter) == (12.37, 40.99, 8.42, 36.68)


@pytest.mark.parametrize("name, message", [
    ("no_metal3_area.tech", r"defaultareacap allm3 metal3 not found"),
    ("garbled_perimeter.tech", r"unparsed defaultperimeter allm3 line"),
    ("duplicate_metal4_area.tech", r"defaultareacap allm4 metal4 is defined 2 times"),
    ("metal3_other_variant.tech", r"defaultareacap allm3 metal3 not found"),
    ("missing.tech", r"not found"),
])
def test_bad_tech_files(name, message):
    with pytest.raises(KitError, match=message) as error:
        chains.read_coefficients(CASES / name)
    assert name in str(error.value) and "\n" not in str(error.value)


# NODE GEOMETRY

@pytest.mark.slow
def test_node_geometry_matches_drawing():
    layout = ArrayLayout(release_array()).build()
    dbu = layout.layout.dbu
    met3 = db.Region(layout.top.shapes(layout.layers["met3"]))
    met4 = db.Region(layout.top.shapes(layout.layers["met4"]))
    model = chains.node_geometry()

    inner = [site for site, unit in layout.placement.sites.items() if unit.position < unit.chain - 1]
    assert inner
    for site in inner:
        x0, y0 = layout.origin(site.column, site.row)
        probe = db.Region(db.DBox(x0 + 2.0, y0 + 2.0, x0 + 3.0, y0 + 3.0).to_itype(dbu))
        plate = met3.interacting(probe)
        assert plate.count() == 1, site
        assert plate.area() * dbu ** 2 == pytest.approx(model.met3_area, rel=0.01), site
        assert plate.perimeter() * dbu == pytest.approx(model.met3_perimeter, rel=0.01), site

        gap = db.Region(db.DBox(x0 - PLATE, y0 + UNIT, x0 + UNIT + PLATE, y0 + PITCH_Y).to_itype(dbu))
        strap = (met4 & gap) - met3
        assert strap.area() * dbu ** 2 == pytest.approx(model.met4_area, rel=0.01), site


def test_node_capacitance(node_f):
    # 28.18 um^2 and 22.12 um of met3, 0.852 um^2 and 2.84 um of met4
    assert node_f == pytest.approx(1.3666e-15, rel=1e-4)


# CHAIN WEIGHT

def chain_weight_cu(count, node):
    return chains.chain_weight(count, UNIT_F, node) / UNIT_F


@pytest.mark.parametrize("count", [2, 4, 7, 8])
def test_weight_first_order(count):
    node = 1e-4 * UNIT_F
    loss = 1 - chain_weight_cu(count, node) * count
    first = node / UNIT_F * (count ** 2 - 1) / 6
    assert loss == pytest.approx(first, rel=1e-3)


def test_weight_by_hand():
    # two units: Cu^2 / (2 Cu + Cp)
    assert chains.chain_weight(2, 1.0, 0.5) == pytest.approx(0.4, rel=1e-12)
    assert chains.chain_weight(1, UNIT_F, NODE_F) == UNIT_F
    assert chains.chain_weight(8, UNIT_F, 0.0) == pytest.approx(UNIT_F / 8, rel=1e-12)


# COUNT CHOICE

def test_count_choice_both_ways():
    assert chains.choose_count(Fraction(1, 8), UNIT_F, 0.0) == 8
    assert chains.choose_count(Fraction(1, 8), UNIT_F, NODE_F) == 7
    assert chains.choose_count(Fraction(1, 2), UNIT_F, NODE_F) == 2


def test_count_tie_keeps_smaller():
    target = UNIT_F / 4

    def balance(node):
        return (chains.chain_weight(3, UNIT_F, node) - target) - (target - chains.chain_weight(4, UNIT_F, node))

    node = brentq(balance, 0.0, UNIT_F, xtol=1e-30)
    assert chains.choose_count(Fraction(1, 4), UNIT_F, node) == 3
    assert chains.choose_count(Fraction(1, 4), UNIT_F, node * 0.99) == 4


@pytest.mark.parametrize("call", [
    lambda: chains.choose_count(Fraction(1, 3), UNIT_F, NODE_F),
    lambda: chains.choose_count(Fraction(3, 8), UNIT_F, NODE_F),
    lambda: chains.choose_count(Fraction(1, 16), UNIT_F, NODE_F),
    lambda: chains.chain_weight(0, UNIT_F, NODE_F),
    lambda: chains.chain_weight(2.5, UNIT_F, NODE_F),
    lambda: chains.predicted_weight(Fraction(1, 16), {2: 2, 4: 4, 8: 7}, UNIT_F, NODE_F),
])
def test_out_of_range(call):
    with pytest.raises(ValueError):
        call()


# CORNER MODELS

def test_models_hold_nominal_counts():
    models = chains.chain_models(kit_dir())
    assert set(models) == {"nom", "low", "high"}
    for model in models.values():
        assert model.counts == {2: 2, 4: 4, 8: 7}
    nominal = models["nom"]
    assert nominal.predicted(Fraction(21, 8)) == pytest.approx(2 + nominal.weight(2) + nominal.weight(8))
    assert nominal.predicted(3) == 3.0
    assert models["low"].weight(8) < nominal.weight(8) < models["high"].weight(8)


# NGSPICE LADDERS

LADDER_COUNTS = (1, 2, 4, 7)
FREQUENCY = 1e6


def ladder_deck(node_f):
    # The inner nodes have no DC path, so rshunt gives every node 1 Tohm to
    # ground to keep the operating point regular. It moves Im(I) by about 1e-8.
    lines = ["* series MIM ladders", f".lib {kit_dir()}/libs.tech/combined/sky130.lib.spice tt",
             ".option rshunt=1e12"]
    for count in LADDER_COUNTS:
        lines.append(f"va{count} a{count}_0 0 dc 0 ac 1")
        lines.append(f"vz{count} a{count}_{count} 0 dc 0")
        for index in range(1, count + 1):
            lines.append(f"xc{count}_{index} a{count}_{index - 1} a{count}_{index} sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
        for index in range(1, count):
            lines.append(f"cp{count}_{index} a{count}_{index} 0 {node_f:.6e}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let w{count} = abs(imag(i(vz{count})))/(2*pi*{FREQUENCY:g})" for count in LADDER_COUNTS]
    lines += [f"print w{count}" for count in LADDER_COUNTS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.slow
def test_ladders_match_model(tmp_path, node_f):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "ladder.spice").write_text(ladder_deck(node_f))
    result = subprocess.run(["ngspice", "-b", "ladder.spice"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "singular" not in result.stdout + result.stderr

    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"w(\d+) = ([-+0-9.eE]+)", line.strip())
        if match:
            printed[int(match.group(1))] = float(match.group(2))
    assert sorted(printed) == list(LADDER_COUNTS), result.stdout[-2000:]

    unit_f = caps.read_mim_model(kit_dir()).corners["nom"].capacitance(5.0, 5.0)
    assert printed[1] == pytest.approx(unit_f, rel=0.01)
    for count in LADDER_COUNTS:
        assert printed[count] == pytest.approx(chains.chain_weight(count, unit_f, node_f), rel=0.01), count
