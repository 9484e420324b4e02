import math
import time
from fractions import Fraction
from pathlib import Path

import pytest

from clindb import equation
from clindb.caps import CodePlan
from clindb.equation import EquationError

CASES = Path(__file__).parent / "cases" / "equation"
CA_WEIGHTS = {"ca0": Fraction(64), "ca1": Fraction(1, 4), "ca2": Fraction(1, 2)}
RANGE_ENDS = (118, 135, 170)
SPLIT_PARTS = (set(), {"ca1"}, {"ca2"}, {"ca1", "ca2"})
LOG_CODES = [0, 128, 171]


def design():
    plan = CodePlan(6.0, 0.035)
    names = list(plan.weights())
    rows = []
    for code, bits, _ in plan.table():
        parts = SPLIT_PARTS[sum(code > end for end in RANGE_ENDS)]
        rows.append((code, {"ca0"} | parts, {name for name, bit in zip(names, bits) if bit}))
    return rows, plan.weights()


def fake_ngspice(folder, body):
    script = folder / "bin" / "nokit-ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(script)


# EQUATION

def test_expected_gain_by_hand():
    rows, cx_weights = design()
    gains = equation.expected_gains(rows, CA_WEIGHTS, cx_weights)
    assert equation.totals(rows[171], CA_WEIGHTS, cx_weights) == (Fraction("64.75"), Fraction("21.375"))
    assert gains[171] == pytest.approx(5.957795, abs=1e-6)  # 86.125 / 43.375
    assert gains[0] == 0.0
    assert len(gains) == 172


def test_range_ends_switch_the_split():
    rows, _ = design()
    assert [rows[code][1] for code in (118, 119, 135, 136, 170, 171)] == [
        {"ca0"}, {"ca0", "ca1"}, {"ca0", "ca1"}, {"ca0", "ca2"}, {"ca0", "ca2"}, {"ca0", "ca1", "ca2"}]


def test_deck_has_a_control_per_switch_and_a_measurement_per_code():
    rows, cx_weights = design()
    text = equation.deck(rows[:4], CA_WEIGHTS, cx_weights)
    lines = text.splitlines()
    switches = [line.split()[0] for line in lines if line.endswith(" swideal")]
    assert lines[0].startswith("clindb gain equation check")
    assert "set num_threads=1" in lines
    assert len(switches) == 2 * (3 * 11 + 2)
    assert sorted(line.split()[0] for line in lines if line.startswith("vk_")) == sorted(f"vk_{s[1:]}" for s in switches)
    assert [line.split()[2] for line in lines if line.startswith("meas")] == [
        "vout_c0", "vin_c0", "vout_c1", "vin_c1", "vout_c2", "vin_c2", "vout_c3", "vin_c3"]


# NGSPICE

@pytest.mark.slow
def test_every_code_matches_the_equation(tmp_path):
    rows, cx_weights = design()
    start = time.monotonic()
    measured = equation.run(rows, CA_WEIGHTS, cx_weights, tmp_path)
    seconds = time.monotonic() - start
    expected = equation.expected_gains(rows, CA_WEIGHTS, cx_weights)
    result = equation.compare(measured, expected, codes=[row[0] for row in rows])
    print(f"{result.summary()}, ngspice {seconds:.1f} s")
    assert len(measured) == 172
    assert result.passed, result.summary()


@pytest.mark.slow
def test_short_top_bit_is_caught(tmp_path):
    rows, cx_weights = design()
    drawn = dict(cx_weights, b7=Fraction(9, 2))
    measured = equation.run(rows, CA_WEIGHTS, drawn, tmp_path)
    expected = equation.expected_gains(rows, CA_WEIGHTS, cx_weights)
    differences = [got - want for got, want in zip(measured, expected)]
    print(f"b7 drawn 4.5 Cu: smallest error from code 128 up {min(abs(d) for d in differences[128:]):.3f} dB")
    assert all(abs(difference) > 0.001 for difference in differences[128:])
    assert all(abs(difference) <= 0.001 for difference in differences[:128])
    assert not equation.compare(measured, expected).passed


def test_missing_ngspice_fails(tmp_path):
    rows, cx_weights = design()
    with pytest.raises(EquationError, match="nokit-ngspice not found on PATH"):
        equation.run(rows[:2], CA_WEIGHTS, cx_weights, tmp_path, ngspice="nokit-ngspice")


def test_ngspice_off_path_fails(tmp_path, monkeypatch):
    rows, cx_weights = design()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EquationError, match="ngspice not found on PATH"):
        equation.run(rows[:2], CA_WEIGHTS, cx_weights, tmp_path)


def test_ngspice_exit_code_fails(tmp_path):
    rows, cx_weights = design()
    program = fake_ngspice(tmp_path, "exit 3")
    with pytest.raises(EquationError, match="exited with 3"):
        equation.run(rows[:2], CA_WEIGHTS, cx_weights, tmp_path / "run", ngspice=program)


def test_ngspice_time_out_fails(tmp_path):
    rows, cx_weights = design()
    program = fake_ngspice(tmp_path, "exec sleep 5")
    with pytest.raises(EquationError, match="did not finish"):
        equation.run(rows[:2], CA_WEIGHTS, cx_weights, tmp_path / "run", ngspice=program, timeout=0.2)


# LOG

def test_log_gives_one_gain_per_code():
    gains = equation.parse((CASES / "three_codes.txt").read_text(), LOG_CODES)
    assert gains == pytest.approx([0.0, 4.418955, 5.957795], abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "unparsed measurement on line 53"),
    ("missing_code.txt", "no vout measurement of code 171"),
    ("failed_measure.txt", "ngspice reports on line 56"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(EquationError, match=message):
        equation.parse((CASES / name).read_text(), LOG_CODES)


def test_log_with_an_extra_code_fails():
    with pytest.raises(EquationError, match="outside the table"):
        equation.parse((CASES / "three_codes.txt").read_text(), LOG_CODES[:2])


# COMPARISON

@pytest.mark.parametrize("difference, passed", [(0.00101, False), (-0.00101, False), (0.00099, True)])
def test_tolerance_edge(difference, passed):
    result = equation.compare([4.0 + difference], [4.0])
    assert result.passed is passed
    assert result.difference_db == pytest.approx(difference, abs=1e-12)


@pytest.mark.parametrize("measured, code", [
    ([1.0, 2.0005, 2.998], 2),
    ([1.002, 1.9995, 3.0], 0),
    ([1.001, 2.0, 2.999], 0),
])
def test_worst_code(measured, code):
    result = equation.compare(measured, [1.0, 2.0, 3.0], codes=[10, 11, 12])
    assert result.code == code + 10
    assert abs(result.difference_db) == pytest.approx(max(abs(m - e) for m, e in zip(measured, [1.0, 2.0, 3.0])))


@pytest.mark.parametrize("measured, expected", [
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0, 2.0]),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, math.inf]),
])
def test_bad_comparison_raises(measured, expected):
    with pytest.raises(EquationError):
        equation.compare(measured, expected)
