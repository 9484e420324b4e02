import math

import numpy as np
import pytest

from clindb import linearity
from clindb.linearity import LinearityError, analyse

CODES = 171


def single_curve(ca):
    cx = np.arange(CODES + 1) / 8
    return 20 * np.log10((ca + cx) / (ca - cx))


# HAND VALUES

def test_single_curve_at_64_25():
    result = analyse(single_curve(64.25), CODES)
    assert result.inl_lsb == pytest.approx(2.563, abs=1e-3)
    assert result.lsb_db == pytest.approx(20 * math.log10(85.625 / 42.875) / 171, rel=1e-12)
    assert result.span_db == pytest.approx(6.0079, abs=1e-4)


def test_letter_split_has_two_flat_steps():
    codes = np.arange(CODES + 1)
    ca = np.where(codes <= 155, 63.25, 64.25)
    cx = np.where((codes >= 154) & (codes <= 155), 153 / 8, codes / 8)
    result = analyse(20 * np.log10((ca + cx) / (ca - cx)), CODES)
    assert result.inl_lsb == pytest.approx(1.329, abs=1e-3)
    assert list(np.flatnonzero(result.steps_db == 0.0)) == [153, 154]
    assert result.dnl[153] == result.dnl[154] == -1.0
    assert result.step_min_db == 0.0 and result.step_min_code == 153


def test_straight_line_has_no_error():
    result = analyse(np.linspace(0.0, 6.0, CODES + 1), CODES)
    assert result.inl_lsb == pytest.approx(0.0, abs=1e-12)
    assert result.dnl_lsb == pytest.approx(0.0, abs=1e-12)
    assert result.lsb_db == pytest.approx(6.0 / 171)


def test_dnl_and_inl_by_hand():
    # 4 codes, end point 3 dB, so 1 LSB = 1 dB
    result = analyse([0.0, 1.5, 2.0, 3.0])
    assert list(result.dnl) == [0.5, -0.5, 0.0]
    assert list(result.inl) == [0.0, 0.5, 0.0, 0.0]
    assert (result.inl_code, result.dnl_code, result.step_min_code) == (1, 0, 1)


# WORST CODE IN BOTH ORDERS

def test_worst_inl_code_in_both_orders():
    assert analyse([0.0, 1.4, 1.7, 3.0, 4.0]).inl_code == 1
    assert analyse([0.0, 1.3, 1.6, 3.0, 4.0]).inl_code == 2


def test_worst_dnl_and_least_step_in_both_orders():
    first = analyse([0.0, 1.7, 2.1, 3.2, 4.0])
    second = analyse([0.0, 1.0, 1.9, 2.3, 4.0])
    assert (first.dnl_code, first.step_min_code) == (0, 1)
    assert (second.dnl_code, second.step_min_code) == (3, 2)


def test_index_helpers_pick_the_first_on_a_tie():
    assert linearity.worst_index([0.2, -0.5, 0.5]) == 1
    assert linearity.worst_index([0.5, -0.5]) == 0
    assert linearity.least_index([0.3, 0.1, 0.1]) == 1
    with pytest.raises(LinearityError):
        linearity.worst_index([])


# BAD INPUT

@pytest.mark.parametrize("gains, codes", [
    ([0.0, 1.0], None),
    ([0.0, 1.0, 2.0], 171),
    (list(range(173)), 171),
    ([0.0, "one", 2.0], None),
    ([0.0, None, 2.0], None),
    ([0.0, math.nan, 2.0], None),
    ([0.0, math.inf, 2.0], None),
    ([0.0, 1.0, 0.0], None),
    ([1.0, 0.5, 0.0], None),
])
def test_garbled_or_short_gain_list_fails(gains, codes):
    with pytest.raises(LinearityError):
        analyse(gains, codes)


def test_gain_needs_cx_below_ca():
    assert linearity.gain_db([64.0], [0.0])[0] == 0.0
    with pytest.raises(LinearityError):
        linearity.gain_db([64.0], [64.0])
    with pytest.raises(LinearityError):
        linearity.gain_db([64.0], [-0.125])
