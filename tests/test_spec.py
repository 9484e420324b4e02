from pathlib import Path

import pytest

from clindb import spec as specs
from clindb.caps import CodePlan, DigitPlan

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FINE = ROOT / "specs" / "vga_fine.toml"


def base():
    return specs.read_file(FINE)


def test_release_spec():
    spec = specs.load(FINE)
    assert (spec.span_db, spec.step_db, spec.swing_vpp_diff, spec.rate_hz, spec.supply_v) == (6.0, 0.035, 2.0, 8e6, 3.3)
    assert (spec.kit, spec.unit_um, spec.cx_array) == ("sky130A", 5.0, "terminated")
    assert (spec.ca0, spec.ends, spec.fixed_split) == (None, None, False)
    assert isinstance(specs.plan_for(spec), CodePlan)


def test_eight_bit_spec():
    spec = specs.load(ROOT / "specs" / "esscirc_8bit.toml")
    plan = specs.plan_for(spec)
    assert isinstance(plan, DigitPlan)
    assert (spec.ca0, spec.ca1, spec.ca2, spec.ends) == (24, 0, 0, None)


def test_flags_override_the_file():
    spec = specs.load(FINE, {"span_db": 5.0, "step_db": None, "supply_v": 3.0})
    assert (spec.span_db, spec.step_db, spec.supply_v) == (5.0, 0.035, 3.0)


def test_flags_fill_a_file_with_the_kit_only():
    flags = {"span_db": 6.0, "step_db": 0.035, "swing_vpp_diff": 2.0, "rate_hz": 8e6, "supply_v": 3.3}
    spec = specs.load(CASES / "spec_flags_only.toml", flags)
    assert spec.unit_um == specs.DEFAULT_UNIT_UM
    assert spec.ca0 is None


def test_missing_key():
    with pytest.raises(specs.SpecError, match="span_db missing"):
        specs.load(CASES / "spec_flags_only.toml")


# LIMITS

@pytest.mark.parametrize("changes, message", [
    ({"span_db": 0.0}, "span must be above 0 dB"),
    ({"span_db": -1.0}, "span must be above 0 dB"),
    ({"step_db": 0.0}, "step must lie between"),
    ({"step_db": -0.035}, "step must lie between"),
    ({"step_db": 6.0}, "step must lie between"),
    ({"step_db": 7.0}, "step must lie between"),
    ({"swing_vpp_diff": 3.3 + 1e-9}, "exceeds the 3.3 V supply"),
    ({"swing_vpp_diff": 0.0}, "swing_vpp_diff must be above 0"),
    ({"supply_v": 0.0}, "supply_v must be above 0"),
    ({"rate_hz": 0.0}, "rate_hz must be above 0"),
    ({"unit_um": 0.0}, "unit_um must be above 0"),
    ({"span_db": float("nan")}, "must be finite"),
    ({"step_db": float("inf")}, "must be finite"),
    ({"span_db": "6"}, "must be a number"),
    ({"rate_hz": True}, "must be a number"),
    ({"kit": 130}, "kit .* must be a name"),
    ({"cx_array": "thermometer"}, "cx_array"),
    ({"ca1": 0.3}, "not a whole number of 1/8 Cu steps"),
    ({"ca2": -0.5}, "not a whole number"),
    ({"ca0": 0}, "ca0 .* must be above 0 Cu"),
    ({"ca0": 21.375}, "must exceed Cx at the top code"),
    ({"ca1": 0.25}, "needs ca0"),
    ({"ca0": 64, "ca1": 0.25, "ca2": 0.5}, "needs ca0, ca1, ca2 and ends"),
    ({"ca0": 64, "ends": [118, 135, 170]}, "needs ca0, ca1, ca2 and ends"),
    ({"ca0": 64, "ca1": 0.25, "ca2": 0.5, "ends": [118, 135]}, "three codes"),
    ({"ca0": 64, "ca1": 0.25, "ca2": 0.5, "ends": [118, 135, "170"]}, "three codes"),
    ({"ca0": 64, "ca1": 0.25, "ca2": 0.5, "ends": [135, 118, 170]}, "rise from code 0"),
    ({"ca0": 64, "ca1": 0.25, "ca2": 0.5, "ends": [-1, 118, 170]}, "rise from code 0"),
    ({"ca0": 64, "ca1": 0.25, "ca2": 0.5, "ends": [118, 135, 172]}, "past the last code 171"),
    ({"step_db": 5.9}, "gives 1 codes, and the weighted array realises 2 to 255"),
    ({"cx_array": "digits"}, "octal digits"),
])
def test_bad_value(changes, message):
    data = base() | changes
    with pytest.raises(specs.SpecError, match=message):
        specs.validate(data, "case")


@pytest.mark.parametrize("changes", [
    {"swing_vpp_diff": 3.3},
    {"step_db": 0.0351},
    {"ca0": 21.5},
    {"ca0": 64, "ca1": 0.25, "ca2": 0.5, "ends": [118, 135, 171]},
    {"ca0": 64, "ca1": 0, "ca2": 0},
])
def test_value_just_inside_a_limit(changes):
    specs.validate(base() | changes, "case")


def test_step_just_below_the_span_passes_the_limit_but_not_the_array():
    with pytest.raises(specs.SpecError, match="gives 1 codes"):
        specs.validate(base() | {"step_db": 5.999}, "case")


# FILES AND KIT

def test_missing_file():
    with pytest.raises(specs.SpecError, match="not found"):
        specs.load(CASES / "no_such_spec.toml")


def test_folder_as_spec_file():
    with pytest.raises(specs.SpecError, match="cannot read"):
        specs.load(CASES)


def test_garbled_file():
    with pytest.raises(specs.SpecError, match="cannot parse .*spec_garbled.toml"):
        specs.load(CASES / "spec_garbled.toml")


def test_unknown_key():
    with pytest.raises(specs.SpecError, match="unknown key 'gain_step_db'"):
        specs.load(CASES / "spec_unknown_key.toml")


def test_wrong_kit():
    with pytest.raises(specs.SpecError, match="kit nokit not found under"):
        specs.load(CASES / "spec_nokit.toml")


@pytest.mark.parametrize("kit", ["", "..", "sky130A/../sky130A"])
def test_kit_that_is_not_a_folder_name(kit):
    with pytest.raises(specs.SpecError, match="not a folder name"):
        specs.validate(base() | {"kit": kit}, "case")


def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(specs.SpecError, match="PDK_ROOT is not set"):
        specs.load(FINE)
