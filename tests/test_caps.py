import math
import os
from fractions import Fraction
from pathlib import Path

import pytest

from clindb import caps
from clindb.caps import STEP_CU, CodePlan, DigitPlan

CASES = Path(__file__).parent / "cases"
OCTAVE_DB = 20 * math.log10(2)


def kit_dir():
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def kit_file(name):
    return kit_dir() / caps.MIM_MODEL_DIR / name


# LETTER CASE

def test_letter_codes_cx_and_ca():
    plan = CodePlan(6.0, 0.035)
    assert plan.codes == 171
    assert plan.cx_max == Fraction(171, 8) == Fraction("21.375")
    assert plan.ca_exact(OCTAVE_DB) == pytest.approx(64.125, abs=1e-9)
    assert plan.ca_realisable() == Fraction("64.25")
    assert 64.25 < plan.ca_exact() < 64.375


def test_letter_weights():
    weights = CodePlan(6.0, 0.035).weights()
    assert weights == {"b0": Fraction(1, 8), "b1": Fraction(1, 4), "b2": Fraction(1, 2), "b3": 1,
                       "b4": 2, "b5": 4, "b6": 8, "b7": Fraction(11, 2)}


def test_cx_is_code_times_step_for_every_code():
    plan = CodePlan(6.0, 0.035)
    table = plan.table()
    assert [row[0] for row in table] == list(range(172))
    for code, _, cx in table:
        assert cx == code * Fraction(1, 8) == plan.cx(code)


def test_code_table_rule():
    plan = CodePlan(6.0, 0.035)
    rows = {code: bits for code, bits, _ in plan.table()}
    assert rows[127] == [1, 1, 1, 1, 1, 1, 1, 0]
    assert rows[128] == [0, 0, 1, 0, 1, 0, 1, 1]  # b7 and 84 = 128 - 44 on b6..b0
    assert rows[171] == [1, 1, 1, 1, 1, 1, 1, 1]  # b7 and 127 = 171 - 44
    assert plan.bits(127) == (127, 0)
    assert plan.bits(128) == (84, 1)
    assert plan.bits(171) == (127, 1)
    with pytest.raises(ValueError):
        plan.bits(172)


@pytest.mark.parametrize("name, weight, branches", [
    ("b0", Fraction(1, 8), (8,)),
    ("b1", Fraction(1, 4), (4,)),
    ("b2", Fraction(1, 2), (2,)),
    ("b3", Fraction(1), (1,)),
    ("b4", Fraction(2), (1, 1)),
    ("b5", Fraction(4), (1,) * 4),
    ("b6", Fraction(8), (1,) * 8),
    ("b7", Fraction(11, 2), (1, 1, 1, 1, 1, 2)),
])
def test_chain_of_every_weight(name, weight, branches):
    assert CodePlan(6.0, 0.035).weights()[name] == weight
    assert caps.branches_for(weight) == branches
    assert sum(Fraction(1, length) for length in branches) == weight


def test_cx_units_per_half():
    plan = CodePlan(6.0, 0.035)
    assert sum(sum(caps.branches_for(w)) for w in plan.weights().values()) == 36


# EIGHT-BIT CASE

def test_eight_bit_codes_and_ca_ratio():
    plan = DigitPlan(6.0, 0.094)
    assert caps.code_count(6.0, 0.094) == 64
    assert plan.steps == 64
    assert plan.codes == 63
    assert len(plan.table()) == 64
    assert plan.cx_max == Fraction(63, 8)
    assert plan.cx_span == 8
    assert plan.ca_realisable() / STEP_CU == 192
    assert plan.ca_exact(OCTAVE_DB) / float(STEP_CU) == pytest.approx(192, abs=1e-9)


def test_eight_bit_digits():
    plan = DigitPlan(6.0, 0.094)
    for code, bits, cx in plan.table():
        n2a, n2b = plan.digit_values(code)
        assert 0 <= n2a <= 7 and 0 <= n2b <= 7
        assert cx == Fraction(n2a, 8) + n2b == code * STEP_CU
        assert bits == [code >> i & 1 for i in range(6)]
    assert plan.digit_values(63) == (7, 7)
    assert list(plan.weights().values()) == [Fraction(1, 8), Fraction(1, 4), Fraction(1, 2), 1, 2, 4]


def test_eight_bit_steps_in_the_terminated_array_need_no_termination():
    plan = CodePlan(6.0, 0.094)
    assert (plan.codes, plan.terminated) == (64, False)
    assert list(plan.weights()) == [f"b{i}" for i in range(7)]
    assert plan.cx_max == 8


def test_digit_plan_needs_whole_digits():
    with pytest.raises(ValueError, match="octal digits"):
        DigitPlan(6.0, 0.035)


# KIT MODEL

def test_unit_from_the_kit():
    model = caps.read_mim_model(kit_dir())
    nominal = model.corners["nom"]
    assert nominal.area_cap == pytest.approx(2e-15)
    assert nominal.edge_growth == pytest.approx(1.5e-7)
    assert nominal.capacitance(5.0, 5.0) == pytest.approx(2e-15 * 5.15 * 5.15, rel=1e-12)
    assert model.corners["high"].capacitance(5.0, 5.0) == pytest.approx(2.23e-15 * 5.245 ** 2, rel=1e-12)
    assert model.corners["low"].capacitance(5.0, 5.0) == pytest.approx(1.78e-15 * 5.055 ** 2, rel=1e-12)
    assert model.mismatch == pytest.approx(0.0047)
    assert model.unit_sigma(5.0, 5.0) == pytest.approx(0.0047 / 5.15, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("parameters_cap_garbled.spice", "unparsed MIM parameter line"),
    ("parameters_cap_no_dw.spice", "sw_cap_mim_dw not found"),
])
def test_garbled_corner_file_fails(case, message):
    with pytest.raises(caps.KitError, match=message):
        caps.read_mim_corner(CASES / "kit" / case, "nom")


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(caps.KitError, match="not found"):
        caps.read_mim_corner(tmp_path / "parameters_cap_nom.spice", "nom")


def test_missing_mismatch_coefficient_fails():
    with pytest.raises(caps.KitError, match="sw_mm_cmim"):
        caps.read_mim_mismatch(CASES / "kit" / "models_global_no_mismatch.spice")


def test_other_mismatch_form_fails():
    caps.check_mim_model(kit_file("models_capacitors.spice"))
    with pytest.raises(caps.KitError, match="expected term"):
        caps.check_mim_model(CASES / "kit" / "models_capacitors_other_form.spice")


def test_empty_kit_fails(tmp_path):
    with pytest.raises(caps.KitError, match="parameters_cap_nom.spice not found"):
        caps.read_mim_model(tmp_path)


# MISMATCH

SIGMA_U = 0.0047 / 5.15  # nominal 5 um unit


def test_series_chain_variance():
    assert caps.chain_variance((8,)) == Fraction(1, 512)
    assert caps.chain_variance((1,) * 5 + (2,)) == Fraction(41, 8)


def lsb_db(ca, cx_top, codes):
    return 20 * math.log10((ca + cx_top) / (ca - cx_top)) / codes


def slope_db(ca, cx):
    return 20 / math.log(10) * (1 / (ca + cx) + 1 / (ca - cx))


def test_top_carry_against_hand_calculation():
    plan = CodePlan(6.0, 0.035)
    errors = caps.carry_errors(plan, 64, SIGMA_U)
    carry = caps.top_carry(plan, errors)
    assert (carry.code, carry.entering, carry.leaving) == (127, ("b7",), ("b0", "b1", "b3", "b5"))

    # b7 is 5 units and a pair in series (5 + 2/2^3), b5 is 4 units, b3 one,
    # b1 four in series (4/4^4) and b0 eight in series (8/8^4)
    variance = 5 + 1 / 8 + 4 + 1 + 1 / 64 + 1 / 512
    sigma_cu = SIGMA_U * math.sqrt(variance)
    assert carry.sigma_cu == pytest.approx(sigma_cu, rel=1e-12)
    assert sigma_cu == pytest.approx(0.0029065, rel=1e-4)

    error_lsb = 3 * sigma_cu * slope_db(64, 15.9375) / lsb_db(64, 21.375, 171)
    assert carry.error_lsb == pytest.approx(error_lsb, rel=2e-3)
    assert carry.error_lsb == pytest.approx(0.0715, rel=2e-3)


def test_worst_carry_is_the_b6_carry():
    plan = CodePlan(6.0, 0.035)
    worst = caps.worst_carry(caps.carry_errors(plan, 64, SIGMA_U))
    assert (worst.code, worst.entering) == (63, ("b6",))
    variance = 8 + 4 + 2 + 1 + 1 / 8 + 1 / 64 + 1 / 512
    error_lsb = 3 * SIGMA_U * math.sqrt(variance) * slope_db(64, 7.9375) / lsb_db(64, 21.375, 171)
    assert worst.error_lsb == pytest.approx(error_lsb, rel=2e-3)


def test_carries_are_the_steps_that_change_more_than_one_bit():
    plan = CodePlan(6.0, 0.035)
    codes = [error.code for error in caps.carry_errors(plan, 64, SIGMA_U)]
    table = plan.table()
    expected = [code for (code, bits, _), (_, after, _) in zip(table, table[1:])
                if sum(a != b for a, b in zip(bits, after)) > 1]
    assert codes == expected
    assert 0 not in codes and 1 in codes and 127 in codes and 170 not in codes


def test_worst_carry_in_both_orders():
    small = caps.CarryError(1, ("b1",), ("b0",), 0.001, 0.01)
    large = caps.CarryError(3, ("b2",), ("b0", "b1"), 0.002, 0.02)
    assert caps.worst_carry([small, large]) is large
    assert caps.worst_carry([large, small]) is large
    with pytest.raises(ValueError):
        caps.worst_carry([])


def test_eight_bit_worst_carry():
    plan = DigitPlan(6.0, 0.094)
    errors = caps.carry_errors(plan, 24, SIGMA_U)
    worst = caps.worst_carry(errors)
    assert worst is caps.top_carry(plan, errors)
    assert (worst.code, worst.entering) == (31, ("b5",))
    variance = 4 + 2 + 1 + 1 / 8 + 1 / 64 + 1 / 512
    assert worst.sigma_cu == pytest.approx(SIGMA_U * math.sqrt(variance), rel=1e-12)


def test_error_scales_with_unit_sigma_around_the_limit():
    plan = CodePlan(6.0, 0.035)
    figure = caps.worst_carry(caps.carry_errors(plan, 64, SIGMA_U)).error_lsb
    at_limit = SIGMA_U * caps.CARRY_LIMIT_LSB / figure
    below = caps.worst_carry(caps.carry_errors(plan, 64, at_limit * 0.999)).error_lsb
    above = caps.worst_carry(caps.carry_errors(plan, 64, at_limit * 1.001)).error_lsb
    assert below < caps.CARRY_LIMIT_LSB < above


def test_gain_of_a_code():
    assert caps.gain_db(64, 0) == 0
    assert caps.gain_db(64, Fraction(171, 8)) == pytest.approx(20 * math.log10(85.375 / 42.625))
