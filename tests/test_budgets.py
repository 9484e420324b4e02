import math

import pytest

from clindb import budgets

LN_1024 = math.log(1024)


# STATIC ERROR

def test_required_gain_by_hand():
    assert budgets.required_gain_db(0.5) == pytest.approx(20 * math.log10(2048), rel=1e-12)
    assert budgets.required_gain_db(0.5) == pytest.approx(66.23, abs=0.01)
    assert budgets.required_gain_db(1.0) == pytest.approx(60.21, abs=0.01)


@pytest.mark.parametrize("beta", [0.0, -0.1, 1.01])
def test_required_gain_refuses_a_bad_beta(beta):
    with pytest.raises(ValueError):
        budgets.required_gain_db(beta)


def test_feedback_factor_by_hand():
    assert budgets.feedback_factor(64.75, 21.375, 0.0) == pytest.approx(43.375 / 86.125, rel=1e-12)
    assert budgets.feedback_factor(64.75, 21.375, 2.0) == pytest.approx(43.375 / 88.125, rel=1e-12)
    with pytest.raises(ValueError):
        budgets.feedback_factor(10.0, 10.0, 0.0)
    with pytest.raises(ValueError):
        budgets.feedback_factor(10.0, 1.0, -1.0)


# DYNAMIC SETTLING

def test_hold_time_by_hand():
    assert budgets.hold_time(8e6) == pytest.approx(59.5e-9, rel=1e-12)
    assert budgets.hold_time(1 / 6e-9) == pytest.approx(0.0, abs=1e-21)
    with pytest.raises(ValueError):
        budgets.hold_time(0.0)


def test_hold_load_by_hand():
    assert budgets.hold_load(4e-12, 1e-12, 0.5, 1e-12, 0.2e-12, 0.1e-12) == pytest.approx(4.8e-12, rel=1e-12)


def test_settling_budget_by_hand():
    result = budgets.settling_budget(8e6, 2.0, 5e-12, 0.5, 3.3)
    tau = 0.7 * 59.5e-9 / LN_1024
    gm = 5e-12 / (0.5 * tau)
    assert result.error_v == pytest.approx(0.5 * 2.0 / 1024, rel=1e-12)
    assert result.tau_s == pytest.approx(6.0096e-9, rel=1e-4)
    assert result.gm_s == pytest.approx(gm, rel=1e-9)
    assert result.gm_s == pytest.approx(1.6641e-3, rel=1e-4)
    assert result.gbw_hz == pytest.approx(52.97e6, rel=1e-3)
    assert result.slew_v_per_s == pytest.approx(0.5 / (0.3 * 59.5e-9), rel=1e-9)
    assert result.tail_a == pytest.approx(2 * gm / 10, rel=1e-9)
    assert result.power_w == pytest.approx(3.3 * 1.25 * 2 * gm / 10, rel=1e-9)
    assert result.passed


def test_slew_sets_the_tail_for_a_wide_swing_and_beta():
    # beta = 1 halves gm, and the full 3.3 V swing raises the slew rate
    result = budgets.settling_budget(8e6, 3.3, 5e-12, 1.0, 3.3)
    assert result.slew_v_per_s == pytest.approx(3.3 / 4 / (0.3 * 59.5e-9), rel=1e-9)
    assert result.tail_a == pytest.approx(result.slew_v_per_s * 5e-12, rel=1e-12)
    assert result.tail_a > 2 * result.gm_s / budgets.INPUT_GM_ID


def power_limit_rate():
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if budgets.settling_budget(middle, 2.0, 5e-12, 0.5, 3.3).power_w > budgets.POWER_LIMIT_W:
            high = middle
        else:
            low = middle
    return low


def test_rate_just_inside_and_just_past_the_power_limit():
    rate = power_limit_rate()
    assert 20e6 < rate < 60e6
    assert budgets.settling_budget(rate * 0.999, 2.0, 5e-12, 0.5, 3.3).passed
    assert not budgets.settling_budget(rate * 1.001, 2.0, 5e-12, 0.5, 3.3).passed


def test_no_hold_time_left():
    result = budgets.settling_budget(200e6, 2.0, 5e-12, 0.5, 3.3)
    assert result.hold_s < 0
    assert not result.passed


def test_settling_refuses_bad_inputs():
    for args in ((8e6, 2.0, 0.0, 0.5, 3.3), (8e6, 2.0, 5e-12, 0.0, 3.3), (8e6, 0.0, 5e-12, 0.5, 3.3)):
        with pytest.raises(ValueError):
            budgets.settling_budget(*args)
