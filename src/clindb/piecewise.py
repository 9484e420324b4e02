import itertools
import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.optimize import differential_evolution

from . import linearity
from .caps import STEP_CU

STEP_MIN_LSB = 0.25                # smallest step the built split may have
SPAN_TOLERANCE_DB = 0.05
SEED = 20261222
CA0_RANGE = (0.97, 1.01)           # Ca0 bounds as fractions of the single-curve Ca
PART_RANGE = 0.03                  # Ca1 and Ca2 up to this fraction of the single-curve Ca
POPULATION = 24
GENERATIONS = 300
TOLERANCE = 1e-8                   # relative spread of the population cost at which the search stops
PENALTY = 10.0
TIE_WEIGHT = 1e-3                  # among equal INL, prefer the widest smallest step and the lowest rms INL
HELD_STEP_LSB = -1e-9              # a held range steps by exactly 0 dB

FOUR = "four"
HELD = "held"


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Split:
    """Ca = Ca0, Ca0 + Ca1, Ca0 + Ca2 and Ca0 + Ca1 + Ca2 over four code ranges.

    ends holds the last code of the first three ranges, and the fourth runs to
    the last code. With hold set, range 2 keeps the Cx of the last code of
    range 1, as in the letter's L2.
    """

    ca0: Fraction
    ca1: Fraction
    ca2: Fraction
    ends: tuple
    hold: bool = False

    def __post_init__(self):
        parts = tuple(Fraction(value) for value in (self.ca0, self.ca1, self.ca2))
        if parts[0] <= 0 or min(parts) < 0:
            raise SearchError(f"Ca parts must be positive, got {', '.join(str(p) for p in parts)} Cu")
        if any((part / STEP_CU).denominator != 1 for part in parts):
            raise SearchError(f"Ca parts must be whole {STEP_CU} Cu steps, got {', '.join(str(p) for p in parts)} Cu")
        ends = tuple(int(end) for end in self.ends)
        if len(ends) != 3 or list(ends) != sorted(ends) or ends[0] < 0:
            raise SearchError(f"range ends must be three rising codes from 0, got {self.ends}")
        object.__setattr__(self, "ca0", parts[0])
        object.__setattr__(self, "ca1", parts[1])
        object.__setattr__(self, "ca2", parts[2])
        object.__setattr__(self, "ends", ends)

    @classmethod
    def single(cls, ca, last):
        return cls(ca, 0, 0, (last, last, last))

    def range_of(self, code):
        return sum(code > end for end in self.ends)

    def selects(self, code):
        index = self.range_of(code)
        return index in (1, 3), index in (2, 3)

    def ca(self, code):
        sel1, sel2 = self.selects(code)
        return self.ca0 + sel1 * self.ca1 + sel2 * self.ca2

    def held(self, code):
        return self.hold and self.range_of(code) == 1

    def parts(self):
        return {"ca0": self.ca0, "ca1": self.ca1, "ca2": self.ca2}

    def check(self, plan):
        if self.ends[-1] > plan.codes:
            raise SearchError(f"range end {self.ends[-1]} lies past the last code {plan.codes}")
        if plan.cx_max >= self.ca0:
            raise SearchError(f"Ca0 of {float(self.ca0):g} Cu must exceed Cx at the top code "
                              f"({float(plan.cx_max):g} Cu)")


# CODE TABLE

def rows(plan, split):
    """(code, bits, sel1, sel2, Cx, Ca) for every code of the plan."""
    split.check(plan)
    table = plan.table()
    out = []
    for code, bits, cx in table:
        if split.held(code):
            _, bits, cx = table[split.ends[0]]
        sel1, sel2 = split.selects(code)
        out.append((code, list(bits), int(sel1), int(sel2), cx, split.ca(code)))
    return out


def curve(plan, split, bit_weights=None, part_weights=None):
    """Gain in dB of every code, with ideal weights or the given ones (in Cu)."""
    bits = plan.weights() if bit_weights is None else bit_weights
    parts = split.parts() if part_weights is None else part_weights
    names = list(plan.weights())
    cx, ca = [], []
    for _, word, sel1, sel2, _, _ in rows(plan, split):
        cx.append(sum(float(bits[name]) for name, bit in zip(names, word) if bit))
        ca.append(float(parts["ca0"]) + sel1 * float(parts["ca1"]) + sel2 * float(parts["ca2"]))
    return linearity.gain_db(ca, cx)


def evaluate(plan, split, bit_weights=None, part_weights=None):
    return linearity.analyse(curve(plan, split, bit_weights, part_weights), plan.codes)


# VECTORISED COST

def _ideal_cx(plan):
    return np.array([float(cx) for _, _, cx in plan.table()])


def _population_gains(cx, ca0, ca1, ca2, ends, hold):
    codes = np.arange(len(cx))
    e1, e2, e3 = (ends[:, i, None] for i in range(3))
    sel1 = ((codes > e1) & (codes <= e2)) | (codes > e3)
    sel2 = codes > e2
    ca = ca0[:, None] + ca1[:, None] * sel1 + ca2[:, None] * sel2
    cx = np.broadcast_to(cx, ca.shape)
    if hold:
        held = (codes > e1) & (codes <= e2)
        cx = np.where(held, cx[np.arange(len(ca0)), ends[:, 0]][:, None], cx)
    return 20.0 * np.log10((ca + cx) / (ca - cx))


def _cost(gains, target_db, step_floor):
    """Largest |INL| plus a penalty for every constraint missed."""
    last = gains.shape[1] - 1
    span = gains[:, -1] - gains[:, 0]
    lsb = np.where(span > 0, span, np.nan) / last
    inl = (gains - gains[:, :1]) / lsb[:, None] - np.arange(last + 1)
    worst = np.max(np.abs(inl), axis=1)
    steps = np.min(np.diff(gains, axis=1), axis=1) / lsb
    miss_step = np.maximum(0.0, step_floor - steps)
    miss_span = np.maximum(0.0, np.abs(span - target_db) - SPAN_TOLERANCE_DB) / SPAN_TOLERANCE_DB
    rms = np.sqrt(np.mean(inl * inl, axis=1))
    cost = worst + TIE_WEIGHT * (np.clip(1.0 - steps, 0.0, 1.0) + rms)
    cost = cost + PENALTY * (1.0 + miss_step + miss_span) * ((miss_step > 0) | (miss_span > 0))
    return np.where(np.isfinite(cost), cost, 1e9)


def feasible(lin, target_db, step_floor=STEP_MIN_LSB):
    return (lin.step_min_lsb >= step_floor - 1e-12
            and abs(lin.span_db - target_db) <= SPAN_TOLERANCE_DB + 1e-12)


# SEARCH

@dataclass(frozen=True)
class SearchResult:
    split: Split
    linearity: linearity.Linearity
    target_db: float
    structure: str
    evaluations: int
    feasible: bool


def _bounds(plan, structure):
    single = plan.ca_exact() / float(STEP_CU)
    if structure == FOUR:
        part = math.ceil(PART_RANGE * single)
        return [(math.floor(CA0_RANGE[0] * single), math.ceil(CA0_RANGE[1] * single)),
                (0, part), (0, part), (0, plan.codes), (0, plan.codes), (0, plan.codes)]
    total = int(plan.ca_realisable() / STEP_CU)
    part = math.ceil(PART_RANGE * single)
    return [(total - part, total - 1), (0, plan.codes), (0, plan.codes)]


def _decode(plan, structure, vector):
    """Integer vectors (one per column) to Ca parts in Cu and sorted range ends."""
    vector = np.rint(np.atleast_2d(np.asarray(vector).T).T).astype(int)
    step = float(STEP_CU)
    if structure == FOUR:
        ca0, ca1, ca2 = vector[0] * step, vector[1] * step, vector[2] * step
        ends = np.sort(vector[3:6].T, axis=1)
    else:
        total = int(plan.ca_realisable() / STEP_CU)
        ca0 = vector[0] * step
        ca1 = np.zeros_like(ca0)
        ca2 = (total - vector[0]) * step
        low = np.sort(vector[1:3].T, axis=1)
        ends = np.column_stack([low, np.full(len(ca0), plan.codes)])
    return ca0, ca1, ca2, ends


def search(plan, structure=FOUR, seed=SEED, population=POPULATION, generations=GENERATIONS):
    """Split with the smallest largest |INL| under the step and span constraints.

    FOUR lets Cx follow the code in four ranges, with every step at least
    STEP_MIN_LSB. HELD is the letter's structure: Ca1 = 0, range 2 holds Cx,
    range 4 is empty, Ca0 + Ca2 equals the single-curve Ca, and steps may be 0.
    """
    if structure not in (FOUR, HELD):
        raise SearchError(f"unknown split structure {structure!r}")
    cx = _ideal_cx(plan)
    target = plan.target_span_db
    hold = structure == HELD
    floor = STEP_MIN_LSB if structure == FOUR else HELD_STEP_LSB
    counter = [0]

    def cost(vector):
        ca0, ca1, ca2, ends = _decode(plan, structure, vector)
        counter[0] += len(ca0)
        return _cost(_population_gains(cx, ca0, ca1, ca2, ends, hold), target, floor)

    bounds = _bounds(plan, structure)
    result = differential_evolution(
        cost, bounds, integrality=[True] * len(bounds), seed=seed, popsize=population,
        maxiter=generations, tol=TOLERANCE, atol=0.0, polish=False, updating="deferred", vectorized=True)
    ca0, ca1, ca2, ends = _decode(plan, structure, result.x[:, None])
    split = Split(Fraction(float(ca0[0])), Fraction(float(ca1[0])), Fraction(float(ca2[0])),
                  tuple(int(e) for e in ends[0]), hold)
    lin = evaluate(plan, split)
    return SearchResult(split, lin, target, structure, counter[0], feasible(lin, target, floor))


def enumerate_grid(plan, ca0s, ca1s, ca2s, ends_grid, structure=FOUR):
    """Exhaustive search over the given Ca parts (Cu) and range-end codes."""
    cx = _ideal_cx(plan)
    target = plan.target_span_db
    floor = STEP_MIN_LSB if structure == FOUR else HELD_STEP_LSB
    ends = np.array([combo for combo in itertools.combinations_with_replacement(sorted(ends_grid), 3)])
    if structure == HELD:
        ends = ends[ends[:, 2] == plan.codes]
    best = None
    count = 0
    for ca0, ca1, ca2 in itertools.product(ca0s, ca1s, ca2s):
        size = len(ends)
        costs = _cost(_population_gains(cx, np.full(size, float(ca0)), np.full(size, float(ca1)),
                                        np.full(size, float(ca2)), ends, structure == HELD), target, floor)
        count += size
        index = int(np.argmin(costs))
        if best is None or costs[index] < best[0]:
            best = (costs[index], Split(Fraction(ca0), Fraction(ca1), Fraction(ca2),
                                        tuple(int(e) for e in ends[index]), structure == HELD))
    if best is None:
        raise SearchError("empty grid")
    lin = evaluate(plan, best[1])
    return SearchResult(best[1], lin, target, structure, count, feasible(lin, target, floor))
