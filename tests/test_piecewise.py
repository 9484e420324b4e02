from fractions import Fraction

import numpy as np
import pytest

from clindb import piecewise
from clindb.caps import CodePlan, DigitPlan
from clindb.piecewise import HELD, SearchError, Split

LETTER_SPLIT = Split(Fraction("63.25"), 0, 1, (153, 155, 171), hold=True)
COARSE_SPLIT = Split(64, Fraction(1, 4), Fraction(1, 2), (118, 135, 170))


@pytest.fixture(scope="module")
def plan():
    return CodePlan(6.0, 0.035)


@pytest.fixture(scope="module")
def searched(plan):
    return piecewise.search(plan)


# SPLIT AND CODE TABLE

def test_selects_follow_the_ranges():
    assert [COARSE_SPLIT.selects(code) for code in (0, 118, 119, 135, 136, 170, 171)] == [
        (False, False), (False, False), (True, False), (True, False), (False, True), (False, True), (True, True)]
    assert [COARSE_SPLIT.ca(code) for code in (0, 119, 136, 171)] == [64, Fraction(257, 4), Fraction(129, 2),
                                                                       Fraction(259, 4)]


def test_held_range_keeps_cx(plan):
    rows = piecewise.rows(plan, LETTER_SPLIT)
    assert [row[4] for row in rows[152:157]] == [Fraction(152, 8), Fraction(153, 8), Fraction(153, 8),
                                                 Fraction(153, 8), Fraction(156, 8)]
    assert rows[154][1] == rows[153][1]
    assert [row[5] for row in rows[155:157]] == [Fraction("63.25"), Fraction("64.25")]


@pytest.mark.parametrize("args", [
    (0, 0, 0, (10, 20, 30)),
    (64, Fraction(1, 3), 0, (10, 20, 30)),
    (64, -1, 0, (10, 20, 30)),
    (64, 0, 0, (30, 20, 10)),
    (64, 0, 0, (10, 20)),
    (64, 0, 0, (-1, 20, 30)),
])
def test_bad_split_is_refused(args):
    with pytest.raises(SearchError):
        Split(*args)


def test_split_must_fit_the_plan(plan):
    with pytest.raises(SearchError):
        piecewise.rows(plan, Split(64, 0, 0, (10, 20, 172)))
    with pytest.raises(SearchError):
        piecewise.rows(plan, Split(Fraction("21.375"), 0, 0, (171, 171, 171)))


# LETTER CASE

def test_single_curve_and_published_split(plan):
    assert piecewise.evaluate(plan, Split.single(Fraction("64.25"), 171)).inl_lsb == pytest.approx(2.563, abs=1e-3)
    letter = piecewise.evaluate(plan, LETTER_SPLIT)
    assert letter.inl_lsb == pytest.approx(1.329, abs=1e-3)
    assert list(np.flatnonzero(letter.steps_db == 0.0)) == [153, 154]


def test_held_search_keeps_the_letter_parts(plan):
    result = piecewise.search(plan, HELD)
    assert result.feasible
    assert (result.split.ca0, result.split.ca1, result.split.ca2) == (Fraction("63.25"), 0, 1)
    assert result.linearity.inl_lsb < piecewise.evaluate(plan, LETTER_SPLIT).inl_lsb


@pytest.mark.xfail(strict=True, reason="clindb:case:letter_l1_end: the search on the letter's structure ends L1 "
                                       "at code 151, not at the letter's 153")
def test_held_search_ends_l1_at_153(plan):
    assert piecewise.search(plan, HELD).split.ends[0] == 153


# FOUR-RANGE SEARCH

def test_search_meets_its_constraints(searched):
    lin = searched.linearity
    assert searched.feasible
    assert lin.step_min_lsb >= piecewise.STEP_MIN_LSB
    assert 5.95 <= lin.span_db <= 6.05
    assert searched.split.ca1 <= searched.split.ca2


def test_search_at_least_as_good_as_the_coarse_enumeration(plan, searched):
    coarse = piecewise.evaluate(plan, COARSE_SPLIT)
    assert coarse.inl_lsb == pytest.approx(1.45, abs=0.005)
    assert searched.linearity.inl_lsb <= coarse.inl_lsb + 1e-12


def test_search_against_exhaustive_grid(plan, searched):
    grid = piecewise.enumerate_grid(
        plan, [Fraction(n, 8) for n in range(510, 515)], [Fraction(n, 8) for n in range(0, 4)],
        [Fraction(n, 8) for n in range(2, 6)], list(range(100, 172, 4)) + [171])
    assert grid.feasible
    assert searched.linearity.inl_lsb <= grid.linearity.inl_lsb + 1e-12


def test_search_is_repeatable(plan, searched):
    again = piecewise.search(plan)
    assert again.split == searched.split


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_search_does_not_depend_on_the_seed(plan, searched, seed):
    assert piecewise.search(plan, seed=seed).split == searched.split


def test_cost_penalises_each_constraint(plan):
    cx = np.array([float(row[2]) for row in plan.table()])
    ones = np.ones(1)

    def cost(ca0, ends, floor=piecewise.STEP_MIN_LSB):
        gains = piecewise._population_gains(cx, ca0 * ones, 0.25 * ones, 0.5 * ones, np.array([ends]), False)
        return piecewise._cost(gains, 6.0, floor)[0]

    good = cost(64.0, (147, 154, 155))
    assert good < 2
    assert cost(65.0, (147, 154, 155)) > piecewise.PENALTY      # span 5.87 dB
    assert cost(64.0, (170, 170, 170)) > piecewise.PENALTY      # 170 to 171 steps down by 0.04 dB


def test_unknown_structure(plan):
    with pytest.raises(SearchError):
        piecewise.search(plan, "three")


# EIGHT-BIT CASE

def test_eight_bit_case_through_the_same_path():
    plan = DigitPlan(6.0, 0.094)
    single = piecewise.evaluate(plan, Split.single(24, plan.codes))
    assert plan.target_span_db == pytest.approx(6.0 * 63 / 64)
    assert single.lsb_db == pytest.approx(0.094, abs=0.001)
    result = piecewise.search(plan)
    assert result.feasible
    assert result.linearity.inl_lsb < single.inl_lsb
