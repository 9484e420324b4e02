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
VIN = codes.VIN_DIFF_V
OFFSET_V = 0.013                   # output offset, cancelled by the two cycles of a code
LAST = 171


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


@pytest.fixture(scope="module")
def ideal(design):
    return [float(gain) for gain in piecewise.curve(design.plan, design.split)]


def straight(codes_count=LAST, span_db=6.0):
    return [float(gain) for gain in np.linspace(0.0, span_db, codes_count + 1)]


# SAMPLES FILES

def cycles(gains_db, warmup_output=lambda cycle: 0.1 * cycle):
    rows = []
    for cycle in range(codes.WARMUP_CYCLES):
        rows.append((cycle, VIN if cycle % 2 == 0 else -VIN, float(warmup_output(cycle))))
    for code, gain in enumerate(gains_db):
        ratio = 10 ** (float(gain) / 20)
        first = codes.WARMUP_CYCLES + codes.CYCLES_PER_CODE * code
        rows.append((first, VIN, OFFSET_V + VIN * ratio))
        rows.append((first + 1, -VIN, OFFSET_V - VIN * ratio))
    return rows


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


def through_file(gains_db):
    last, samples = codes.parse(samples_text(cycles(gains_db), len(gains_db) - 1))
    return codes.gains(samples, last)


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


# WARM-UP

def test_warmup_is_discarded(ideal):
    clean = through_file(ideal)
    for garbage in (lambda cycle: 1e30, lambda cycle: -5.0 - cycle, lambda cycle: 0.0):
        last, samples = codes.parse(samples_text(cycles(ideal, garbage), LAST))
        assert codes.gains(samples, last) == clean


def test_first_code_cycle_counts(ideal):
    rows = cycles(ideal)
    first = codes.WARMUP_CYCLES
    cycle, input_v, output_v = rows[first]
    rows[first] = (cycle, input_v, output_v + 0.01)
    last, samples = codes.parse(samples_text(rows, LAST))
    gains = codes.gains(samples, last)
    assert gains[0] != pytest.approx(ideal[0], abs=1e-6)
    assert gains[1:] == pytest.approx(ideal[1:], abs=1e-12)


# BAD SAMPLES

SHORT = [0.0, 0.05, 0.1]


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


def swap_cycles(first, second):
    def change(lines):
        one, two = (slice(line_of("cycle", cycle), line_of("cycle", cycle + 1)) for cycle in (first, second))
        lines[one], lines[two] = lines[two], lines[one]
    return change


def swap_lines(first, second):
    def change(lines):
        lines[first], lines[second] = lines[second], lines[first]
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
    "unparsed": edited(lambda lines: lines.insert(5, "Error: no such vector vod")),
    "unparsed_value": edited(set_line("output", 12, "0.5V")),
    "cycle_fraction": edited(set_line("cycle", 41, "41.5")),
    "ends_in_cycle": edited(lambda lines: lines.pop()),
    "breaks_order": edited(lambda lines: lines.pop(line_of("output", 20))),
    "out_of_order": edited(swap_cycles(42, 43)),
    "warmup_out_of_order": edited(swap_cycles(3, 4)),
    "truncated": "\n".join(short_lines()[:-2 * len(codes.FIELDS)]) + "\n",
    "cycle_missing": edited(lambda lines: lines.__delitem__(slice(line_of("cycle", 30), line_of("cycle", 31)))),
    "input_sign": edited(set_line("input", 42, -VIN)),
    "input_size": edited(set_line("input", 43, -0.4)),
    "output_nan": edited(set_line("output", 44, "nan")),
    "output_infinite": edited(set_line("output", 44, "1e999")),
    "gain_negative": samples_text(cycles([0.0, 0.05, 0.1]), 2).replace(
        f"output = {OFFSET_V + VIN * 10 ** (0.05 / 20)!r}", f"output = {OFFSET_V - 1.0!r}"),
    "gain_zero": edited(lambda lines: [lines.__setitem__(line_of("output", cycle), "output = 0.2")
                                       for cycle in (42, 43)]),
    "span_zero": samples_text(cycles([0.0, 0.05, 0.0]), 2),
    "extra_cycle": edited(extra_cycle),
    "grid_late": shifted(lambda cycle: (codes.GRID_PS, codes.GRID_PS)),
    "grid_early": shifted(lambda cycle: (-codes.GRID_PS, -codes.GRID_PS)),
    "output_grid_late": shifted(lambda cycle: (0, codes.GRID_PS)),
    "warmup_time_late": shifted(lambda cycle: (0, 251) if cycle == 5 else (0, 0)),
    "input_time_missing": edited(lambda lines: lines.pop(line_of("input_time", 42))),
    "output_time_missing": edited(lambda lines: lines.pop(line_of("output_time", 43))),
    "input_time_unit": edited(set_line("input_time", 42, "5.309e-06s")),
    "output_time_text": edited(set_line("output_time", 12, "later")),
    "output_time_nan": edited(set_line("output_time", 44, "nan")),
    "output_time_first": edited(swap_lines(line_of("output", 42), line_of("output_time", 42))),
    "input_times_swapped": edited(swap_lines(line_of("input_time", 42), line_of("input_time", 43))),
}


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
    ("cycle_fraction", f"cycle number 41.5 on line {line_of('output_time', 41) + 1} is not whole"),
    ("ends_in_cycle", "the samples end inside a cycle"),
    ("breaks_order", f"line {line_of('output', 20) + 1} of the samples breaks the cycle, input, input_time, "
                     "output, output_time order"),
])
def test_parse_names_the_fault(name, message):
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.parse(BAD[name])


@pytest.mark.parametrize("name, message", [
    ("truncated", "the samples hold 44 cycles, expected cycles 0 to 45"),
    ("extra_cycle", "the samples hold 47 cycles, expected cycles 0 to 45"),
    ("input_sign", "cycle 42 (code 1) read -0.4500 V at the input, expected +0.4500 V"),
    ("input_size", "cycle 43 (code 1) read -0.4000 V at the input, expected -0.4500 V"),
    ("output_infinite", "cycle 44 (code 2) holds a value that is not finite"),
    ("gain_zero", "code 1 has a gain of 0, not above 0"),
])
def test_gains_name_the_fault(name, message):
    last, samples = codes.parse(BAD[name])
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.gains(samples, last)


# SAMPLE TIMES

@pytest.mark.parametrize("name, message", [
    ("grid_late", "cycle 0 took the input at 59.5000 ns, 59.0000 ns intended, more than half the 500 ps grid apart"),
    ("grid_early", "cycle 0 took the input at 58.5000 ns, 59.0000 ns intended"),
    ("output_grid_late", "cycle 0 took the output at 123.0000 ns, 122.5000 ns intended"),
    ("warmup_time_late", "cycle 5 took the output at 747.7510 ns, 747.5000 ns intended"),
    ("input_times_swapped", "cycle 42 took the input at 5434.0000 ns, 5309.0000 ns intended"),
])
def test_times_off_the_instants_are_named(name, message):
    last, samples = codes.parse(BAD[name])
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.gains(samples, last)


@pytest.mark.parametrize("name, message", [
    ("input_time_missing", f"line {line_of('input_time', 42) + 1} of the samples breaks the cycle, input, "
                           "input_time, output, output_time order"),
    ("output_time_missing", f"line {line_of('cycle', 44)} of the samples breaks"),
    ("input_time_unit", f"unparsed line {line_of('input_time', 42) + 1} of the samples: 'input_time = 5.309e-06s'"),
    ("output_time_nan", f"unparsed line {line_of('output_time', 44) + 1} of the samples: 'output_time = nan'"),
    ("output_time_first", f"line {line_of('output', 42) + 1} of the samples breaks"),
])
def test_broken_time_records_are_named(name, message):
    with pytest.raises(CodesError, match=re.escape(message)):
        codes.parse(BAD[name])


@pytest.mark.parametrize("field", [0, 1], ids=["input", "output"])
@pytest.mark.parametrize("late_ps, passes", [(249.5, True), (250.5, False), (-249.5, True), (-250.5, False)])
def test_half_a_step_either_side_of_the_last_cycle(field, late_ps, passes):
    # the last cycle has the latest times, so the fewest digits below the picosecond
    gains = straight()
    final = codes.cycle_count(LAST) - 1

    def late(cycle):
        return tuple(late_ps if cycle == final and index == field else 0 for index in range(2))

    last, samples = codes.parse(samples_text(cycles(gains), LAST, late))
    if passes:
        assert codes.gains(samples, last) == pytest.approx(gains, abs=1e-12)
    else:
        with pytest.raises(CodesError, match=f"cycle {final} took the {('input', 'output')[field]} at"):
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
    assert len(err.splitlines()) == 1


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


def test_smallest_step_is_picked(tmp_path):
    gains = with_dnl({40: -0.9, 120: -0.95})
    values = report_of(tmp_path, gains)
    assert values["step_min_code"] == 120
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


def continued(lines, start):
    """Words of a card and its + lines."""
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def picoseconds(word):
    return int(re.fullmatch(r"(\d+)p", word).group(1))


def pwl(deck_text, name):
    lines = deck_text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"v{name} {name} 0 pwl("))
    words = continued(lines, start)[4:]
    assert words[-1] == ")"
    words = words[:-1]
    assert set(words[1::2]) <= {"0", "{vdd}"}
    return [(picoseconds(time), int(level == "{vdd}")) for time, level in zip(words[::2], words[1::2])]


def level_at(points, time_ps):
    before = [level for time, level in points if time <= time_ps]
    return before[-1]


def pulse(deck_text, name):
    line = next(line for line in deck_text.splitlines() if line.startswith(f"v{name} {name} 0 pulse("))
    return re.search(r"pulse\((.*)\)$", line).group(1)


def input_level(text, time_ps):
    """Level of the input pulse, in V against vcm, on its flat parts."""
    match = re.fullmatch(r"\{vcm ([+-]) ([\d.]+)\} \{vcm ([+-]) ([\d.]+)\} (\d+)p (\d+)p (\d+)p (\d+)p (\d+)p", text)
    first = float(match.group(2)) * (1 if match.group(1) == "+" else -1)
    second = float(match.group(4)) * (1 if match.group(3) == "+" else -1)
    delay, rise, fall, width, period = (int(match.group(index)) for index in range(5, 10))
    if time_ps < delay:
        return first
    phase = (time_ps - delay) % period
    assert not (phase < rise or width + rise <= phase < width + rise + fall), "sampled on an edge"
    return second if rise <= phase < rise + width else first


def test_sample_count(deck, table):
    last = len(table) - 1
    assert codes.cycle_count(last) == 40 + 2 * (last + 1) == 384
    assert f"while cycle < {codes.cycle_count(last)}" in deck.splitlines()
    assert f"let codes = {last}" in deck.splitlines()
    stop = re.search(r"^tran \S+ (\d+)p", deck, re.MULTILINE).group(1)
    _, held = codes.sample_times(codes.cycle_count(last) - 1)
    assert held < int(stop) == codes.cycle_count(last) * codes.PERIOD_PS


def test_input_alternates_at_the_sample_times(deck):
    positive, negative = pulse(deck, "inp"), pulse(deck, "inn")
    for cycle in range(codes.cycle_count(LAST)):
        read, _ = codes.sample_times(cycle)
        sign = 1 if cycle % 2 == 0 else -1
        assert input_level(positive, read) - input_level(negative, read) == pytest.approx(sign * VIN), cycle

    # swapped after phi1e has sampled and before the next phi1
    assert codes.INPUT_PS < codes.SWAP_PS and codes.SWAP_PS + codes.EDGE_PS <= codes.PERIOD_PS


def test_codes_set_inside_phi1_of_their_first_cycle(deck, table, ports):
    phi1 = re.fullmatch(r"0 \{vdd\} (\d+)p (\d+)p (\d+)p (\d+)p (\d+)p", pulse(deck, "phi1"))
    delay, rise, _, high, period = (int(value) for value in phi1.groups())
    assert period == codes.PERIOD_PS
    assert codes.INPUT_PS < delay + rise + high
    bits = [name for name in ports if re.fullmatch(r"b\d", name)]
    controls = [(name, lambda row, position=position: row[1][position]) for position, name in enumerate(bits)]
    controls += [("sel1", lambda row: row[2]), ("sel2", lambda row: row[3])]
    for name, value in controls:
        points = pwl(deck, name)
        times = [time for time, _ in points]
        assert times == sorted(set(times)), name
        assert points[0] == (0, value(table[0]))
        for time, level in points[1:]:
            cycle, offset = divmod(time, codes.PERIOD_PS)
            assert cycle >= codes.WARMUP_CYCLES and (cycle - codes.WARMUP_CYCLES) % 2 == 0, (name, time)
            assert offset in (codes.BITS_PS, codes.BITS_PS + codes.EDGE_PS), (name, time)
            # set after phi1 rises and before phi1e samples the input
            assert delay <= offset and offset <= codes.BITS_PS + codes.EDGE_PS <= codes.INPUT_PS, (name, time)
        for cycle in range(codes.WARMUP_CYCLES):
            assert level_at(points, cycle * codes.PERIOD_PS + codes.BITS_PS + codes.EDGE_PS) == value(table[0])
        for row in table:
            first = codes.WARMUP_CYCLES + codes.CYCLES_PER_CODE * row[0]
            for cycle in (first, first + 1):
                for time in codes.sample_times(cycle):
                    assert level_at(points, time) == value(row), (name, row[0], cycle)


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
    for bad in (table[1:], table[:2], [table[0], table[2], *table[3:]]):
        with pytest.raises(CodesError, match="from 0 in steps of 1"):
            codes.deck(bad, 1.35, ports)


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
    broken = write_samples(tmp_path / "broken", "codes = 171\n")
    result = subprocess.run([sys.executable, str(POST), str(broken)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1


# SCHEMATIC RUN

def fake_ngspice(folder, samples, log_lines):
    """Stand-in for ngspice that writes the given samples and log."""
    prepared = folder / "prepared.txt"
    prepared.write_text(samples)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" f"cp {prepared} {codes.SAMPLES}\n"
                      + "".join(f"echo '{line}'\n" for line in log_lines))
    script.chmod(0o755)
    return str(script)


def run_fake(tmp_path, common_mode_time):
    log = ["out_cm_v = 1.650000000000e+00", "summing_cm_v = 1.350000000000e+00"]
    if common_mode_time is not None:
        log.append(f"common_mode_time = {common_mode_time}")
    program = fake_ngspice(tmp_path, samples_text(cycles(straight()), LAST), log)
    return codes.run_schematic("clindb codes bench\n.end\n", [], tmp_path / "run", "/opt/pdk/sky130A",
                               ngspice=program)


@pytest.mark.parametrize("late_ps, passes", [(0, True), (249.5, True), (250.5, False), (-250.5, False),
                                             (codes.GRID_PS, False)])
def test_common_mode_time_against_its_instant(tmp_path, late_ps, passes):
    instant = codes.sample_times(codes.cycle_count(LAST) - 1)[1]
    found = f"{(instant + late_ps) * 1e-12:.12e}"
    if passes:
        gains, printed = run_fake(tmp_path, found)
        assert gains == pytest.approx(straight(), abs=1e-12)
        assert printed == {"out_cm_v": 1.65, "summing_cm_v": 1.35}
    else:
        with pytest.raises(CodesError, match=f"cycle {codes.cycle_count(LAST) - 1} took the common modes at"):
            run_fake(tmp_path, found)


@pytest.mark.parametrize("found", [None, "nan", "4.79975e-05s", "later"])
def test_common_mode_time_missing_or_garbled_fails(tmp_path, found):
    with pytest.raises(CodesError, match="the codes log prints no common_mode_time"):
        run_fake(tmp_path, found)
