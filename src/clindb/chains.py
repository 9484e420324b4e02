import numbers
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from .caps import FRACTION_CHAINS, MIM_CORNERS, KitError, branches_for, read_mim_model
from .layout.array import EXT, PITCH_Y, PLATE, TAB_VIA_Y, UNIT

# EXTRACTION COEFFICIENTS

EXTRACT_STYLE = "ngspice"
DEFAULT_VARIANT = "()"
COEFFICIENTS = {
    "met3_area": ("defaultareacap", "allm3", "metal3"),         # aF/um^2
    "met3_perimeter": ("defaultperimeter", "allm3", "metal3"),  # aF/um
    "met4_area": ("defaultareacap", "allm4", "metal4"),         # aF/um^2
    "met4_perimeter": ("defaultperimeter", "allm4", "metal4"),  # aF/um
}

# The coefficients are taken as aF/um^2 and aF/um, which holds only for
# "units microns" with "cscale 1" in the style, so both lines are required.
REQUIRED_SETTINGS = {"units": "microns", "cscale": "1"}

_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


@dataclass(frozen=True)
class Coefficients:
    met3_area: float       # aF/um^2
    met3_perimeter: float  # aF/um
    met4_area: float       # aF/um^2
    met4_perimeter: float  # aF/um
    source: str


def tech_file(kit_dir):
    kit_dir = Path(kit_dir)
    return kit_dir / "libs.tech" / "magic" / f"{kit_dir.name}.tech"


def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"tech file {path} not found") from None
    except OSError as error:
        raise KitError(f"cannot read tech file {path}: {error.strerror}") from None

    # Magic continues a line that ends in a backslash.
    lines, pending = [], ""
    for line in text.splitlines():
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        lines.append(pending + line)
        pending = ""
    if pending:
        lines.append(pending)
    return lines


def _variant_list(text):
    return [name for name in re.split(r"[,\s]+", text.strip()) if name]


def _default_statements(path):
    """Statements of the ngspice extract style that apply to its default variant."""
    in_extract = False
    style = None
    active = True
    found_style = False
    statements = []
    for line in _logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not in_extract:
            in_extract = words == ["extract"]
            continue
        if words == ["end"]:
            break

        if words[0] == "style":
            style = words[1] if len(words) > 1 else None
            active = True
            if style == EXTRACT_STYLE:
                found_style = True
                if len(words) > 2 and (words[2] != "variants" or DEFAULT_VARIANT not in _variant_list(" ".join(words[3:]))):
                    raise KitError(f"extract style {EXTRACT_STYLE} in {path} has no default variant {DEFAULT_VARIANT}")
            continue
        if words[0] == "variants":
            variants = _variant_list(" ".join(words[1:]))
            active = variants == ["*"] or DEFAULT_VARIANT in variants
            continue
        if style == EXTRACT_STYLE and active:
            statements.append(words)

    if not in_extract:
        raise KitError(f"extract section not found in {path}")
    if not found_style:
        raise KitError(f"extract style {EXTRACT_STYLE} not found in {path}")
    return statements


def read_coefficients(path):
    statements = _default_statements(path)

    for keyword, expected in REQUIRED_SETTINGS.items():
        values = [words[1:] for words in statements if words[0] == keyword]
        if values != [[expected]]:
            raise KitError(f"expected one '{keyword} {expected}' in style {EXTRACT_STYLE} of {path}, found {values}")

    values = {}
    for name, (keyword, types, plane) in COEFFICIENTS.items():
        item = f"{keyword} {types} {plane}"
        lines = [words for words in statements if words[0] == keyword and len(words) > 1 and words[1] == types]
        if not lines:
            raise KitError(f"{item} not found in the default variant of {path}")
        if len(lines) > 1:
            raise KitError(f"{item} is defined {len(lines)} times in the default variant of {path}")
        words = lines[0]
        if len(words) != 4 or words[2] != plane or not _NUMBER.match(words[3]) or float(words[3]) <= 0:
            raise KitError(f"unparsed {keyword} {types} line in {path}: {' '.join(words)}")
        values[name] = float(words[3])
    return Coefficients(**values, source=str(path))


# INNER NODE OF A CHAIN

@dataclass(frozen=True)
class NodeGeometry:
    met3_area: float       # um^2, bottom plate and tab
    met3_perimeter: float  # um
    met4_area: float       # um^2, strap over the field between the units
    met4_perimeter: float  # um


def node_geometry(unit_um=UNIT):
    """Inner node of a chain of drawn units, which are UNIT wide unless the spec asks for another size."""
    plate = unit_um + 2 * PLATE
    tab_width = EXT[1] - EXT[0]
    tab_rise = EXT[2] - (UNIT + PLATE)
    gap = PITCH_Y - PLATE - EXT[2]
    if not (-PLATE < EXT[0] < EXT[1] < UNIT + PLATE and UNIT < TAB_VIA_Y < EXT[2] and tab_rise > 0 and gap > 0):
        raise RuntimeError("the drawn chain tab no longer has the shape the node model assumes")

    # The strap ends run on over met3 of the node and the top plate, so only
    # its two long sides are edges over the field. The top plate is not
    # counted because it lies over its own capm, which the MIM model holds.
    return NodeGeometry(
        met3_area=plate * plate + tab_width * tab_rise,
        met3_perimeter=4 * plate + 2 * tab_rise,
        met4_area=tab_width * gap,
        met4_perimeter=2 * gap,
    )


def plate_geometry(unit_um=UNIT):
    """Bottom plate and tab of a unit driven by a switch, without the chain strap."""
    node = node_geometry(unit_um)
    return NodeGeometry(node.met3_area, node.met3_perimeter, 0.0, 0.0)


def node_capacitance(coefficients, geometry=None):
    geometry = node_geometry() if geometry is None else geometry
    attofarads = (geometry.met3_area * coefficients.met3_area
                  + geometry.met3_perimeter * coefficients.met3_perimeter
                  + geometry.met4_area * coefficients.met4_area
                  + geometry.met4_perimeter * coefficients.met4_perimeter)
    return attofarads * 1e-18


# SERIES CHAIN

TIE = 1e-9  # relative to the target weight


def chain_weight(count, unit_f, node_f):
    if not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"chain count must be a whole number of at least 1, got {count}")
    if unit_f <= 0 or node_f < 0:
        raise ValueError(f"unit must be above 0 F and node at least 0 F, got {unit_f} and {node_f}")
    inner = count - 1
    if inner == 0:
        return float(unit_f)

    # nodal equations in units of unit_f
    matrix = np.zeros((inner, inner))
    np.fill_diagonal(matrix, 2.0 + node_f / unit_f)
    index = np.arange(inner - 1)
    matrix[index, index + 1] = -1.0
    matrix[index + 1, index] = -1.0
    drive = np.zeros(inner)
    drive[0] = 1.0
    voltages = np.linalg.solve(matrix, drive)
    return float(unit_f * voltages[-1])


def chain_length(fraction):
    fraction = Fraction(fraction)
    if fraction.numerator != 1 or fraction.denominator not in FRACTION_CHAINS:
        raise ValueError(f"fraction must be one of 1/2, 1/4 or 1/8, got {fraction}")
    return fraction.denominator


def choose_count(fraction, unit_f, node_f):
    """Units in series whose weight comes closest to fraction * unit_f.

    Errors within TIE of the target count as equal, and then the smaller
    count is kept because it has fewer floating nodes and less area.
    """
    length = chain_length(fraction)
    target = unit_f / length
    best, best_error = None, None
    for count in range(1, length + 1):
        error = abs(chain_weight(count, unit_f, node_f) - target)
        if best is None or error < best_error - TIE * target:
            best, best_error = count, error
    return best


def predicted_weight(target_cu, counts, unit_f, node_f):
    """Weight in Cu of whole units plus the chains that make up target_cu.

    counts maps the chain lengths 2, 4 and 8 to the units drawn in series.
    """
    weight = 0.0
    for length in branches_for(target_cu):
        if length == 1:
            weight += 1.0
        else:
            weight += chain_weight(counts[length], unit_f, node_f) / unit_f
    return weight


# MODEL PER MIM CORNER

@dataclass(frozen=True)
class ChainModel:
    corner: str
    unit: float   # F, one MIM unit
    node: float   # F, inner node to ground
    counts: dict  # chain length 2, 4, 8 -> units in series

    def weight(self, length):  # Cu
        return chain_weight(self.counts[length], self.unit, self.node) / self.unit

    def table(self):  # fraction -> (count, weight in Cu)
        return {Fraction(1, length): (count, self.weight(length)) for length, count in self.counts.items()}

    def predicted(self, target_cu):  # Cu
        return predicted_weight(target_cu, self.counts, self.unit, self.node)


def chain_models(kit_dir, unit_um=UNIT):
    """Chain models at every MIM corner, with the counts chosen at nom."""
    mim = read_mim_model(kit_dir)
    node = node_capacitance(read_coefficients(tech_file(kit_dir)), node_geometry(unit_um))
    nominal = mim.corners["nom"].capacitance(unit_um, unit_um)
    counts = {length: choose_count(Fraction(1, length), nominal, node) for length in FRACTION_CHAINS}
    return {corner: ChainModel(corner, mim.corners[corner].capacitance(unit_um, unit_um), node, dict(counts))
            for corner in MIM_CORNERS}
