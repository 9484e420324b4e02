import math
import re
from dataclasses import dataclass

from . import spice
from .caps import HALVES, gain_db

# TESTBENCH
CU = 1e-12  # F
AMP_GAIN = 1e6
AMP_ROUT = 1e6  # ohm
VCM = 0.9
VCMX = 0.6
VIN = 0.3  # differential, V
RON = 0.1
ROFF = 1e11

# CLOCK, IN PS
PERIOD_PS = 20000  # one cycle per code
GAP_PS = 500  # non-overlap
EARLY_PS = 500  # phi1e opens ahead of phi1
EDGE_PS = 50
STEP_PS = 1000

# Gear integration is needed because the switch poles lie far above the loop
# bandwidth and trapezoidal integration rings on them until the step collapses.
OPTIONS = "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16"

DECK = "equation.cir"
LOG = "equation.log"
TIMEOUT_S = 120.0
TOLERANCE_DB = 0.001

OPPOSITE = {"p": "n", "n": "p"}
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEASURED = re.compile(r"^(vout|vin)_c")
_VALUE = re.compile(rf"^(vout|vin)_c(\d+)\s*=\s*({_NUMBER})$")
_TROUBLE = re.compile(r"error|warning|failed|aborted|singular|too small", re.IGNORECASE)


class EquationError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    code: int
    difference_db: float
    tolerance_db: float

    @property
    def passed(self):
        return abs(self.difference_db) <= self.tolerance_db

    def summary(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (f"gain equation {verdict}: worst code {self.code}, "
                f"{self.difference_db:+.2e} dB, limit {self.tolerance_db:g} dB")


# CODE TABLE

def _check(rows, ca_weights, cx_weights):
    if not rows:
        raise EquationError("no codes to check")
    if "ca0" not in ca_weights:
        raise EquationError("the Ca weights lack ca0")
    shared = set(ca_weights) & set(cx_weights)
    if shared:
        raise EquationError(f"elements in both Ca and Cx: {sorted(shared)}")

    codes = [row[0] for row in rows]
    if len(set(codes)) != len(codes):
        raise EquationError("a code occurs twice in the table")
    for code, ca_selected, cx_selected in rows:
        if not isinstance(code, int) or code < 0:
            raise EquationError(f"code {code!r} is not a whole number")
        if "ca0" not in ca_selected:
            raise EquationError(f"code {code} does not select ca0")
        unknown = (set(ca_selected) - set(ca_weights)) | (set(cx_selected) - set(cx_weights))
        if unknown:
            raise EquationError(f"code {code} selects unknown elements {sorted(unknown)}")


def totals(row, ca_weights, cx_weights):
    _, ca_selected, cx_selected = row
    return sum(ca_weights[name] for name in ca_selected), sum(cx_weights[name] for name in cx_selected)


def expected_gains(rows, ca_weights, cx_weights):
    _check(rows, ca_weights, cx_weights)
    gains = []
    for row in rows:
        ca, cx = totals(row, ca_weights, cx_weights)
        if not 0 <= cx < ca:
            raise EquationError(f"code {row[0]} has Cx = {float(cx)} Cu outside 0 to Ca = {float(ca)} Cu")
        gains.append(gain_db(ca, cx))
    return gains


# CLOCK

def phases(index):
    start = index * PERIOD_PS
    half = PERIOD_PS // 2
    return {
        "phi1": (start + GAP_PS, start + half - GAP_PS),
        "phi1e": (start + GAP_PS, start + half - GAP_PS - EARLY_PS),
        "phi2": (start + half + GAP_PS, start + PERIOD_PS - GAP_PS),
        "cycle": (start, start + PERIOD_PS),
    }


def sample_time(index):
    return phases(index)["phi2"][1] - EDGE_PS


def _merge(windows):
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    return merged


def _pwl(windows):
    points = [(0, 0)]
    for start, stop in _merge(windows):
        if start <= 0:
            points = [(0, 1)]
        else:
            points += [(start, 0), (start + EDGE_PS, 1)]
        points += [(stop, 1), (stop + EDGE_PS, 0)]
    pairs = [f"{time}p {level}" for time, level in points]
    lines = ["+ " + " ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
    return "\n".join(["PWL(", *lines, "+ )"])


# DECK

def deck(rows, ca_weights, cx_weights):
    _check(rows, ca_weights, cx_weights)
    cycles = [phases(index) for index in range(len(rows))]

    def windows(phase, selected=None):
        if selected is None:
            return [cycle[phase] for cycle in cycles]
        return [cycle[phase] for cycle, on in zip(cycles, selected) if on]

    lines = [f"clindb gain equation check, {len(rows)} codes",
             f".model swideal sw vt=0.5 vh=0 ron={RON:g} roff={ROFF:g}",
             f".options {OPTIONS}",
             "",
             "* SOURCES",
             f"vcm vcm 0 {VCM:g}",
             f"vcmx vcmx 0 {VCMX:g}",
             f"vinp inp 0 {VCM + VIN / 2:g}",
             f"vinn inn 0 {VCM - VIN / 2:g}",
             ""]

    # Each output is driven through 1 Mohm. With the array as its load this
    # sets a dominant pole well below the switch poles, so the loop settles
    # cleanly, and it lets the phase 1 reset switch pull the output to vcm.
    lines += ["* AMPLIFIER",
              f"eampp outp_drive vcm xn xp {AMP_GAIN / 2:g}",
              f"eampn outn_drive vcm xp xn {AMP_GAIN / 2:g}",
              f"routp outp_drive outp {AMP_ROUT:g}",
              f"routn outn_drive outn {AMP_ROUT:g}",
              ""]

    switches = []
    for half in HALVES:
        switches.append((f"x{half}_cm", f"x{half}", "vcmx", windows("phi1e")))
        switches.append((f"out{half}_cm", f"out{half}", "vcm", windows("phi1")))

    lines.append("* ARRAY")
    for half in HALVES:
        for weights, column, output in ((ca_weights, 1, half), (cx_weights, 2, OPPOSITE[half])):
            for name, weight in weights.items():
                bottom = f"{name}{half}"
                selected = [name in row[column] for row in rows]
                lines.append(f"c{bottom} x{half} {bottom} {float(weight) * CU:.12e}")
                switches += [
                    (f"{bottom}_in", bottom, f"in{half}", windows("phi1", selected)),
                    (f"{bottom}_out", bottom, f"out{output}", windows("phi2", selected)),
                    (f"{bottom}_cm", bottom, "vcm", windows("cycle", [not on for on in selected])),
                ]
    lines.append("")

    lines.append("* SWITCHES")
    lines += [f"s{name} {plus} {minus} k_{name} 0 swideal" for name, plus, minus, _ in switches]
    lines.append("")

    lines.append("* SWITCH CONTROLS")
    lines += [f"vk_{name} k_{name} 0 {_pwl(closed)}" for name, _, _, closed in switches]
    lines.append("")

    lines += [".control",
              "set num_threads=1",
              f"tran {STEP_PS}p {len(rows) * PERIOD_PS}p",
              "let vod = v(outp) - v(outn)",
              "let vid = v(inp) - v(inn)"]
    for index, (code, _, _) in enumerate(rows):
        lines += [f"meas tran vout_c{code} find vod at={sample_time(index)}p",
                  f"meas tran vin_c{code} find vid at={sample_time(index)}p"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT

def parse(text, codes):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if _TROUBLE.search(line):
            raise EquationError(f"ngspice reports on line {number}: {line}")
        if not _MEASURED.match(line):
            continue
        match = _VALUE.match(line)
        if match is None:
            raise EquationError(f"unparsed measurement on line {number}: {line}")
        kind, code, value = match.group(1), int(match.group(2)), float(match.group(3))
        if (kind, code) in found:
            raise EquationError(f"{kind} of code {code} is reported twice")
        found[(kind, code)] = value

    extra = sorted({code for _, code in found} - set(codes))
    if extra:
        raise EquationError(f"measurements of codes outside the table: {extra}")

    gains = []
    for code in codes:
        for kind in ("vout", "vin"):
            if (kind, code) not in found:
                raise EquationError(f"no {kind} measurement of code {code}")
        output, source = found[("vout", code)], found[("vin", code)]
        if not (math.isfinite(output) and math.isfinite(source)) or output * source <= 0:
            raise EquationError(f"code {code} has {output} V out for {source} V in")
        gains.append(20.0 * math.log10(output / source))
    return gains


def run(rows, ca_weights, cx_weights, folder, ngspice="ngspice", timeout=TIMEOUT_S):
    log = spice.run_batch(deck(rows, ca_weights, cx_weights), DECK, folder, EquationError, ngspice, timeout, LOG)
    return parse(log.read_text(), [row[0] for row in rows])


# COMPARISON

def compare(measured, expected, tolerance_db=TOLERANCE_DB, codes=None):
    measured, expected = list(measured), list(expected)
    if len(measured) != len(expected):
        raise EquationError(f"{len(measured)} measured gains against {len(expected)} expected")
    if not measured:
        raise EquationError("no gains to compare")
    codes = list(range(len(measured))) if codes is None else list(codes)
    if len(codes) != len(measured):
        raise EquationError(f"{len(codes)} codes for {len(measured)} gains")

    worst = None
    for code, got, want in zip(codes, measured, expected):
        if not (math.isfinite(got) and math.isfinite(want)):
            raise EquationError(f"code {code} has a gain that is not finite")
        if worst is None or abs(got - want) > abs(worst[1]):
            worst = (code, got - want)
    return Comparison(worst[0], worst[1], tolerance_db)
