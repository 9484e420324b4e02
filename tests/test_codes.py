import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clindb import codes, linearity, netlist, piecewise, sizing
from clindb import spec as specs
from clindb.codes import CodesError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "codes.py"
COMMITTED = ROOT / "benches" / "codes.sp"
TWO_CYCLE = ROOT / "tests" / "cases" / "codes_two_cycle.sp"
VIN = codes.VIN_DIFF_V
OFFSET_V = 0.013                   # output offset, taken off by the zero-input cycles
LAST = 171
START = codes.START_CYCLES


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


@pytest.fixture(scope="module")
def ideal(design):
    return [float(gain) for gain in piecewise.curve(design.plan, design.split)]


def straight(codes_count=LAST, span_db=6.0):
    return [float(gain) for gain in np.linspace(0.0, span_db, codes_count + 1)]


# SAMPLES FILES

def cycles(gains_db, start_output=lambda cycle: 0.1 * cycle, offset=lambda code: OFFSET_V):
    """(cycle, input, output) of every cycle of the plan, for a stage of the given gains and output offset."""
    rows = []
    for cycle, (code, level) in enumerate(codes.plan(len(gains_db) - 1)):
        if cycle < START:
            rows.append((cycle, level * VIN, float(start_output(cycle))))
        else:
            ratio = 10 ** (float(gains_db[code]) / 20)
            rows.append((cycle, level * VIN, offset(code) + level * VIN * ratio))
    return rows


def reference_cycles(gains_db, warmup_output=lambda cycle: 0.1 * cycle):
    rows = []
    for cycle in range(codes.WARMUP_CYCLES):
        rows.append((cycle, VIN if cycle % 2 == 0 else -VIN, float(warmup_output(cycle))))
    for code, gain in enumerate(gains_db):
        ratio = 10 ** (float(gain) / 20)
        first = codes.WARMUP_CYCLES + codes.CYCLES_PER_CODE * code
        rows.append((first, VIN, OFFSET_V + VIN * ratio))
        rows.append((first + 1, -VIN, OFFSET_V - VIN * ratio))
    return rows


def renumbered(rows):
    return [(cycle, input_v, output_v) for cycle, (_, input_v, output_v) in enumerate(rows)]


def samples_text(rows, last, late_ps=lambda cycle: (0, 0)):
    """Samples in the deck's own format, with every value at full precision.

    late_ps gives how far each cycle's input and output times fall after
    their instants.
    """
    lines = [f"codes = {last:.12e}"]
    for cycle, input_v, output_v in rows:
        read, held = (time + late for time, late in zip(codes.sample_times(cycle), late_ps(cycle)))
        lines += [f"cycle = {float(cycle):.12e}", f"input = {input_v!r}", f"input_time = {read * 1e-12:.12e}",
                  f"output = {output_v!r}", f"output_time = {held * 1e-12:.12e}"]
    return "\n".join(lines) + "\n"


def write_samples(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / codes.SAMPLES
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return folder


def run_main(capsys, folder):
    status = codes.main([str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def gains_of(rows, last):
    found, samples = codes.parse(samples_text(rows, last))
    assert found == last
    return codes.gains(samples, last)


def through_file(gains_db, **options):
    return gains_of(cycles(gains_db, **options), len(gains_db) - 1)


# PLAN

def test_plan_of_two_codes_by_hand():
    assert codes.plan(2) == [(0, 1), (0, -1)] * 4 + [(0, 1), (0, 0), (1, -1), (2, 1), (2, 0)]
    assert codes.cycle_count(2) == 13


def test_plan_of_every_code():
    plan = codes.plan(LAST)
    assert codes.cycle_count(LAST) == len(plan) == 190
    assert plan[:START] == [(0, 1 if cycle % 2 == 0 else -1) for cycle in range(START)]
    assert [code for code, level in plan[START:] if level] == list(range(LAST + 1))
    signs = [level for _, level in plan if level]
    assert signs == [1 if index % 2 == 0 else -1 for index in range(len(signs))]
    zero = [cycle for cycle, (_, level) in enumerate(plan) if level == 0]
    assert zero == [9, 30, 51, 72, 93, 114, 135, 156, 177, 189]
    assert [plan[cycle][0] for cycle in zero] == [0, 20, 40, 60, 80, 100, 120, 140, 160, 171]
    assert [plan[cycle - 1] for cycle in zero] == [(code, -1 if code % 2 else 1) for code in
                                                   (0, 20, 40, 60, 80, 100, 120, 140, 160, 171)]


@pytest.mark.parametrize("last, zero_codes", [(19, [0, 19]), (20, [0, 20]), (21, [0, 20, 21]), (40, [0, 20, 40])])
def test_last_code_has_one_zero_input_cycle(last, zero_codes):
    plan = codes.plan(last)
    assert [code for code, level in plan if level == 0] == zero_codes
    assert plan[-1] == (last, 0)
    assert codes.cycle_count(last) == START + last + 1 + len(zero_codes)


# ROUND TRIP

def test_ideal_curve_round_trip(ideal):
    assert len(ideal) == LAST + 1
    gains = through_file(ideal)
    assert gains == pytest.approx(ideal, abs=1e-12)
    expected = linearity.analyse(ideal, LAST)
    found = codes.figures(gains)
    assert found["span_db"] == pytest.approx(expected.span_db, abs=1e-9)
    assert found["step_min_db"] == pytest.approx(expected.step_min_db, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(expected.dnl_lsb, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(expected.inl_lsb, abs=1e-9)
    assert (found["step_min_code"], found["dnl_code"], found["inl_code"]) == (
        expected.step_min_code, expected.dnl_code, expected.inl_code)
    assert found["gain_first_db"] == pytest.approx(ideal[0], abs=1e-12)
    assert found["gain_last_db"] == pytest.approx(ideal[-1], abs=1e-12)


def test_hand_curve_round_trip():
    # 4 codes over 3 dB, so 1 LSB = 1 dB
    gains = through_file([-1.0, 0.7, 0.9, 2.0])
    found = codes.figures(gains)
    assert found["span_db"] == pytest.approx(3.0, abs=1e-9)
    assert found["step_min_db"] == pytest.approx(0.2, abs=1e-9) and found["step_min_code"] == 1
    assert found["dnl_lsb"] == pytest.approx(0.8, abs=1e-9) and found["dnl_code"] == 1
    assert found["dnl_min_lsb"] == pytest.approx(-0.8, abs=1e-9)
    assert found["dnl_max_lsb"] == pytest.approx(0.7, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0.7, abs=1e-9) and found["inl_code"] == 1


def test_report_prints_every_figure(tmp_path, ideal):
    folder = write_samples(tmp_path / "run", samples_text(cycles(ideal), LAST))
    lines = codes.report(folder)
    values = printed(lines)
    assert list(values) == list(codes.PRINTED)
    expected = linearity.analyse(ideal, LAST)
    assert values["span_db"] == pytest.approx(expected.span_db, rel=1e-5)
    assert values["inl_lsb"] == pytest.approx(expected.inl_lsb, rel=1e-5)
    assert values["dnl_code"] == expected.dnl_code


# OFFSET

@pytest.mark.parametrize("offset_v", [0.0, OFFSET_V, -OFFSET_V, 0.3])
def test_constant_offset_gives_the_gains_back(ideal, offset_v):
    assert through_file(ideal, offset=lambda code: offset_v) == pytest.approx(ideal, abs=1e-12)


@pytest.mark.parametrize("slope_v", [2e-4, -2e-4])
def test_offset_linear_in_code_is_taken_off(ideal, slope_v):
    gains = through_file(ideal, offset=lambda code: OFFSET_V + slope_v * code)
    assert gains == pytest.approx(ideal, abs=1e-12)

    # the same offset left in place moves the gains
    rows = cycles(ideal, offset=lambda code: OFFSET_V + slope_v * code)
    flat = [(cycle, input_v, OFFSET_V) if cycle >= START and input_v == 0 else (cycle, input_v, output_v)
            for cycle, input_v, output_v in rows]
    assert gains_of(flat, LAST)[100] != pytest.approx(ideal[100], abs=1e-3)


def test_offset_of_every_zero_cycle_is_interpolated(ideal):
    anchors = [0, 20, 40, 60, 80, 100, 120, 140, 160, 171]
    values = [OFFSET_V + 2e-3 * index * (-1) ** index for index in range(len(anchors))]
    gains = through_file(ideal, offset=lambda code: float(np.interp(code, anchors, values)))
    assert gains == pytest.approx(ideal, abs=1e-12)


@pytest.mark.parametrize("first_v, second_v, between_v", [(0.010, 0.030, 0.015), (0.030, 0.010, 0.025)])
def test_offset_between_two_zero_cycles_by_hand(first_v, second_v, between_v):
    # zero-input cycles of codes 20 and 40 at 30 and 51, code 25 at 35 with -Vin
    assert codes.plan(LAST)[30] == (20, 0) and codes.plan(LAST)[51] == (40, 0)
    assert codes.plan(LAST)[35] == (25, -1)
    gains = straight()
    rows = cycles(gains)
    rows[30] = (30, 0.0, first_v)
    rows[51] = (51, 0.0, second_v)
    rows[35] = (35, -VIN, -0.5)
    found = gains_of(rows, LAST)
    assert found[25] == pytest.approx(20 * np.log10((0.5 + between_v) / 0.45), abs=1e-12)
    assert found[0] == pytest.approx(gains[0], abs=1e-12)
    assert found[60:] == pytest.approx(gains[60:], abs=1e-12)
    assert found[20] != pytest.approx(gains[20], abs=1e-6) and found[40] != pytest.approx(gains[40], abs=1e-6)


@pytest.mark.parametrize("cycle, moved", [(9, range(0, 20)), (51, range(21, 60)), (189, range(161, 172))])
def test_zero_cycle_moves_only_the_codes_beside_it(ideal, cycle, moved):
    rows = cycles(ideal)
    rows[cycle] = (cycle, 0.0, OFFSET_V + 0.01)
    found = gains_of(rows, LAST)
    for code in range(LAST + 1):
        if code in moved:
            assert found[code] != pytest.approx(ideal[code], abs=1e-6), code
        else:
            assert found[code] == pytest.approx(ideal[code], abs=1e-12), code


# START

def test_start_is_discarded(ideal):
    clean = through_file(ideal)
    for garbage in (lambda cycle: 1e30, lambda cycle: -5.0 - cycle, lambda cycle: 0.0):
        assert through_file(ideal, start_output=garbage) == clean


def test_first_code_cycle_counts(ideal):
    rows = cycles(ideal)
    cycle, input_v, output_v = rows[START]
    assert codes.plan(LAST)[START] == (0, 1)
    rows[START] = (cycle, input_v, output_v + 0.01)
    gains = gains_of(rows, LAST)
    assert gains[0] != pytest.approx(ideal[0], abs=1e-6)
    assert gains[1:] == pytest.approx(ideal[1:], abs=1e-12)


# ZERO-INPUT CYCLES

@pytest.mark.parametrize("scale, passes", [(0.999, True), (-0.999, True), (1.001, False), (-1.001, False)])
def test_zero_cycle_input_against_its_tolerance(ideal, scale, passes):
    assert codes.ZERO_INPUT_TOLERANCE_V == 2e-5
    input_v = scale * codes.ZERO_INPUT_TOLERANCE_V
    rows = cycles(ideal)
    rows[30] = (30, input_v, rows[30][2])
    if passes:
        assert gains_of(rows, LAST) == pytest.approx(ideal, abs=1e-12)
    else:
        with pytest.raises(CodesError, match=re.escape(f"cycle 30 (code 20) read {input_v * 1e6:.2f} uV at the "
                                                       "input of a zero-input cycle, more than 20 uV")):
            gains_of(rows, LAST)


@pytest.mark.parametrize("cycle", [9, 51, 189])
def test_missing_zero_cycle_fails_on_the_count(ideal, cycle):
    rows = renumbered(cycles(ideal)[:cycle] + cycles(ideal)[cycle + 1:])
    with pytest.raises(CodesError, match=re.escape("the samples hold 189 cycles, expected cycles 0 to 189 (8 at the "
                                                   "start, one a code and the zero-input cycles)")):
        gains_of(rows, LAST)


# BAD SAMPLES

SHORT = [0.0, 0.05, 0.1]
CODE0, ZERO0, CODE1, CODE2, ZERO2 = 8, 9, 10, 11, 12    # cycles of codes.plan(2)


def short_lines():
    return samples_text(cycles(SHORT), 2).splitlines()


def edited(change):
    lines = short_lines()
    change(lines)
    return "\n".join(lines) + "\n"


def line_of(name, cycle):
    """Index of one record of a cycle in short_lines()."""
    return 1 + len(codes.FIELDS) * cycle + codes.FIELDS.index(name)


def set_line(name, cycle, value):
    def change(lines):
        lines[line_of(name, cycle)] = f"{name} = {value}"
    return change


def cycle_lines(cycle):
    return slice(line_of("cycle", cycle), line_of("cycle", cycle + 1))


def swap_cycles(first, second):
    def change(lines):
        one, two = cycle_lines(first), cycle_lines(second)
        lines[one], lines[two] = lines[two], lines[one]
    return change


def swap_lines(first, second):
    def change(lines):
        lines[first], lines[second] = lines[second], lines[first]
    return change


def swap_values(first, second):
    """Input and output of two cycles swapped, with their numbers and times kept."""
    def change(lines):
        for name in ("input", "output"):
            swap_lines(line_of(name, first), line_of(name, second))(lines)
    return change


def shifted(late_ps):
    return samples_text(cycles(SHORT), 2, late_ps)


def extra_cycle(lines):
    cycle = codes.cycle_count(2)
    read, held = codes.sample_times(cycle)
    lines += [f"cycle = {cycle}", f"input = {VIN}", f"input_time = {read * 1e-12:.12e}", "output = 0.5",
              f"output_time = {held * 1e-12:.12e}"]


BAD = {
    "empty": "",
    "blank": "\n  \n",
    "no_header": "\n".join(short_lines()[1:]) + "\n",
    "header_text": edited(lambda lines: lines.__setitem__(0, "codes = many")),
    "header_fraction": edited(lambda lines: lines.__setitem__(0, "codes = 2.5")),
    "header_one": edited(lambda lines: lines.__setitem__(0, "codes = 1")),
    "header_negative": edited(lambda lines: lines.__setitem__(0, "codes = -2")),
    "header_more_codes": edited(lambda lines: lines.__setitem__(0, "codes = 3")),
    "unparsed": edited(lambda lines: lines.insert(5, "Error: no such vector vod")),
    "unparsed_value": edited(set_line("output", 3, "0.5V")),
    "cycle_fraction": edited(set_line("cycle", ZERO0, "9.5")),
    "ends_in_cycle": edited(lambda lines: lines.pop()),
    "breaks_order": edited(lambda lines: lines.pop(line_of("output", 5))),
    "out_of_order": edited(swap_cycles(CODE1, CODE2)),
    "zero_out_of_order": edited(swap_cycles(CODE0, ZERO0)),
    "start_out_of_order": edited(swap_cycles(3, 4)),
    "truncated": "\n".join(short_lines()[:-2 * len(codes.FIELDS)]) + "\n",
    "cycle_missing": edited(lambda lines: lines.__delitem__(cycle_lines(5))),
    "zero_missing": edited(lambda lines: lines.__delitem__(cycle_lines(ZERO0))),
    "zero_missing_renumbered": samples_text(renumbered(cycles(SHORT)[:ZERO0] + cycles(SHORT)[ZERO0 + 1:]), 2),
    "zero_before_its_code": edited(swap_values(CODE0, ZERO0)),
    "input_sign_minus": edited(set_line("input", CODE1, VIN)),
    "input_sign_plus": edited(set_line("input", CODE2, -VIN)),
    "input_size": edited(set_line("input", CODE1, -0.4)),
    "zero_reads_signal": edited(set_line("input", ZERO0, VIN)),
    "signal_reads_zero": edited(set_line("input", CODE2, 0.0)),
    "output_nan": edited(set_line("output", CODE2, "nan")),
    "output_infinite": edited(set_line("output", CODE2, "1e999")),
    "zero_output_infinite": edited(set_line("output", ZERO2, "-1e999")),
    "gain_negative": edited(set_line("output", CODE1, OFFSET_V + 1.0)),
    "gain_zero": edited(set_line("output", CODE2, OFFSET_V)),
    "span_zero": samples_text(cycles([0.0, 0.05, 0.0]), 2),
    "extra_cycle": edited(extra_cycle),
    "grid_late": shifted(lambda cycle: (codes.GRID_PS, codes.GRID_PS)),
    "grid_early": shifted(lambda cycle: (-codes.GRID_PS, -codes.GRID_PS)),
    "output_grid_late": shifted(lambda cycle: (0, codes.GRID_PS)),
    "start_time_late": shifted(lambda cycle: (0, 251) if cycle == 5 else (0, 0)),
    "zero_time_late": shifted(lambda cycle: (251, 0) if cycle == ZERO0 else (0, 0)),
    "input_time_missing": edited(lambda lines: lines.pop(line_of("input_time", CODE1))),
    "output_time_missing": edited(lambda lines: lines.pop(line_of("output_time", CODE2))),
    "input_time_unit": edited(set_line("input_time", CODE1, "1.309e-06s")),
    "output_time_text": edited(set_line("output_time", 3, "later")),
    "output_time_nan": edited(set_line("output_time", ZERO2, "nan")),
    "output_time_first": edited(swap_lines(line_of("output", CODE1), line_of("output_time", CODE1))),
    "input_times_swapped": edited(swap_lines(line_of("input_time", CODE1), line_of("input_time", CODE2))),
}


def test_short_plan_cycles():
    assert [codes.plan(2)[cycle] for cycle in (CODE0, ZERO0, CODE1, CODE2, ZERO2)] == [
        (0, 1), (0, 0), (1, -1), (2, 1), (2, 0)]


def test_bad_cases_differ_from_the_good_one():
    good = "\n".join(short_lines()) + "\n"
    assert codes.gains(*reversed(codes.parse(good))) == pytest.approx(SHORT, abs=1e-12)
    for name, text in BAD.items():
        assert text != good, name


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_samples_fail_in_one_line(capsys, tmp_path, name):
    folder = write_samples(tmp_path / name, BAD[name])
    with pytest.raises((CodesError, linearity.LinearityError)):
        last, samples = codes.parse(BAD[name])
        codes.figures(codes.gains(samples, last))
    status, out, err = run_main(capsys, folder)
    assert (status, out) == (1, "")
    assert len(err.splitlines()) == 1 and err.startswith("codes: error: "), err


@pytest.mark.parametrize("name, message", [
    ("empty", "the samples file is empty"),
    ("no_header", "does not begin with the number of codes"),
    ("header_fraction", "number of codes 2.5 is not a whole number from 2 to 255"),
    ("unparsed", "unparsed line 6 of the samples: 'Error: no such vector vod'"),
    ("unparsed_value", f"unparsed line {line_of('output', 3) + 1} of the samples: 'output = 0.5V'"),
    ("output_nan", f"unparsed line {line_of('output', CODE2) + 1} of the samples: 'output = nan'"),
    ("cycle_fraction", f"cycle number 9.5 on line {line_of('output_time', ZERO0) + 1} is not whole"),
    ("ends_in_cycle", "the samples end inside a cycle"),
    ("breaks_order", f"line {line_of('output', 5) + 1} of the samples breaks the cycle, input, input_time, "
                     "output, output_time order"),
])
def test_parse_names_the_fault(name, message):
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.parse(BAD[name])


COUNTS = "(8 at the start, one a code and the zero-input cycles)"


@pytest.mark.parametrize("name, message", [
    ("truncated", f"the samples hold 11 cycles, expected cycles 0 to 12 {COUNTS}"),
    ("extra_cycle", "the samples hold 14 cycles, expected cycles 0 to 12"),
    ("header_more_codes", "the samples hold 13 cycles, expected cycles 0 to 13"),
    ("cycle_missing", "the samples hold 12 cycles, expected cycles 0 to 12"),
    ("zero_missing", f"the samples hold 12 cycles, expected cycles 0 to 12 {COUNTS}"),
    ("zero_missing_renumbered", f"the samples hold 12 cycles, expected cycles 0 to 12 {COUNTS}"),
    ("out_of_order", "the samples hold 13 cycles, expected cycles 0 to 12"),
    ("zero_out_of_order", "the samples hold 13 cycles, expected cycles 0 to 12"),
    ("start_out_of_order", "the samples hold 13 cycles, expected cycles 0 to 12"),
    ("zero_before_its_code", "cycle 8 (code 0) read 0.0000 V at the input, expected +0.4500 V"),
    ("input_sign_minus", "cycle 10 (code 1) read 0.4500 V at the input, expected -0.4500 V"),
    ("input_sign_plus", "cycle 11 (code 2) read -0.4500 V at the input, expected +0.4500 V"),
    ("input_size", "cycle 10 (code 1) read -0.4000 V at the input, expected -0.4500 V"),
    ("zero_reads_signal", "cycle 9 (code 0) read 0.4500 V at the input, expected +0.0000 V"),
    ("signal_reads_zero", "cycle 11 (code 2) read 0.0000 V at the input, expected +0.4500 V"),
    ("output_infinite", "cycle 11 (code 2) holds a value that is not finite"),
    ("zero_output_infinite", "cycle 12 (code 2) holds a value that is not finite"),
    ("gain_negative", "code 1 has a gain of -2.2"),
    ("gain_zero", "code 2 has a gain of 0, not above 0"),
])
def test_gains_name_the_fault(name, message):
    last, samples = codes.parse(BAD[name])
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.gains(samples, last)


def test_span_zero_fails_in_the_figures():
    last, samples = codes.parse(BAD["span_zero"])
    with pytest.raises(linearity.LinearityError):
        codes.figures(codes.gains(samples, last))


# SAMPLE TIMES

@pytest.mark.parametrize("name, message", [
    ("grid_late", "cycle 0 took the input at 59.5000 ns, 59.0000 ns intended, more than half the 500 ps grid apart"),
    ("grid_early", "cycle 0 took the input at 58.5000 ns, 59.0000 ns intended"),
    ("output_grid_late", "cycle 0 took the output at 123.0000 ns, 122.5000 ns intended"),
    ("start_time_late", "cycle 5 took the output at 747.7510 ns, 747.5000 ns intended"),
    ("zero_time_late", "cycle 9 took the input at 1184.2510 ns, 1184.0000 ns intended"),
    ("input_times_swapped", "cycle 10 took the input at 1434.0000 ns, 1309.0000 ns intended"),
])
def test_times_off_the_instants_are_named(name, message):
    last, samples = codes.parse(BAD[name])
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.gains(samples, last)


@pytest.mark.parametrize("name, message", [
    ("input_time_missing", f"line {line_of('input_time', CODE1) + 1} of the samples breaks the cycle, input, "
                           "input_time, output, output_time order"),
    ("output_time_missing", f"line {line_of('cycle', ZERO2)} of the samples breaks"),
    ("input_time_unit", f"unparsed line {line_of('input_time', CODE1) + 1} of the samples: "
                        "'input_time = 1.309e-06s'"),
    ("output_time_text", f"unparsed line {line_of('output_time', 3) + 1} of the samples: 'output_time = later'"),
    ("output_time_nan", f"unparsed line {line_of('output_time', ZERO2) + 1} of the samples: 'output_time = nan'"),
    ("output_time_first", f"line {line_of('output', CODE1) + 1} of the samples breaks"),
])
def test_broken_time_records_are_named(name, message):
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.parse(BAD[name])


@pytest.mark.parametrize("cycle", [188, 189], ids=["last_code", "last_zero"])
@pytest.mark.parametrize("field", [0, 1], ids=["input", "output"])
@pytest.mark.parametrize("late_ps, passes", [(249.5, True), (250.5, False), (-249.5, True), (-250.5, False)])
def test_half_a_step_either_side_of_the_last_cycles(cycle, field, late_ps, passes):
    # the last cycles have the latest times, so the fewest digits below the picosecond
    assert codes.cycle_count(LAST) - 1 == 189 and codes.plan(LAST)[188:] == [(171, -1), (171, 0)]
    gains = straight()

    def late(found):
        return tuple(late_ps if found == cycle and index == field else 0 for index in range(2))

    last, samples = codes.parse(samples_text(cycles(gains), LAST, late))
    if passes:
        assert codes.gains(samples, last) == pytest.approx(gains, abs=1e-12)
    else:
        with pytest.raises(CodesError, match=f"cycle {cycle} took the {('input', 'output')[field]} at"):
            codes.gains(samples, last)


def test_missing_samples_fail(capsys, tmp_path):
    for folder in (tmp_path / "nothing", tmp_path):
        with pytest.raises(CodesError, match="not found"):
            codes.report(folder)
        status, out, err = run_main(capsys, folder)
        assert (status, out) == (1, "")
        assert err.splitlines() == [f"codes: error: {folder / codes.SAMPLES} not found, so the deck wrote no samples"]


def test_infinite_header_fails_in_one_line(capsys, tmp_path):
    folder = write_samples(tmp_path / "run", edited(lambda lines: lines.__setitem__(0, "codes = 1e999")))
    status, out, err = run_main(capsys, folder)
    assert (status, out) == (1, "")
    assert len(err.splitlines()) == 1


def test_binary_samples_fail_in_one_line(capsys, tmp_path):
    folder = write_samples(tmp_path / "run", b"codes = 2\n\xff\xfe\x00garbage\n")
    status, out, err = run_main(capsys, folder)
    assert (status, out) == (1, "")
    assert err.splitlines() == [f"codes: error: {folder / codes.SAMPLES} is not a text file"]


# WORST CASES

def with_dnl(deviations, codes_count=LAST, span_db=6.0):
    """Curve whose steps carry the given DNL, the rest spread evenly so the end points hold."""
    lsb = span_db / codes_count
    rest = -sum(deviations.values()) / (codes_count - len(deviations))
    steps = [lsb * (1 + deviations.get(step, rest)) for step in range(codes_count)]
    return [0.0, *(float(gain) for gain in np.cumsum(steps))]


def with_inl(bumps, codes_count=LAST, span_db=6.0):
    lsb = span_db / codes_count
    return [lsb * (code + bumps.get(code, 0.0)) for code in range(codes_count + 1)]


def report_of(tmp_path, gains_db):
    folder = write_samples(tmp_path, samples_text(cycles(gains_db), len(gains_db) - 1))
    return printed(codes.report(folder))


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3), (0.6, -0.3), (-0.3, 0.6)])
def test_worst_dnl_is_picked(tmp_path, first, second):
    values = report_of(tmp_path, with_dnl({20: first, 90: second}))
    worst = 20 if abs(first) > abs(second) else 90
    assert values["dnl_code"] == worst
    assert values["dnl_lsb"] == pytest.approx(max(abs(first), abs(second)), rel=1e-5)
    assert values["dnl_min_lsb"] == pytest.approx(min(first, second), rel=1e-5)
    assert values["dnl_max_lsb"] == pytest.approx(max(first, second), rel=1e-5)


@pytest.mark.parametrize("first, second", [(0.8, -1.2), (-1.2, 0.8), (1.2, -0.8), (-0.8, 1.2)])
def test_worst_inl_is_picked(tmp_path, first, second):
    values = report_of(tmp_path, with_inl({30: first, 140: second}))
    worst = 30 if abs(first) > abs(second) else 140
    assert values["inl_code"] == worst
    assert values["inl_lsb"] == pytest.approx(max(abs(first), abs(second)), rel=1e-5)


@pytest.mark.parametrize("first, second", [(-0.9, -0.95), (-0.95, -0.9)])
def test_smallest_step_is_picked(tmp_path, first, second):
    values = report_of(tmp_path, with_dnl({40: first, 120: second}))
    assert values["step_min_code"] == (40 if first < second else 120)
    assert values["step_min_db"] == pytest.approx(0.05 * 6.0 / LAST, rel=1e-5)


# SPECIFICATION LIMITS

def test_span_either_side_of_its_limits():
    for limit in (5.9, 6.1):
        for sign in (-1, 1):
            gains = straight(span_db=limit + sign * 1e-9)
            found = codes.figures(gains)
            assert found["span_db"] == gains[-1] - gains[0]
            assert (found["span_db"] > limit) == (sign > 0), (limit, sign)


def test_step_just_below_zero_is_negative():
    gains = straight()
    gains[100] = gains[101] + 1e-12
    found = codes.figures(gains)
    assert found["step_min_db"] == gains[101] - gains[100] < 0
    assert found["step_min_code"] == 100


def test_dnl_and_inl_just_past_their_limits():
    dnl = codes.figures(with_dnl({60: 1.0 + 1e-7}))
    inl = codes.figures(with_inl({60: 2.0 + 1e-7}))
    assert dnl["dnl_lsb"] > 1.0 and dnl["dnl_code"] == 60
    assert inl["inl_lsb"] > 2.0 and inl["inl_code"] == 60


@pytest.mark.parametrize("figure, gains, limit, past", [
    pytest.param("span_db", straight(span_db=5.9 - 1e-7), 5.9, "below", id="span_low"),
    pytest.param("span_db", straight(span_db=6.1 + 1e-7), 6.1, "above", id="span_high"),
    pytest.param("dnl_lsb", with_dnl({60: 1.0 + 1e-6}), 1.0, "above", id="dnl"),
    pytest.param("inl_lsb", with_inl({60: 2.0 + 1e-6}), 2.0, "above", id="inl"),
    pytest.param("step_min_db", with_dnl({100: -1.0 - 1e-6}), 0.0, "below", id="step"),
])
def test_printed_figure_stays_past_its_limit(tmp_path, figure, gains, limit, past):
    exact = codes.figures(through_file(gains))[figure]
    assert (exact < limit) if past == "below" else (exact > limit)
    value = report_of(tmp_path, gains)[figure]
    assert (value < limit) if past == "below" else (value > limit)


# DECK

@pytest.fixture(scope="module")
def table(design):
    return [(code, bits, sel1, sel2) for code, bits, sel1, sel2, _, _ in piecewise.rows(design.plan, design.split)]


@pytest.fixture(scope="module")
def ports():
    return netlist.fine_ports(sizing.release_array())


@pytest.fixture(scope="module")
def deck(table, ports):
    return codes.deck(table, 1.35, ports)


_POINT = re.compile(r"(\d+)p? +(\{[^}]*\}|[^\s{}()]+)")


def picoseconds(word):
    return int(re.fullmatch(r"(\d+)p", word).group(1))


def pwl(deck_text, name):
    """(time in ps, level word) of every point of a PWL source, + lines included."""
    lines = deck_text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"v{name} {name} 0 pwl("))
    body = [lines[start].split("pwl(", 1)[1]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    text = " ".join(body).strip()
    assert text.endswith(")"), name
    text = text[:-1]
    assert _POINT.sub("", text).strip() == "", name
    points = [(int(time), word) for time, word in _POINT.findall(text)]
    times = [time for time, _ in points]
    assert times[0] == 0 and times == sorted(set(times)), name
    return points


def rail(word):
    return {"0": 0, "{vdd}": 1}[word]


def vcm_offset(word):
    """Level of an input word in V against vcm."""
    match = re.fullmatch(r"\{vcm(?: ([+-]) ([\d.]+))?\}", word)
    assert match, word
    return 0.0 if match.group(1) is None else float(match.group(2)) * (1 if match.group(1) == "+" else -1)


def rails(deck_text, name):
    return [(time, rail(word)) for time, word in pwl(deck_text, name)]


def inputs(deck_text, name):
    return [(time, vcm_offset(word)) for time, word in pwl(deck_text, name)]


def value_at(points, time_ps):
    return float(np.interp(time_ps, [time for time, _ in points], [value for _, value in points]))


def pulse_card(deck_text, name):
    line = next(line for line in deck_text.splitlines() if line.startswith(f"v{name} {name} 0 pulse("))
    return re.search(r"pulse\((.*)\)$", line).group(1)


def pulse_at(text, time_ps):
    """Value of a SPICE pulse at one instant, with {vdd} taken as 1."""
    words = text.split()
    first, second = (rail(word) for word in words[:2])
    delay, rise, fall, width, period = (picoseconds(word) for word in words[2:])
    if time_ps < delay:
        return first
    phase = (time_ps - delay) % period
    if phase < rise:
        return first + (second - first) * phase / rise
    if phase <= rise + width:
        return second
    if phase < rise + width + fall:
        return second + (first - second) * (phase - rise - width) / fall
    return first


def controls(ports):
    bits = [name for name in ports if re.fullmatch(r"b\d", name)]
    found = [(name, lambda row, position=position: row[1][position]) for position, name in enumerate(bits)]
    return found + [("sel1", lambda row: row[2]), ("sel2", lambda row: row[3])]


def loop_count(deck_text):
    return int(re.search(r"^while cycle < (\d+)$", deck_text, re.MULTILINE).group(1))


def stop_time(deck_text):
    return int(re.search(r"^tran \S+ (\d+)p", deck_text, re.MULTILINE).group(1))


def test_sample_count(deck, table):
    last = len(table) - 1
    assert last == LAST
    assert codes.cycle_count(last) == len(codes.plan(last)) == 190
    assert loop_count(deck) == 190
    assert f"let codes = {last}" in deck.splitlines()
    _, held = codes.sample_times(189)
    assert held < stop_time(deck) == 190 * codes.PERIOD_PS


@pytest.mark.parametrize("rows", [3, 5, 22, 41])
def test_short_table_follows_its_plan(table, ports, rows):
    small = codes.deck(table[:rows], 1.35, ports)
    count = codes.cycle_count(rows - 1)
    assert loop_count(small) == count
    assert stop_time(small) == count * codes.PERIOD_PS
    assert f"let last = ({count - 1}*{codes.PERIOD_PS} + {codes.SAMPLE_PS})/{codes.GRID_PS}" in small.splitlines()
    positive, negative = inputs(small, "inp"), inputs(small, "inn")
    for cycle, (code, level) in enumerate(codes.plan(rows - 1)):
        read, held = codes.sample_times(cycle)
        assert value_at(positive, read) - value_at(negative, read) == pytest.approx(level * VIN, abs=1e-12)
        for name, value in controls(ports):
            assert value_at(rails(small, name), held) == value(table[code]), (rows, name, cycle)


def test_input_follows_the_plan(deck):
    positive, negative = inputs(deck, "inp"), inputs(deck, "inn")
    for cycle, (_, level) in enumerate(codes.plan(LAST)):
        read, _ = codes.sample_times(cycle)
        instants = [read] if cycle == 0 else [cycle * codes.PERIOD_PS, read]
        for instant in instants:
            assert value_at(positive, instant) == pytest.approx(level * VIN / 2, abs=1e-12), (cycle, instant)
            assert value_at(negative, instant) == pytest.approx(-level * VIN / 2, abs=1e-12), (cycle, instant)

    # moved on the rise of phi2 only, after phi1e has sampled and before the next phi1
    for points in (positive, negative):
        for time, _ in points[1:]:
            assert time % codes.PERIOD_PS in (codes.SWAP_PS, codes.SWAP_PS + codes.EDGE_PS), time
    assert codes.INPUT_PS < codes.SWAP_PS and codes.SWAP_PS + codes.EDGE_PS <= codes.PERIOD_PS


def test_zero_input_cycles_sit_where_the_plan_puts_them(deck):
    positive, negative = inputs(deck, "inp"), inputs(deck, "inn")
    zero = []
    for cycle in range(loop_count(deck)):
        read, _ = codes.sample_times(cycle)
        if value_at(positive, read) == 0.0 == value_at(negative, read):
            zero.append(cycle)
    assert zero == [cycle for cycle, (_, level) in enumerate(codes.plan(LAST)) if level == 0]
    assert zero == [9, 30, 51, 72, 93, 114, 135, 156, 177, 189]


def test_codes_set_at_the_start_of_their_cycles(deck, table, ports):
    plan = codes.plan(LAST)
    for name, value in controls(ports):
        points = rails(deck, name)
        assert points[0] == (0, value(table[0]))
        changes = {cycle for cycle in range(1, len(plan))
                   if value(table[plan[cycle][0]]) != value(table[plan[cycle - 1][0]])}
        for time, _ in points[1:]:
            cycle, offset = divmod(time, codes.PERIOD_PS)
            assert cycle in changes, (name, time)
            assert offset in (codes.BITS_PS, codes.BITS_PS + codes.EDGE_PS), (name, time)
        assert len(points) == 1 + 2 * len(changes), name
        for cycle, (code, _) in enumerate(plan):
            for time in codes.sample_times(cycle):
                assert value_at(points, time) == value(table[code]), (name, code, cycle)

    # after phi2 of the cycle before has sampled, and before phi1e samples the input
    assert codes.SAMPLE_PS + codes.EDGE_PS <= codes.PERIOD_PS + codes.BITS_PS
    assert codes.BITS_PS + codes.EDGE_PS <= codes.INPUT_PS


@pytest.mark.parametrize("name, high_ps", [("phi1", codes.HIGH_PS), ("phi1e", codes.HIGH_PS - codes.EARLY_PS)])
def test_phi1_starts_high_then_runs_as_a_plain_pulse(deck, name, high_ps):
    found = pulse_card(deck, name)
    plain = re.search(r"pulse\((.*)\)$", codes.pulse(0, high_ps)).group(1)
    assert f"pulse({found})" == codes.high_first(high_ps)
    assert pulse_at(found, 0) == 1 and pulse_at(plain, 0) == 0
    assert pulse_at(found, codes.EDGE_PS / 2) == 1 != pulse_at(plain, codes.EDGE_PS / 2)

    period, edge = codes.PERIOD_PS, codes.EDGE_PS
    last = (codes.cycle_count(LAST) - 1) * period
    instants = list(np.linspace(edge, 3 * period, 301)) + list(last + np.linspace(0, period, 101))
    for start in (0, period, 2 * period, last):
        instants += [start + offset for offset in (edge, edge + high_ps, edge + high_ps + edge / 2,
                                                   2 * edge + high_ps, period - 1, period, period + edge / 2)]
    assert len(instants) > 400
    for instant in instants:
        if instant >= edge:
            assert pulse_at(found, instant) == pytest.approx(pulse_at(plain, instant), abs=1e-12), instant


def test_phases_never_overlap(deck):
    phi1, phi1e, phi2 = (pulse_card(deck, name) for name in ("phi1", "phi1e", "phi2"))
    assert pulse_at(phi2, 0) == 0
    for instant in np.arange(0, 3 * codes.PERIOD_PS, 100):
        assert pulse_at(phi1, instant) == 0 or pulse_at(phi2, instant) == 0, instant
        assert pulse_at(phi1e, instant) == 0 or pulse_at(phi2, instant) == 0, instant
        assert pulse_at(phi1e, instant) <= pulse_at(phi1, instant), instant


def test_start_holds_vcmfb_until_inside_the_first_phi1(deck):
    lines = deck.splitlines()
    start = codes.start_lines()
    first = lines.index(start[0])
    assert lines[first:first + len(start)] == start
    assert lines.index("* START") < lines.index("* INPUT") < lines.index("* STAGE")

    switch = next(line for line in lines if line.startswith("sstart "))
    assert switch.split() == ["sstart", "xdut.vcmfb", "xdut.vbcm", "start", "0", "hold"]
    model = next(line for line in lines if line.startswith(".model hold "))
    found = re.fullmatch(r"\.model hold sw vt=\{vdd/2\} vh=0 ron=(\S+) roff=(\S+)", model)
    ron, roff = (float(value.replace("k", "e3")) for value in found.groups())
    assert ron <= 1e3 and roff >= 1e15

    # on above vdd/2, so closed for the operating point and open from the midpoint of its fall on
    control = rails(deck, "start")
    release = codes.START_RELEASE_PS
    assert control == [(0, 1), (release, 1), (release + codes.EDGE_PS, 0)]
    assert value_at(control, 0) == 1
    assert value_at(control, release + codes.EDGE_PS / 2) == 0.5
    assert value_at(control, codes.cycle_count(LAST) * codes.PERIOD_PS) == 0

    phi1, phi1e = pulse_card(deck, "phi1"), pulse_card(deck, "phi1e")
    for instant in range(0, release + codes.EDGE_PS + 1, 250):
        assert pulse_at(phi1, instant) == 1 and pulse_at(phi1e, instant) == 1, instant
    assert 0 < release < release + codes.EDGE_PS < codes.HIGH_PS - codes.EARLY_PS + codes.EDGE_PS


def test_deck_cards(deck, ports):
    lines = deck.splitlines()
    assert lines[0] and not lines[0].startswith(("*", ".", "+")) and "codes" in lines[0]
    assert "set num_threads=1" in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert lines[-1] == ".end"
    assert not any(line.lower().startswith((".lib", ".include", ".inc")) for line in lines)
    assert not re.search(r"^\.param.*\bvdd\s*=", deck, re.MULTILINE)
    assert f"xdut {' '.join('0' if port == 'vss' else port for port in ports)} vga_fine" in lines
    assert f"print codes > {codes.SAMPLES}" in lines
    assert f"  print cycle input input_time output output_time >> {codes.SAMPLES}" in lines
    assert f"vphi2 phi2 0 {codes.pulse(codes.PHI2_DELAY_PS, codes.HIGH_PS)}" in lines

    # the times are print records only, so the run takes no more points
    assert [line for line in lines if line.startswith(("save", "tran", "linearize"))] == [
        "save v(outp) v(outn) v(inp) v(inn) v(xdut.xp) v(xdut.xn)",
        f"tran {codes.GRID_PS}p {codes.cycle_count(LAST) * codes.PERIOD_PS}p 0 {codes.MAX_STEP_PS}p",
        "linearize vod vid outcm sumcm"]


def test_deck_reads_each_time_where_it_reads_the_value(deck):
    lines = deck.splitlines()
    start = lines.index(f"while cycle < {codes.cycle_count(LAST)}")
    loop = lines[start + 1:lines.index("end", start)]
    assert loop[:2] == [f"  let read = (cycle*{codes.PERIOD_PS} + {codes.INPUT_PS})/{codes.GRID_PS}",
                        f"  let held = (cycle*{codes.PERIOD_PS} + {codes.SAMPLE_PS})/{codes.GRID_PS}"]
    assert loop[2:6] == ["  let input = vid[read]", "  let input_time = time[read]",
                         "  let output = vod[held]", "  let output_time = time[held]"]
    last = lines.index(f"let last = ({codes.cycle_count(LAST) - 1}*{codes.PERIOD_PS} + {codes.SAMPLE_PS})/"
                       f"{codes.GRID_PS}")
    assert lines[last + 1:last + 5] == ["let out_cm_v = outcm[last]", "let summing_cm_v = sumcm[last]",
                                        "let common_mode_time = time[last]",
                                        "print out_cm_v summing_cm_v common_mode_time"]


def test_committed_deck_is_fresh(table, ports):
    committed = COMMITTED.read_text()
    vcmx = float(re.search(r"^\.param vcm=\S+ vcmx=(\S+)$", committed, re.MULTILINE).group(1))
    assert committed == codes.deck(table, vcmx, ports)


def test_bad_code_table_fails(table, ports):
    for build in (codes.deck, codes.reference_deck):
        for bad in (table[1:], table[:2], [table[0], table[2], *table[3:]]):
            with pytest.raises(CodesError, match="from 0 in steps of 1"):
                build(bad, 1.35, ports)


# TWO-CYCLE REFERENCE

def reference_gains_of(rows, last):
    found, samples = codes.parse(samples_text(rows, last))
    return codes.reference_gains(samples, found)


def reference_pulse_level(text, time_ps):
    """Level of a reference input pulse, in V against vcm, on its flat parts."""
    match = re.fullmatch(r"(\{[^}]*\}) (\{[^}]*\}) (\d+)p (\d+)p (\d+)p (\d+)p (\d+)p", text)
    first, second = vcm_offset(match.group(1)), vcm_offset(match.group(2))
    delay, rise, fall, width, period = (int(match.group(index)) for index in range(3, 8))
    if time_ps < delay:
        return first
    phase = (time_ps - delay) % period
    assert not (phase < rise or width + rise <= phase < width + rise + fall), "sampled on an edge"
    return second if rise <= phase < rise + width else first


def test_reference_deck_is_the_two_cycle_bench(table, ports):
    saved = TWO_CYCLE.read_text()
    vcmx = float(re.search(r"^\.param vcm=\S+ vcmx=(\S+)$", saved, re.MULTILINE).group(1))
    assert codes.reference_deck(table, vcmx, ports) == saved
    assert codes.reference_deck(table, vcmx, ports) != codes.deck(table, vcmx, ports)


def test_reference_deck_cycles(table, ports):
    reference = codes.reference_deck(table, 1.35, ports)
    assert codes.reference_cycle_count(LAST) == codes.WARMUP_CYCLES + codes.CYCLES_PER_CODE * (LAST + 1) == 384
    assert loop_count(reference) == 384
    assert stop_time(reference) == 384 * codes.PERIOD_PS
    assert f"vphi1 phi1 0 {codes.pulse(0, codes.HIGH_PS)}" in reference.splitlines()
    assert "* START" not in reference.splitlines()

    positive, negative = pulse_card(reference, "inp"), pulse_card(reference, "inn")
    for cycle in range(384):
        read, _ = codes.sample_times(cycle)
        sign = 1 if cycle % 2 == 0 else -1
        difference = reference_pulse_level(positive, read) - reference_pulse_level(negative, read)
        assert difference == pytest.approx(sign * VIN), cycle
    for name, value in controls(ports):
        points = rails(reference, name)
        for row in table:
            first = codes.WARMUP_CYCLES + codes.CYCLES_PER_CODE * row[0]
            for cycle in (first, first + 1):
                for time in codes.sample_times(cycle):
                    assert value_at(points, time) == value(row), (name, row[0], cycle)


def test_reference_round_trip(ideal):
    assert reference_gains_of(reference_cycles(ideal), LAST) == pytest.approx(ideal, abs=1e-12)
    for garbage in (lambda cycle: 1e30, lambda cycle: -5.0 - cycle):
        rows = reference_cycles(ideal, garbage)
        assert reference_gains_of(rows, LAST) == pytest.approx(ideal, abs=1e-12)


REFERENCE_COUNTS = "(40 of warm-up and 2 per code)"


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(), f"the samples hold 45 cycles, expected cycles 0 to 45 {REFERENCE_COUNTS}"),
    (lambda rows: rows.__setitem__(42, (42, -VIN, 0.5)),
     "cycle 42 (code 1) read -0.4500 V at the input, expected +0.4500 V"),
    (lambda rows: rows.__setitem__(45, (45, VIN, 0.5)),
     "cycle 45 (code 2) read 0.4500 V at the input, expected -0.4500 V"),
    (lambda rows: rows.__setitem__(43, (43, -VIN, rows[42][2])), "code 1 has a gain of 0, not above 0"),
], ids=["truncated", "sign_plus", "sign_minus", "gain_zero"])
def test_reference_gains_name_the_fault(change, message):
    rows = reference_cycles(SHORT)
    change(rows)
    with pytest.raises(CodesError, match=re.escape(message)):
        reference_gains_of(rows, 2)


def test_benches_do_not_read_each_other():
    with pytest.raises(CodesError, match=re.escape(f"the samples hold 190 cycles, expected cycles 0 to 383 "
                                                   f"{REFERENCE_COUNTS}")):
        reference_gains_of(cycles(straight()), LAST)
    with pytest.raises(CodesError, match=re.escape(f"the samples hold 384 cycles, expected cycles 0 to 189 "
                                                   "(8 at the start")):
        gains_of(reference_cycles(straight()), LAST)


# POST-PROCESSING SCRIPT

def test_post_script_prints_the_figures(tmp_path, ideal):
    folder = write_samples(tmp_path / "run", samples_text(cycles(ideal), LAST))
    result = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True,
                            cwd=tmp_path, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert (result.returncode, result.stderr) == (0, "")
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    expected = linearity.analyse(ideal, LAST)
    assert {"span_db", "step_min_db", "dnl_lsb", "inl_lsb"} <= set(values)
    assert values["span_db"] == pytest.approx(expected.span_db, rel=1e-5)
    assert values["step_min_db"] == pytest.approx(expected.step_min_db, rel=1e-5)
    assert values["dnl_lsb"] == pytest.approx(expected.dnl_lsb, rel=1e-5)
    assert values["inl_lsb"] == pytest.approx(expected.inl_lsb, rel=1e-5)


def test_post_script_reads_the_signoff_folder(tmp_path):
    folder = write_samples(tmp_path / "run", samples_text(cycles(straight()), LAST))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}, timeout=60)
    assert result.returncode == 0
    assert printed(result.stdout.splitlines())["span_db"] == pytest.approx(6.0, abs=1e-9)

    # a two-cycle run in the folder is refused
    old = write_samples(tmp_path / "old", samples_text(reference_cycles(straight()), LAST))
    result = subprocess.run([sys.executable, str(POST), str(old)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert (result.returncode, result.stdout) == (1, "")
    assert "expected cycles 0 to 189" in result.stderr and len(result.stderr.splitlines()) == 1

    broken = write_samples(tmp_path / "broken", "codes = 171\n")
    result = subprocess.run([sys.executable, str(POST), str(broken)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1


# SCHEMATIC RUN

LOG = ["out_cm_v = 1.650000000000e+00", "summing_cm_v = 1.350000000000e+00"]


def fake_ngspice(folder, samples, log_lines):
    """Stand-in for ngspice that writes the given samples and log."""
    prepared = folder / "prepared.txt"
    prepared.write_text(samples)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" f"cp {prepared} {codes.SAMPLES}\n"
                      + "".join(f"echo '{line}'\n" for line in log_lines))
    script.chmod(0o755)
    return str(script)


def run_fake(tmp_path, common_mode_time, reference=False):
    log = list(LOG)
    if common_mode_time is not None:
        log.append(f"common_mode_time = {common_mode_time}")
    rows = reference_cycles(straight()) if reference else cycles(straight())
    program = fake_ngspice(tmp_path, samples_text(rows, LAST), log)
    return codes.run_schematic("clindb codes bench\n.end\n", [], tmp_path / "run", "/opt/pdk/sky130A",
                               ngspice=program, reference=reference)


def last_held(reference):
    count = codes.reference_cycle_count(LAST) if reference else codes.cycle_count(LAST)
    return count - 1, codes.sample_times(count - 1)[1]


@pytest.mark.parametrize("reference", [False, True], ids=["one_cycle", "two_cycle"])
@pytest.mark.parametrize("late_ps, passes", [(0, True), (249.5, True), (250.5, False), (-250.5, False),
                                             (codes.GRID_PS, False)])
def test_common_mode_time_against_its_instant(tmp_path, reference, late_ps, passes):
    cycle, instant = last_held(reference)
    found = f"{(instant + late_ps) * 1e-12:.12e}"
    if passes:
        gains, printed = run_fake(tmp_path, found, reference)
        assert gains == pytest.approx(straight(), abs=1e-12)
        assert printed == {"out_cm_v": 1.65, "summing_cm_v": 1.35}
    else:
        with pytest.raises(CodesError, match=f"cycle {cycle} took the common modes at"):
            run_fake(tmp_path, found, reference)


@pytest.mark.parametrize("found", [None, "nan", "4.79975e-05s", "later"])
def test_common_mode_time_missing_or_garbled_fails(tmp_path, found):
    with pytest.raises(CodesError, match="the codes log prints no common_mode_time"):
        run_fake(tmp_path, found)


def read_log(reference=False):
    _, instant = last_held(reference)
    return "\n".join([*LOG, f"common_mode_time = {instant * 1e-12:.12e}"]) + "\n"


def test_read_run_takes_each_bench_its_own_way(tmp_path):
    one = write_samples(tmp_path / "one", samples_text(cycles(straight(), offset=lambda code: 1e-4 * code), LAST))
    two = write_samples(tmp_path / "two", samples_text(reference_cycles(straight()), LAST))
    assert codes.read_run(one, read_log())[0] == pytest.approx(straight(), abs=1e-12)
    assert codes.read_run(two, read_log(True), reference=True)[0] == pytest.approx(straight(), abs=1e-12)
    with pytest.raises(CodesError, match="expected cycles 0 to 383"):
        codes.read_run(one, read_log(True), reference=True)
    with pytest.raises(CodesError, match="expected cycles 0 to 189"):
        codes.read_run(two, read_log())


def test_read_run_of_a_missing_run_fails(tmp_path):
    with pytest.raises(CodesError, match="not found, so the deck wrote no samples"):
        codes.read_run(tmp_path, read_log())
    folder = write_samples(tmp_path / "run", samples_text(cycles(straight()), LAST))
    for name in ("out_cm_v", "summing_cm_v"):
        log = "\n".join(line for line in read_log().splitlines() if not line.startswith(name))
        with pytest.raises(CodesError, match=f"the codes log prints no {name}"):
            codes.read_run(folder, log)


def test_read_run_of_binary_samples_names_the_file(tmp_path):
    folder = write_samples(tmp_path / "run", b"codes = 2\n\xff\xfe\x00garbage\n")
    with pytest.raises(CodesError, match="is not a text file"):
        codes.read_run(folder, read_log())
