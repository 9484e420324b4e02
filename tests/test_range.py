import itertools
from fractions import Fraction
from pathlib import Path

import pytest

from clindb import caps
from clindb.cli import main

FILES = ["codes.csv", "report.json", "report.md"]
SPANS = (0.5, 2.0, 6.0, 18.0)
STEPS = (0.01, 0.035, 0.1, 0.5)
SWINGS = (0.5, 2.0, 4.0)
RATES = (1e6, 8e6, 50e6)


def size(capsys, out, span, step, swing=2.0, rate=8e6):
    status = main(["size", "--span", str(span), "--step", str(step), "--swing", str(swing), "--rate", str(rate),
                   "--out", str(out)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def assert_sized(out, status, stderr):
    assert (status, stderr) == (0, "")
    assert sorted(path.name for path in Path(out).iterdir()) == FILES


def assert_refused(out, status, stdout, stderr, message=None):
    assert status != 0 and stdout == ""
    assert stderr.startswith("clindb: error: ") and stderr.count("\n") == 1 and stderr.endswith("\n")
    assert not Path(out).exists()
    if message:
        assert message in stderr


# GRID OF INPUTS

@pytest.mark.parametrize("span, step, swing, rate", list(itertools.product(SPANS, STEPS, SWINGS, RATES)))
def test_every_input_sizes_or_ends_in_one_line(capsys, tmp_path, span, step, swing, rate):
    out = tmp_path / "size"
    status, stdout, stderr = size(capsys, out, span, step, swing, rate)
    if status == 0:
        assert_sized(out, status, stderr)
    else:
        assert_refused(out, status, stdout, stderr)


# CODE COUNT LIMITS

@pytest.mark.parametrize("span, step, codes", [(1.0, 0.6, 2), (2.55, 0.01, 255), (12.75, 0.05, 255)])
def test_code_count_just_inside(capsys, tmp_path, span, step, codes):
    assert caps.CodePlan(span, step).codes == codes
    status, _, stderr = size(capsys, tmp_path / "size", span, step)
    assert_sized(tmp_path / "size", status, stderr)


@pytest.mark.parametrize("span, step, codes", [(1.0, 0.7, 1), (2.56, 0.01, 256), (12.8, 0.05, 256)])
def test_code_count_just_past(capsys, tmp_path, span, step, codes):
    status, stdout, stderr = size(capsys, tmp_path / "size", span, step)
    assert_refused(tmp_path / "size", status, stdout, stderr,
                   f"gives {codes} codes, and the weighted array realises 2 to 255")
    assert status == 2


def test_termination_appears_at_128_codes(capsys, tmp_path):
    below, at = caps.CodePlan(6.35, 0.05), caps.CodePlan(6.4, 0.05)
    assert (below.codes, at.codes) == (127, 128)
    assert list(below.weights()) == [f"b{i}" for i in range(7)]
    assert at.weights()["b7"] == Fraction(1, 8)
    for span in (6.35, 6.4):
        status, _, stderr = size(capsys, tmp_path / str(span), span, 0.05)
        assert_sized(tmp_path / str(span), status, stderr)


def test_short_arrays_draw_only_the_bits_they_use():
    plan = caps.CodePlan(0.5, 0.01)
    assert plan.codes == 50
    assert list(plan.weights()) == [f"b{i}" for i in range(6)]
    assert [plan.cx(code) for code in (0, 1, 49, 50)] == [0, Fraction(1, 8), Fraction(49, 8), Fraction(50, 8)]
    assert all(len(bits) == 6 for _, bits, _ in plan.table())


def test_top_carry_when_the_termination_enters_alone():
    plan = caps.CodePlan(6.4, 0.05)
    errors = caps.carry_errors(plan, 30, 0.001)
    assert caps.top_carry(plan, errors) is None
    plan = caps.CodePlan(6.45, 0.05)
    assert caps.top_carry(plan, caps.carry_errors(plan, 30, 0.001)).code == 127


# SPLIT RESOLUTION

def test_wide_span_in_few_steps_cannot_reach_the_span(capsys, tmp_path):
    # Ca moves in Cu/8 steps of about 0.11 dB of span here, so no split lands within 0.05 dB
    status, stdout, stderr = size(capsys, tmp_path / "size", 9.0, 0.2)
    assert_refused(tmp_path / "size", status, stdout, stderr, "no split meets a smallest step of 0.25 LSB")
    status, _, stderr = size(capsys, tmp_path / "twice", 9.0, 0.1)
    assert_sized(tmp_path / "twice", status, stderr)
