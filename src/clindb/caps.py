import math
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

HALVES = ("p", "n")
FRACTION_CHAINS = (2, 4, 8)
STEP_CU = Fraction(1, 8)
BINARY_BITS = 7


def gain_ratio(span_db):
    return 10.0 ** (span_db / 20.0)


def x_for_span(span_db):
    ratio = gain_ratio(span_db)
    return (ratio - 1.0) / (ratio + 1.0)


def code_count(span_db, step_db):
    if span_db <= 0:
        raise ValueError(f"span must be above 0 dB, got {span_db}")
    if step_db <= 0 or step_db >= span_db:
        raise ValueError(f"step must lie between 0 and the span ({span_db} dB), got {step_db}")
    return int(round(span_db / step_db))


def branches_for(weight, counts=None):
    """Parallel branches for a weight in Cu, each a series chain of 1, 2, 4 or 8 units.

    counts maps a chain of 2, 4 or 8 to the units actually drawn in series
    for it, which the chain model picks to make up for the inner nodes.
    """
    weight = Fraction(weight)
    if weight < 0 or (weight / STEP_CU).denominator != 1:
        raise ValueError(f"weight {weight} Cu is not a multiple of {STEP_CU} Cu")
    whole = math.floor(weight)
    rest = weight - whole
    chains = []
    for length in FRACTION_CHAINS:
        if rest >= Fraction(1, length):
            chains.append(length if counts is None else counts[length])
            rest -= Fraction(1, length)
    return (1,) * whole + tuple(chains)


@dataclass(frozen=True)
class Element:
    name: str
    weight: Fraction
    branches: tuple

    @property
    def units(self):
        return sum(self.branches)


@dataclass(frozen=True)
class Unit:
    half: str
    element: str
    branch: int
    position: int
    chain: int
    top: str
    bottom: str

    @property
    def name(self):
        return f"{self.element}{self.half}_{self.branch}_{self.position}"


MIN_CODES = 2
MAX_CODES = 2 ** (BINARY_BITS + 1) - 1   # b7 of up to 2^7 steps


@dataclass
class CodePlan:
    """Binary bits of Cu/8 and, from code 128 on, the termination b7.

    Below 128 codes the termination is not needed and only the binary bits
    that the last code uses are drawn.
    """

    span_db: float
    step_db: float
    codes: int = field(init=False)

    def __post_init__(self):
        self.codes = code_count(self.span_db, self.step_db)
        if not MIN_CODES <= self.codes <= MAX_CODES:
            raise ValueError(f"a span of {self.span_db:g} dB in steps of {self.step_db:g} dB gives {self.codes} "
                             f"codes, and the weighted array realises {MIN_CODES} to {MAX_CODES}")

    @property
    def target_span_db(self):
        return self.span_db

    @property
    def terminated(self):
        return self.codes >= 2 ** BINARY_BITS

    @property
    def binary_bits(self):
        return min(BINARY_BITS, self.codes.bit_length())

    @property
    def top_weight_steps(self):
        return self.codes - (2 ** BINARY_BITS - 1)

    def weights(self):
        weights = {f"b{i}": STEP_CU * 2 ** i for i in range(self.binary_bits)}
        if self.terminated:
            weights[f"b{BINARY_BITS}"] = STEP_CU * self.top_weight_steps
        return weights

    def bits(self, code):
        if not 0 <= code <= self.codes:
            raise ValueError(f"code {code} outside 0 to {self.codes}")
        if code < 2 ** BINARY_BITS:
            return code, 0
        return code - self.top_weight_steps, 1

    def word(self, code):
        low, top = self.bits(code)
        return [low >> i & 1 for i in range(self.binary_bits)] + ([top] if self.terminated else [])

    def cx(self, code):
        return sum(weight for weight, bit in zip(self.weights().values(), self.word(code)) if bit)

    def table(self):
        return [(code, self.word(code), self.cx(code)) for code in range(self.codes + 1)]

    @property
    def cx_max(self):
        return self.cx(self.codes)

    def ca_exact(self, span_db=None):
        x = x_for_span(self.span_db if span_db is None else span_db)
        return float(self.cx_max) / x

    def ca_realisable(self, quantum=Fraction(1, 4)):
        exact = self.ca_exact()
        return Fraction(round(exact / quantum)) * quantum


@dataclass
class ArrayPlan:
    plan: CodePlan
    ca_parts: dict
    counts: dict | None = None     # chain length -> units drawn in series
    elements: list = field(init=False)

    def __post_init__(self):
        self.elements = []
        for name, weight in self.plan.weights().items():
            self.elements.append(Element(name, Fraction(weight), branches_for(weight, self.counts)))
        for name, weight in self.ca_parts.items():
            if weight:
                self.elements.append(Element(name, Fraction(weight), branches_for(weight, self.counts)))

    def element(self, name):
        return next(e for e in self.elements if e.name == name)

    @staticmethod
    def top_net(half):
        return f"x{half}"

    @staticmethod
    def bottom_net(element, half):
        return f"{element}{half}"

    def bottom_nets(self):
        return [self.bottom_net(e.name, h) for h in HALVES for e in self.elements]

    def ports(self):
        return ["xp", "xn"] + self.bottom_nets() + ["vss"]

    def units(self, half):
        units = []
        for element in self.elements:
            for branch, length in enumerate(element.branches):
                for position in range(length):
                    top = self.top_net(half) if position == 0 else f"{element.name}{half}_{branch}_{position}"
                    if position == length - 1:
                        bottom = self.bottom_net(element.name, half)
                    else:
                        bottom = f"{element.name}{half}_{branch}_{position + 1}"
                    units.append(Unit(half, element.name, branch, position, length, top, bottom))
        return units

    def unit_count(self):
        return sum(len(self.units(h)) for h in HALVES)

    def inner_nets(self):
        """Nets between the units of a chain, which no switch reaches."""
        ports = set(self.ports())
        return [unit.bottom for half in HALVES for unit in self.units(half) if unit.bottom not in ports]


def gain_db(ca, cx):
    ca, cx = float(ca), float(cx)
    return 20.0 * math.log10((ca + cx) / (ca - cx))


def gain_slope_cx(ca, cx):
    ca, cx = float(ca), float(cx)
    return 20.0 / math.log(10.0) * 2.0 * ca / (ca * ca - cx * cx)


def gain_slope_ca(ca, cx):
    ca, cx = float(ca), float(cx)
    return -20.0 / math.log(10.0) * 2.0 * cx / (ca * ca - cx * cx)


def endpoint_lsb_db(plan, ca):
    return (gain_db(ca, plan.cx_max) - gain_db(ca, 0)) / plan.codes


# EIGHT-BIT CASE OF THE ESSCIRC SLIDES

DIGIT_RADIX = 8
DIGIT_BITS = 3


@dataclass
class DigitPlan:
    """Cx = (n2a/8 + n2b) Cu with octal digits, as on the slide "Variable
    Capacitor" of "A Switched-Capacitor Variable Gain Amplifier for CCD Image
    Sensor Interface System".

    The stage spans one step of the coarse stage that follows it, so the last
    code is one step short of the span and Cx at the span belongs to code 0 of
    the next coarse setting. Each digit is built from three binary bits.
    """

    span_db: float
    step_db: float
    steps: int = field(init=False)
    digits: int = field(init=False)
    codes: int = field(init=False)

    def __post_init__(self):
        self.steps = code_count(self.span_db, self.step_db)
        digits = max(1, round(math.log(self.steps, DIGIT_RADIX)))
        if DIGIT_RADIX ** digits != self.steps:
            raise ValueError(f"{self.steps} steps do not fill whole octal digits (8 or 64 steps)")
        self.digits = digits
        self.codes = self.steps - 1

    @property
    def target_span_db(self):
        return self.span_db * self.codes / self.steps

    @property
    def bit_count(self):
        return DIGIT_BITS * self.digits

    def weights(self):
        return {f"b{i}": STEP_CU * 2 ** i for i in range(self.bit_count)}

    def digit_values(self, code):
        self.bits(code)
        return tuple(code // DIGIT_RADIX ** d % DIGIT_RADIX for d in range(self.digits))

    def bits(self, code):
        if not 0 <= code <= self.codes:
            raise ValueError(f"code {code} outside 0 to {self.codes}")
        return code

    def cx(self, code):
        word = self.bits(code)
        return sum(weight for i, weight in enumerate(self.weights().values()) if word >> i & 1)

    def table(self):
        return [(code, [code >> i & 1 for i in range(self.bit_count)], self.cx(code))
                for code in range(self.codes + 1)]

    @property
    def cx_max(self):
        return self.cx(self.codes)

    @property
    def cx_span(self):
        return STEP_CU * self.steps

    def ca_exact(self, span_db=None):
        x = x_for_span(self.span_db if span_db is None else span_db)
        return float(self.cx_span) / x

    def ca_realisable(self, quantum=Fraction(1, 4)):
        exact = self.ca_exact()
        return Fraction(round(exact / quantum)) * quantum


# MIM UNIT FROM THE KIT MODEL

MIM_MODEL_DIR = Path("libs.tech") / "combined" / "continuous"
MIM_CORNERS = ("nom", "high", "low")
MIM_SUBCKT = "sky130_fd_pr__cap_mim_m3_1"

# The kit's sky130.lib.spice sets corner_factor = 1 in every section, so each
# corner value is the nominal plus the listed offset.
CORNER_FACTOR = 1.0

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_CORNER_PARAM = re.compile(
    rf"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{{\s*({_NUMBER})\s*\+\s*corner_factor\s*\*\s*({_NUMBER})\s*\}}",
    re.IGNORECASE)
_MISMATCH_PARAM = re.compile(rf"^\+?\s*sw_mm_cmim\s*=\s*({_NUMBER})\b")

# Form of the cap_mim_m3_1 model that the unit and its sigma are computed from.
MIM_MODEL_TERMS = (
    "wc={w+sw_cap_mim_dw*1e6}",
    "lc={l+sw_cap_mim_dw*1e6}",
    "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}",
)


class KitError(ValueError):
    pass


def _read_kit_file(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"kit file {path} not found") from None
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None


@dataclass(frozen=True)
class MimCorner:
    corner: str
    area_cap: float  # F/um^2
    edge_growth: float  # m, added to W and L

    @property
    def edge_growth_um(self):
        return self.edge_growth * 1e6

    def effective_area(self, width_um, length_um):
        return (width_um + self.edge_growth_um) * (length_um + self.edge_growth_um)

    def capacitance(self, width_um, length_um):
        return self.area_cap * self.effective_area(width_um, length_um)


@dataclass(frozen=True)
class MimModel:
    corners: dict
    mismatch: float  # sw_mm_cmim, relative sigma times sqrt(um^2)
    sources: tuple

    def unit_sigma(self, width_um, length_um, corner="nom"):
        return self.mismatch / math.sqrt(self.corners[corner].effective_area(width_um, length_um))


def read_mim_corner(path, corner):
    values = {}
    for line in _read_kit_file(path).splitlines():
        if not re.match(r"^\.param\s+sw_cap_mim_(ca|dw)\b", line.strip(), re.IGNORECASE):
            continue
        match = _CORNER_PARAM.match(line.strip())
        if match is None:
            raise KitError(f"unparsed MIM parameter line in {path}: {line.strip()}")
        name, nominal, offset = match.groups()
        if name.lower() in values:
            raise KitError(f"{name} is defined twice in {path}")
        values[name.lower()] = float(nominal) + CORNER_FACTOR * float(offset)
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in values:
            raise KitError(f"{name} not found in {path}")
    if values["sw_cap_mim_ca"] <= 0:
        raise KitError(f"sw_cap_mim_ca in {path} is not positive")
    return MimCorner(corner, values["sw_cap_mim_ca"], values["sw_cap_mim_dw"])


def read_mim_mismatch(path):
    found = [match.group(1) for line in _read_kit_file(path).splitlines()
             if (match := _MISMATCH_PARAM.match(line.strip()))]
    if len(found) != 1:
        raise KitError(f"expected one sw_mm_cmim in {path}, found {len(found)}")
    value = float(found[0])
    if value <= 0:
        raise KitError(f"sw_mm_cmim in {path} is not positive")
    return value


def check_mim_model(path):
    text = _read_kit_file(path)
    match = re.search(rf"^\.subckt\s+{MIM_SUBCKT}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise KitError(f"subcircuit {MIM_SUBCKT} not found in {path}")
    body = re.sub(r"\s+", "", match.group(1).replace("\n+", " "))
    for term in MIM_MODEL_TERMS:
        if term not in body:
            raise KitError(f"{MIM_SUBCKT} in {path} lacks the expected term {term}")


def read_mim_model(kit_dir):
    folder = Path(kit_dir) / MIM_MODEL_DIR
    sources = []
    corners = {}
    for corner in MIM_CORNERS:
        path = folder / f"parameters_cap_{corner}.spice"
        corners[corner] = read_mim_corner(path, corner)
        sources.append(str(path))
    capacitors = folder / "models_capacitors.spice"
    check_mim_model(capacitors)
    global_params = folder / "models_global.spice"
    mismatch = read_mim_mismatch(global_params)
    sources += [str(capacitors), str(global_params)]
    return MimModel(corners, mismatch, tuple(sources))


# MISMATCH OF THE CARRIES

CARRY_LIMIT_LSB = 0.25
CARRY_SIGMAS = 3


def chain_variance(branches):
    """Variance of parallel series chains in units of one unit's variance.

    A chain of n units of Cu has C = Cu/n and dC/dCi = 1/n^2, so its n units
    add n/n^4 = 1/n^3.
    """
    return sum(Fraction(1, length ** 3) for length in branches)


@dataclass(frozen=True)
class CarryError:
    code: int  # step from code to code + 1
    entering: tuple
    leaving: tuple
    sigma_cu: float
    sigma_lsb: float

    @property
    def error_lsb(self):
        return CARRY_SIGMAS * self.sigma_lsb


def carry_errors(plan, ca, unit_sigma):
    """Sigma of every step where more than one bit changes, in Cu and in end-point LSB.

    unit_sigma is the relative sigma of one unit. The gain step is taken to
    first order in every unit, so the units held at both codes and the Ca units
    add their small share through the change of slope.
    """
    ca = Fraction(ca)
    names = list(plan.weights())
    variances = {name: chain_variance(branches_for(weight)) for name, weight in plan.weights().items()}
    ca_variance = chain_variance(branches_for(ca))
    lsb = endpoint_lsb_db(plan, ca)
    table = plan.table()

    errors = []
    for (code, bits, cx), (_, next_bits, next_cx) in zip(table, table[1:]):
        changed = [i for i in range(len(names)) if bits[i] != next_bits[i]]
        if len(changed) < 2:
            continue
        slope, next_slope = gain_slope_cx(ca, cx), gain_slope_cx(ca, next_cx)
        variance_cu = 0.0
        variance_db = float(ca_variance) * (gain_slope_ca(ca, next_cx) - gain_slope_ca(ca, cx)) ** 2
        for i, name in enumerate(names):
            share = next_bits[i] * next_slope - bits[i] * slope
            variance_db += float(variances[name]) * share ** 2
            if i in changed:
                variance_cu += float(variances[name])
        errors.append(CarryError(
            code,
            tuple(names[i] for i in changed if next_bits[i]),
            tuple(names[i] for i in changed if bits[i]),
            unit_sigma * math.sqrt(variance_cu),
            unit_sigma * math.sqrt(variance_db) / lsb,
        ))
    return errors


def worst_carry(errors):
    if not errors:
        raise ValueError("no carries to compare")
    return max(errors, key=lambda error: error.sigma_lsb)


def top_carry(plan, errors):
    """The carry at which the top weight first switches in.

    None when it first switches in alone, as b7 of 1/8 Cu does at 128 codes.
    """
    top = list(plan.weights())[-1]
    for code, bits, _ in plan.table():
        if bits[-1]:
            first = code - 1
            break
    else:
        raise ValueError(f"{top} never switches in")
    return next((error for error in errors if error.code == first), None)
