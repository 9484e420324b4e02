from dataclasses import dataclass

import numpy as np

MIN_CODES = 2


class LinearityError(ValueError):
    pass


def worst_index(values):
    """Index of the largest |value|, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise LinearityError("no values to compare")
    return int(np.argmax(np.abs(values)))


def least_index(values):
    """Index of the smallest value, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise LinearityError("no values to compare")
    return int(np.argmin(values))


@dataclass(frozen=True)
class Linearity:
    gains_db: np.ndarray
    lsb_db: float
    inl: np.ndarray                    # LSB, one per code
    dnl: np.ndarray                    # LSB, one per step from code k to k + 1

    @property
    def codes(self):
        return len(self.gains_db) - 1

    @property
    def span_db(self):
        return float(self.gains_db[-1] - self.gains_db[0])

    @property
    def steps_db(self):
        return np.diff(self.gains_db)

    @property
    def inl_code(self):
        return worst_index(self.inl)

    @property
    def inl_lsb(self):
        return float(abs(self.inl[self.inl_code]))

    @property
    def dnl_code(self):
        return worst_index(self.dnl)

    @property
    def dnl_lsb(self):
        return float(abs(self.dnl[self.dnl_code]))

    @property
    def step_min_code(self):
        return least_index(self.steps_db)

    @property
    def step_min_db(self):
        return float(self.steps_db[self.step_min_code])

    @property
    def step_min_lsb(self):
        return self.step_min_db / self.lsb_db

    def figures(self):
        return {
            "span_db": self.span_db,
            "lsb_db": self.lsb_db,
            "inl_lsb": self.inl_lsb,
            "inl_code": self.inl_code,
            "dnl_lsb": self.dnl_lsb,
            "dnl_code": self.dnl_code,
            "dnl_min_lsb": float(self.dnl.min()),
            "dnl_max_lsb": float(self.dnl.max()),
            "step_min_db": self.step_min_db,
            "step_min_lsb": self.step_min_lsb,
            "step_min_code": self.step_min_code,
        }


def analyse(gains_db, codes=None):
    """INL against the end-point line and DNL, with 1 LSB = (G(last) - G(0)) / last."""
    try:
        gains = np.array([float(value) for value in gains_db], dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("gain list holds a value that is not a number") from None
    if gains.ndim != 1 or len(gains) < MIN_CODES + 1:
        raise LinearityError(f"gain list needs at least {MIN_CODES + 1} codes, got {len(gains)}")
    if codes is not None and len(gains) != codes + 1:
        raise LinearityError(f"gain list holds {len(gains)} codes, expected {codes + 1} (codes 0 to {codes})")
    bad = np.flatnonzero(~np.isfinite(gains))
    if bad.size:
        raise LinearityError(f"gain at code {bad[0]} is not finite")

    last = len(gains) - 1
    span = gains[-1] - gains[0]
    if not span > 0:
        raise LinearityError(f"gain at code {last} does not exceed the gain at code 0")
    lsb = span / last
    inl = (gains - gains[0]) / lsb - np.arange(last + 1)
    dnl = np.diff(gains) / lsb - 1.0
    return Linearity(gains, float(lsb), inl, dnl)


def gain_db(ca, cx):
    """Gain (Ca + Cx)/(Ca - Cx) in dB, element by element."""
    ca = np.asarray(ca, dtype=float)
    cx = np.asarray(cx, dtype=float)
    if np.any(cx < 0) or np.any(cx >= ca):
        raise LinearityError("gain needs 0 <= Cx < Ca at every code")
    return 20.0 * np.log10((ca + cx) / (ca - cx))
