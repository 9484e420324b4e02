import math
import os
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .caps import STEP_CU, CodePlan, DigitPlan

DEFAULT_SPEC = Path("specs") / "vga_fine.toml"

REQUIRED = ("span_db", "step_db", "swing_vpp_diff", "rate_hz", "supply_v", "kit")
NUMBERS = ("span_db", "step_db", "swing_vpp_diff", "rate_hz", "supply_v", "unit_um")
SPLIT = ("ca0", "ca1", "ca2")
KNOWN = REQUIRED + ("unit_um", "cx_array", "ends") + SPLIT

ARRAYS = {"terminated": CodePlan, "digits": DigitPlan}
DEFAULT_UNIT_UM = 5.0


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    span_db: float
    step_db: float
    swing_vpp_diff: float
    rate_hz: float
    supply_v: float
    kit: str
    unit_um: float
    cx_array: str
    ca0: Fraction | None           # None lets the search choose the split
    ca1: Fraction
    ca2: Fraction
    ends: tuple | None
    kit_dir: Path
    source: str

    @property
    def fixed_split(self):
        return self.ca0 is not None


# READING

def read_file(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"spec file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"cannot parse {path}: {error}") from None
    except OSError as error:
        raise SpecError(f"cannot read spec file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpecError(f"cannot parse {path}: not UTF-8 text") from None
    return data


def load(path=DEFAULT_SPEC, overrides=None):
    data = read_file(path)
    for key, value in (overrides or {}).items():
        if value is not None:
            data[key] = value
    return validate(data, str(path))


# VALIDATION

def _number(data, key, source):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{key} in {source} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise SpecError(f"{key} in {source} must be finite, got {value}")
    return float(value)


def _weight(data, key, source):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{key} in {source} must be a number of Cu, got {value!r}")
    weight = Fraction(str(value))
    if weight < 0 or (weight / STEP_CU).denominator != 1:
        raise SpecError(f"{key} of {value} Cu in {source} is not a whole number of {STEP_CU} Cu steps")
    return weight


def check_kit(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError("PDK_ROOT is not set")
    if not kit or kit in (".", "..") or "/" in kit or "\\" in kit:
        raise SpecError(f"kit name {kit!r} is not a folder name")
    if not (Path(root) / kit).is_dir():
        raise SpecError(f"kit {kit} not found under {root}")
    return Path(root) / kit


def validate(data, source="flags"):
    for key in data:
        if key not in KNOWN:
            raise SpecError(f"unknown key '{key}' in {source}")
    for key in REQUIRED:
        if key not in data:
            raise SpecError(f"{key} missing from {source}")
    numbers = {key: _number(data, key, source) for key in NUMBERS if key in data}

    span, step = numbers["span_db"], numbers["step_db"]
    if span <= 0:
        raise SpecError(f"span must be above 0 dB, got {span:g} dB")
    if step <= 0 or step >= span:
        raise SpecError(f"step must lie between 0 dB and the span of {span:g} dB, got {step:g} dB")
    for key, unit in (("supply_v", "V"), ("swing_vpp_diff", "V"), ("rate_hz", "Hz"), ("unit_um", "um")):
        if key in numbers and numbers[key] <= 0:
            raise SpecError(f"{key} must be above 0 {unit}, got {numbers[key]:g} {unit}")
    if numbers["swing_vpp_diff"] > numbers["supply_v"]:
        raise SpecError(f"swing of {numbers['swing_vpp_diff']:g} V exceeds the {numbers['supply_v']:g} V supply")

    kit = data["kit"]
    if not isinstance(kit, str):
        raise SpecError(f"kit in {source} must be a name, got {kit!r}")
    kit_dir = check_kit(kit)

    array = data.get("cx_array", "terminated")
    if array not in ARRAYS:
        raise SpecError(f"cx_array in {source} must be one of {', '.join(ARRAYS)}, got {array!r}")

    split = {key: _weight(data, key, source) for key in SPLIT if key in data}
    if split.get("ca0") == 0:
        raise SpecError(f"ca0 in {source} must be above 0 Cu")
    ends = _ends(data, source)
    if split and "ca0" not in split:
        raise SpecError(f"a fixed split in {source} needs ca0")
    if (ends is not None or split.get("ca1") or split.get("ca2")) and not (set(split) == set(SPLIT) and ends):
        raise SpecError(f"a piecewise split in {source} needs ca0, ca1, ca2 and ends")

    spec = Spec(span, step, numbers["swing_vpp_diff"], numbers["rate_hz"], numbers["supply_v"], kit,
                numbers.get("unit_um", DEFAULT_UNIT_UM), array, split.get("ca0"),
                split.get("ca1", Fraction(0)), split.get("ca2", Fraction(0)), ends, kit_dir, source)
    plan_for(spec)
    return spec


def _ends(data, source):
    if "ends" not in data:
        return None
    value = data["ends"]
    if (not isinstance(value, list) or len(value) != 3
            or any(isinstance(end, bool) or not isinstance(end, int) for end in value)):
        raise SpecError(f"ends in {source} must be three codes, got {value!r}")
    if value != sorted(value) or value[0] < 0:
        raise SpecError(f"ends in {source} must rise from code 0, got {value}")
    return tuple(value)


def plan_for(spec):
    try:
        plan = ARRAYS[spec.cx_array](spec.span_db, spec.step_db)
    except ValueError as error:
        raise SpecError(str(error)) from None
    if spec.ca0 is not None and spec.ca0 <= plan.cx_max:
        raise SpecError(f"ca0 of {float(spec.ca0):g} Cu must exceed Cx at the top code ({float(plan.cx_max):g} Cu)")
    if spec.ends is not None and spec.ends[-1] > plan.codes:
        raise SpecError(f"range end {spec.ends[-1]} lies past the last code {plan.codes}")
    return plan
