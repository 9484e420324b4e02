import dataclasses
import math
from fractions import Fraction
from pathlib import Path

import pytest

from clindb import budgets, piecewise, sizing
from clindb import spec as specs
from clindb.cli import main

ROOT = Path(__file__).resolve().parents[1]
FINE = ROOT / "specs" / "vga_fine.toml"


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(FINE))


def with_node(design, node):
    models = {name: dataclasses.replace(model, node=node) for name, model in design.chains.items()}
    return dataclasses.replace(design, chains=models)


# RELEASE DESIGN

def test_release_design(design):
    assert design.split == piecewise.Split(64, Fraction(1, 4), Fraction(1, 2), (147, 154, 155))
    assert design.counts == {2: 2, 4: 4, 8: 7}
    assert design.array.element("b0").branches == (7,)
    assert design.array.element("ca1").branches == (4,)
    assert design.array.unit_count() == 210


def test_ranges(design):
    rows = sizing.ranges(design.plan, design.split)
    assert [(row["first"], row["last"], row["sel1"], row["sel2"], row["ca_cu"]) for row in rows] == [
        (0, 147, 0, 0, 64.0), (148, 154, 1, 0, 64.25), (155, 155, 0, 1, 64.5), (156, 171, 1, 1, 64.75)]


def test_carries_are_steps_where_more_than_one_bit_changes(design):
    codes = sizing.carries(design.plan)
    assert codes[:4] == [1, 3, 5, 7]
    assert 127 in codes and 63 in codes and 2 not in codes


# CHAIN FIGURES

def test_carry_shift_against_hand_calculation(design):
    figures = sizing.chain_figures(design)
    model = design.chains["low"]
    row = next(row for row in figures["corners"]["low"]["carries"] if row["code"] == 7)

    # b3 in, b0 b1 b2 out: the step is 1 Cu less the three chains instead of 1/8 Cu
    ideal = piecewise.evaluate(design.plan, design.split)
    predicted = figures["corners"]["low"]["linearity"]
    slope = 20 / math.log(10) * 2 * 64 / (64 ** 2 - 1)
    light = 1 - (model.weight(8) + model.weight(4) + model.weight(2))
    hand = light * slope / predicted["lsb_db"] - 0.125 * slope / ideal.lsb_db
    assert row["parasitic_lsb"] == pytest.approx(hand, rel=0.02)
    assert 0.2 < row["parasitic_lsb"] < 0.5


def test_ideal_chains_shift_nothing(design):
    models = {name: dataclasses.replace(model, node=0.0, counts={2: 2, 4: 4, 8: 8})
              for name, model in design.chains.items()}
    figures = sizing.chain_figures(dataclasses.replace(design, chains=models))
    for corner in figures["corners"].values():
        assert max(abs(row["parasitic_lsb"]) for row in corner["carries"]) < 1e-9


def chain_limit_node(design):
    low, high = 0.0, 10e-15
    for _ in range(60):
        middle = (low + high) / 2
        if sizing.chain_figures(with_node(design, middle))["passed"]:
            low = middle
        else:
            high = middle
    return low


def test_chain_bound_just_inside_and_just_past(design):
    node = chain_limit_node(design)
    assert 1.5e-15 < node < 5e-15
    inside = sizing.chain_figures(with_node(design, node * 0.999))
    past = sizing.chain_figures(with_node(design, node * 1.001))
    assert inside["passed"] and not past["passed"]
    assert abs(past["corners"]["low"]["worst"]["parasitic_lsb"]) == pytest.approx(0.5, abs=0.01)
    assert any("chain bound fails" in line for line in sizing.bound_failures({
        "ktc": {"passed": True}, "mismatch": {"passed": True}, "chains": past,
        "budgets": {"passed": True, "settling": {}}, "equation": {"passed": True}}))


# BUDGETS

def test_driven_plates_at_the_top_code(design):
    top = piecewise.rows(design.plan, design.split)[-1]
    # 64 + 1 + 1 Ca branches, b0 b1 b2 chains, 15 units of b3 to b6, 5 + 1 of b7
    assert sizing._driven_plates(design, top) == 90


def test_budget_figures_by_hand(design):
    figures = sizing.budget_figures(design)
    cp = figures["summing"]["differential_ff"] * 1e-15
    assert figures["summing"]["cp_ff"] == figures["summing"]["differential_ff"]
    unit = design.mim.corners["high"].capacitance(5, 5)
    ca, cx = 64.75 * unit, 21.375 * unit
    beta = (ca - cx) / (ca + cx + cp)
    plate = figures["load"]["plate_ff"] * 1e-15
    load = 1e-12 + ca * (1 - beta) + cx * (1 + beta) + 4 * unit + 90 * plate + sizing.SWITCH_ALLOWANCE_F
    assert figures["load"]["total_pf"] == pytest.approx(load * 1e12, rel=1e-9)
    assert 5.0 < figures["load"]["total_pf"] < 5.8
    assert figures["load"]["plate_ff"] == pytest.approx((5.28 ** 2 * 12.37 + 4 * 5.28 * 40.99) / 1000, rel=0.05)
    low = design.mim.corners["low"].capacitance(5, 5)
    beta_min = 43.375 * low / (86.125 * low + cp)
    assert (figures["beta_corner"], figures["beta_code"]) == ("low", 171)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(1024 / beta_min), rel=1e-9)
    assert figures["settling"]["gm_ms"] == pytest.approx(load / (beta * 0.7 * 59.5e-9 / math.log(1024)) * 1e3,
                                                         rel=1e-9)


def test_beta_at_code_0_takes_every_plate_and_the_gate(design):
    gate = 0.6e-12
    without, with_gate = sizing.budget_figures(design), sizing.budget_figures(design, gate)
    nominal = design.mim.corners["nom"].capacitance(5, 5)
    cp = without["summing"]["differential_ff"] * 1e-15
    # code 0 selects Ca0 alone, while Ca1, Ca2 and every bit load the node from vcm
    assert without["beta_ends"]["nom"]["0"] == pytest.approx(64 * nominal / (86.125 * nominal + cp), rel=1e-9)
    assert with_gate["beta_ends"]["nom"]["0"] == pytest.approx(64 * nominal / (86.125 * nominal + cp + gate),
                                                                rel=1e-9)
    assert with_gate["summing"]["cp_ff"] == pytest.approx((cp + gate) * 1e15, rel=1e-12)
    assert with_gate["beta_min"] < without["beta_min"] and with_gate["dc_gain_db"] > without["dc_gain_db"]


def rate_limit(design):
    figures = sizing.budget_figures(design)
    load, beta = figures["load"]["total_pf"] * 1e-12, figures["load"]["beta"]
    low, high = 8e6, 200e6
    for _ in range(80):
        middle = (low + high) / 2
        if budgets.settling_budget(middle, 2.0, load, beta, 3.3).passed:
            low = middle
        else:
            high = middle
    return low


def run(capsys, *argv):
    status = main(["size", *map(str, argv)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_rate_just_past_the_budget(capsys, design, tmp_path):
    rate = rate_limit(design)
    out = tmp_path / "past"
    status, stdout, stderr = run(capsys, "--spec", FINE, "--rate", rate * 1.001, "--out", out)
    assert status == 1 and stdout == "" and stderr.count("\n") == 1
    assert stderr.startswith("clindb: error: settling budget fails at")
    assert not out.exists()
    status, _, stderr = run(capsys, "--spec", FINE, "--rate", rate * 0.999, "--out", tmp_path / "inside")
    assert (status, stderr) == (0, "")


def test_rate_with_no_hold_left(capsys, tmp_path):
    status, _, stderr = run(capsys, "--spec", FINE, "--rate", 2e8, "--out", tmp_path / "size")
    assert status == 1 and "no hold time is left" in stderr


# EQUATION CHECK AND NGSPICE

def test_equation_figures(design):
    figures = sizing.equation_figures(design)
    assert figures["codes"] == 172 and figures["passed"]
    assert abs(figures["worst_difference_db"]) < 1e-4


def test_missing_ngspice(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "size"
    status, stdout, stderr = run(capsys, "--spec", FINE, "--out", out)
    assert (status, stdout) == (2, "")
    assert stderr == "clindb: error: ngspice not found on PATH\n"
    assert not out.exists()


# REFERENCE CASES

def test_reference_figures():
    figures = sizing.reference_figures()
    letter, slides = figures["letter"], figures["slides"]
    assert (letter["last_code"], letter["cx_top_cu"], letter["ca_single_cu"]) == (171, 21.375, 64.25)
    assert letter["ca_octave_cu"] == pytest.approx(64.125)
    assert letter["single"]["inl_lsb"] == pytest.approx(2.563, abs=1e-3)
    assert letter["published_split"]["inl_lsb"] == pytest.approx(1.329, abs=1e-3)
    assert letter["flat_steps"] == [153, 154]
    assert letter["four_search"]["inl_lsb"] <= 1.4524
    assert (slides["last_code"], slides["ca_cu"], slides["cx_top_cu"]) == (63, 24.0, 7.875)
    assert slides["single"]["lsb_db"] == pytest.approx(0.094, abs=0.001)


# FLAGS WITHOUT A FILE

def test_flags_alone_default_the_supply(capsys, tmp_path):
    status, stdout, stderr = run(capsys, "--span", 6, "--step", 0.035, "--swing", 2, "--rate", 8e6,
                                 "--out", tmp_path / "size")
    assert (status, stderr) == (0, "")
    assert '"supply_v": 3.3' in (tmp_path / "size" / "report.json").read_text()


def test_flags_alone_need_all_four(capsys, tmp_path):
    status, stdout, stderr = run(capsys, "--span", 6, "--step", 0.035, "--out", tmp_path / "size")
    assert status == 2 and stderr.startswith("clindb: error: swing_vpp_diff missing from the flags")
    assert not (tmp_path / "size").exists()
