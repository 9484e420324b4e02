import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clindb import codes, settle
from clindb.settle import Cycle, SettleError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "settle.py"
LSB_V = 2.0 / 1024
FIRST = codes.WARMUP_CYCLES
LAST = 171
GAINS = {0: 1.0, LAST: 1.9826}
SUPPLY_A = 1.437e-3
SUPPLY_V = 1.7932
REF_PLUS, REF_MINUS = 1.00413, -0.99127      # 0.9977 V of full scale on a 6.43 mV offset
FIELDS = ("cycle", "code", "input", "output", "reference")
PORTS = ["inp", "inn", "outp", "outn", *(f"b{bit}" for bit in range(8)), "sel1", "sel2",
         "phi1", "phi1e", "phi2", "vcm", "vcmx", "ibias", "vdd", "vss"]
IDEAL = f".subckt {settle.REFERENCE_CELL} {' '.join(PORTS)}\n.ends {settle.REFERENCE_CELL}\n"
ROWS = [(0, (0,) * 8, 1, 0, GAINS[0]), (LAST, (1, 1, 0, 1, 0, 1, 0, 1), 1, 1, GAINS[LAST])]


# SAMPLES FILES

def block(code, plus_error=0.0, minus_error=0.0, ref_plus=REF_PLUS, ref_minus=REF_MINUS, inputs=None):
    """Two settling and two measured cycles of one code as (code, input, output, reference).

    The errors are the output minus the reference, in V, of the +Vin and -Vin cycles.
    """
    amplitude = settle.FULL_SCALE_V / GAINS.get(code, 1.5317)
    plus_in, minus_in = inputs or (amplitude, -amplitude)
    return [
        (code, amplitude, 0.8123 * ref_plus, ref_plus),
        (code, -amplitude, 0.9311 * ref_minus, ref_minus),
        (code, plus_in, ref_plus + plus_error, ref_plus),
        (code, minus_in, ref_minus + minus_error, ref_minus),
    ]


def lsb_block(code, error_lsb):
    # unequal shares of the two signs that add up to error_lsb
    return block(code, 1.3 * error_lsb * LSB_V, -0.7 * error_lsb * LSB_V)


def assemble(*blocks):
    rows = [row for rows in blocks for row in rows]
    return [Cycle(FIRST + index, *row) for index, row in enumerate(rows)]


def samples_text(cycles, supply_a=SUPPLY_A, supply_v=SUPPLY_V):
    lines = [f"supply = {supply_a!r}", f"supply_v = {supply_v!r}"]
    for cycle in cycles:
        lines += [f"cycle = {float(cycle.cycle):.12e}", f"code = {float(cycle.code):.12e}",
                  f"input = {cycle.input_v!r}", f"output = {cycle.output_v!r}",
                  f"reference = {cycle.reference_v!r}"]
    return "\n".join(lines) + "\n"


def write_samples(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / settle.SAMPLES
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return folder


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def report_of(tmp_path, cycles, **supply):
    return printed(settle.report(write_samples(tmp_path / "run", samples_text(cycles, **supply))))


def errors_of(*blocks):
    found = settle.figures(assemble(*blocks), SUPPLY_A, SUPPLY_V)
    return {code: found[f"error_code{code}_lsb"] for code in (0, LAST)}


# HAND POINTS

def test_one_millivolt_short_at_full_scale(tmp_path):
    cycles = assemble(block(0), block(LAST, -1e-3, 1e-3, ref_plus=1.0, ref_minus=-1.0))
    values = report_of(tmp_path, cycles)
    assert values["error_code171_lsb"] == pytest.approx(-0.512, abs=1e-9)
    assert values["error_lsb"] == pytest.approx(0.512, abs=1e-9)
    assert values["error_code"] == LAST
    assert values["error_code0_lsb"] == 0.0


def test_supply_figures(tmp_path):
    values = report_of(tmp_path, assemble(block(0), block(LAST)))
    assert values["supply_ma"] == pytest.approx(1.437, rel=1e-12)
    assert values["power_mw"] == pytest.approx(1.437 * 1.7932, rel=1e-12)


def test_common_offset_cancels():
    errors = errors_of(block(0, 0.0173, 0.0173), block(LAST, -0.0041, -0.0041))
    assert errors == {0: pytest.approx(0.0, abs=1e-9), LAST: pytest.approx(0.0, abs=1e-9)}


def test_gain_error_does_not_cancel():
    # output 0.9962 of the reference in both cycles, on a 0.9977 V reference
    plus_error, minus_error = -0.0038 * REF_PLUS, -0.0038 * REF_MINUS
    errors = errors_of(block(0), block(LAST, plus_error, minus_error))
    assert errors[LAST] == pytest.approx(-0.0038 * 0.9977 * 512, rel=1e-9)


def test_unequal_errors_of_the_two_signs():
    errors = errors_of(block(0, 0.00071, -0.00023), block(LAST, -0.00052, 0.00019))
    assert errors[0] == pytest.approx((0.00071 + 0.00023) / 2 * 512, rel=1e-9)
    assert errors[LAST] == pytest.approx(-(0.00052 + 0.00019) / 2 * 512, rel=1e-9)


def test_settling_cycles_are_not_counted():
    cycles = assemble(block(0, 0.00071, -0.00023), block(LAST, 0.00031, 0.00012))
    clean = settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    for index in (0, 1, 4, 5):
        cycle = cycles[index]
        cycles[index] = Cycle(cycle.cycle, cycle.code, cycle.input_v, 0.0371 * cycle.output_v, cycle.reference_v)
    assert settle.figures(cycles, SUPPLY_A, SUPPLY_V) == clean


# WORST CODE

@pytest.mark.parametrize("error_first, error_last, worst", [
    (0.4137, 0.2291, 0),
    (0.2291, 0.4137, LAST),
    (0.2291, -0.4137, LAST),
    (-0.4137, 0.2291, 0),
])
def test_worst_code_is_picked(tmp_path, error_first, error_last, worst):
    values = report_of(tmp_path, assemble(lsb_block(0, error_first), lsb_block(LAST, error_last)))
    assert values["error_code"] == worst
    assert values["error_lsb"] == pytest.approx(0.4137, rel=1e-9)
    assert values["error_code0_lsb"] == pytest.approx(error_first, rel=1e-9)
    assert values["error_code171_lsb"] == pytest.approx(error_last, rel=1e-9)


@pytest.mark.parametrize("sign_first, sign_last", [(1, 1), (1, -1), (-1, 1)])
def test_tie_goes_to_the_first_code(tmp_path, sign_first, sign_last):
    # dyadic values, so both codes come out at exactly 0.25 LSB
    step = 2.0 ** -11
    cycles = assemble(block(0, sign_first * step, -sign_first * step, 1.0, -1.0),
                      block(LAST, sign_last * step, -sign_last * step, 1.0, -1.0))
    values = report_of(tmp_path, cycles)
    assert abs(values["error_code0_lsb"]) == abs(values["error_code171_lsb"]) == 0.25
    assert values["error_code"] == 0


def test_tie_goes_to_the_first_code_out_of_order(tmp_path):
    values = report_of(tmp_path, assemble(lsb_block(0, 0.1187), lsb_block(LAST, 0.3049), lsb_block(50, 0.3049)))
    assert values["error_code"] == LAST


# LIMITS

@pytest.mark.parametrize("error_lsb", [0.5 + 1e-6, -0.5 - 1e-6])
def test_error_past_half_an_lsb_prints_past_it(tmp_path, error_lsb):
    lines = settle.report(write_samples(tmp_path, samples_text(assemble(block(0), lsb_block(LAST, error_lsb)))))
    value = printed(lines)["error_lsb"]
    assert value > 0.5 and value == pytest.approx(0.500001, abs=1e-9)
    assert "error_lsb = 0.5\n" not in "\n".join(lines) + "\n"


def test_error_inside_half_an_lsb_prints_inside_it(tmp_path):
    value = report_of(tmp_path, assemble(block(0), lsb_block(LAST, 0.5 - 1e-6)))["error_lsb"]
    assert value < 0.5 and value == pytest.approx(0.499999, abs=1e-9)


@pytest.mark.parametrize("reference_v, passes", [
    (1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
])
def test_reference_tolerance(reference_v, passes):
    # the same 13.7 mV offset on both signs, which the check must ignore
    ideal = block(LAST, ref_plus=reference_v + 0.0137, ref_minus=-reference_v + 0.0137)
    if passes:
        assert errors_of(block(0), ideal)[LAST] == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(SettleError, match="not a full-scale 1 V"):
            errors_of(block(0), ideal)


@pytest.mark.parametrize("mismatch, passes", [
    (0.99e-3, True), (-0.99e-3, True), (1.01e-3, False), (-1.01e-3, False),
])
def test_input_sizes_of_the_two_signs_match(mismatch, passes):
    # sum of the two inputs against their difference
    difference = 1.0087
    total = mismatch * difference
    inputs = ((difference + total) / 2, (total - difference) / 2)
    if passes:
        errors_of(block(0), block(LAST, inputs=inputs))
    else:
        with pytest.raises(SettleError, match="differ in size"):
            errors_of(block(0), block(LAST, inputs=inputs))


@pytest.mark.parametrize("inputs, passes", [
    ((3.7e-9, -3.7e-9), True),
    ((0.0, 0.0), False),
    ((-0.5043, 0.5043), False),
    ((0.5043, 0.5043), False),
    ((-0.5043, -0.5043), False),
])
def test_measured_cycles_take_plus_then_minus(inputs, passes):
    if passes:
        errors_of(block(0), block(LAST, inputs=inputs))
    else:
        with pytest.raises(SettleError, match=r"do not take \+Vin and then -Vin"):
            errors_of(block(0), block(LAST, inputs=inputs))


# BAD SAMPLES

GOOD = samples_text(assemble(block(0, 0.00031, -0.00017), block(LAST, -0.00044, 0.00012)))


def line_of(field, index):
    return 2 + 5 * index + FIELDS.index(field)


def edited(*changes):
    lines = GOOD.splitlines()
    for change in changes:
        change(lines)
    return "\n".join(lines) + "\n"


def set_line(field, index, value):
    def change(lines):
        lines[line_of(field, index)] = f"{field} = {value}"
    return change


def delete(start, stop):
    return lambda lines: lines.__delitem__(slice(start, stop))


def swap(first, second):
    def change(lines):
        lines[first], lines[second] = lines[second], lines[first]
    return change


def renumbered(offset):
    def change(lines):
        for index in range(8):
            lines[line_of("cycle", index)] = f"cycle = {float(FIRST + index + offset):.12e}"
    return change


def appended(*records):
    return lambda lines: lines.extend(records)


def cycle_lines(cycle, code):
    return (f"cycle = {cycle}", f"code = {code}", "input = 0.5043", "output = 0.99813", "reference = 1.00413")


BAD = {
    "empty": "",
    "blank": "\n   \n",
    "garbled": edited(lambda lines: lines.insert(5, "Error: no such vector vod")),
    "value_with_unit": edited(set_line("output", 2, "0.99813V")),
    "no_header": edited(delete(0, 2)),
    "header_swapped": edited(swap(0, 1)),
    "supply_missing": edited(delete(0, 1)),
    "no_cycle": edited(delete(2, None)),
    "field_missing": edited(delete(line_of("reference", 6), line_of("reference", 6) + 1)),
    "fields_swapped": edited(swap(line_of("output", 3), line_of("reference", 3))),
    "ends_in_cycle": edited(lambda lines: lines.pop()),
    "cycle_fraction": edited(set_line("cycle", 5, 45.5)),
    "code_fraction": edited(set_line("code", 6, 171.5)),
    "cycle_missing": edited(delete(line_of("cycle", 5), line_of("cycle", 6))),
    "cycle_extra": edited(appended(*cycle_lines(48, 171))),
    "cycles_swapped": edited(*(swap(line_of("cycle", 2) + field, line_of("cycle", 3) + field) for field in range(5))),
    "cycles_from_zero": edited(renumbered(-FIRST)),
    "cycles_late": edited(renumbered(1)),
    "code_changes_in_block": edited(set_line("code", 2, LAST)),
    "code_twice": edited(appended(*(line for offset in range(4) for line in cycle_lines(48 + offset, 171)))),
    "input_nan": edited(set_line("input", 0, "nan")),
    "output_nan": edited(set_line("output", 3, "nan")),
    "output_minus_inf": edited(set_line("output", 7, "-inf")),
    "reference_inf": edited(set_line("reference", 6, "inf")),
    "reference_overflow": edited(set_line("reference", 2, "1e999")),
    "signs_swapped": edited(set_line("input", 6, -0.5043), set_line("input", 7, 0.5043)),
    "supply_nan": edited(lambda lines: lines.__setitem__(0, "supply = nan")),
    "supply_inf": edited(lambda lines: lines.__setitem__(0, "supply = inf")),
    "supply_zero": edited(lambda lines: lines.__setitem__(0, "supply = 0.000000000000e+00")),
    "supply_negative": edited(lambda lines: lines.__setitem__(0, "supply = -1.437e-03")),
    "supply_v_nan": edited(lambda lines: lines.__setitem__(1, "supply_v = nan")),
    "supply_v_zero": edited(lambda lines: lines.__setitem__(1, "supply_v = 0")),
    "not_utf8": b"supply = 1.437e-03\nsupply_v = 1.7932\n\xff\xfe\x00cycle\n",
}


def test_good_samples_pass_and_bad_ones_differ():
    cycles, supply_a, supply_v = settle.parse(GOOD)
    assert (supply_a, supply_v, len(cycles)) == (SUPPLY_A, SUPPLY_V, 8)
    assert set(settle.figures(cycles, supply_a, supply_v)) >= {"error_lsb", "error_code", "power_mw"}
    for name, text in BAD.items():
        assert text != GOOD, name


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_samples_fail_in_one_line(capsys, tmp_path, name):
    folder = write_samples(tmp_path, BAD[name])
    with pytest.raises(SettleError):
        settle.report(folder)
    status = settle.main([str(folder)])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("settle: error: "), captured.err


def test_missing_samples_fail(capsys, tmp_path):
    (tmp_path / settle.SAMPLES).mkdir()
    for folder in (tmp_path / "nothing", tmp_path):
        with pytest.raises(SettleError, match="not found"):
            settle.report(folder)
        assert settle.main([str(folder)]) == 1
        assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, message", [
    ("empty", "the settle samples are empty"),
    ("garbled", "unparsed line 6 of the settle samples: 'Error: no such vector vod'"),
    ("header_swapped", "begin with supply_v, supply, expected supply, supply_v"),
    ("no_cycle", "hold no cycle"),
    ("fields_swapped", "line 18 of the settle samples breaks the order"),
    ("ends_in_cycle", "end inside a cycle"),
    ("code_fraction", "code 171.5 on line 33 is not whole"),
    ("code_twice", "code 171 is measured twice"),
    ("code_changes_in_block", "cycles 40 to 43 do not hold one code"),
    ("output_nan", "cycle 43 (code 0) holds a value that is not finite"),
    ("supply_zero", "the mean supply current is 0.0 A"),
])
def test_faults_are_named(tmp_path, name, message):
    with pytest.raises(SettleError, match=re.escape(message)):
        settle.figures(*settle.parse(BAD[name]))


@pytest.mark.parametrize("field, index, value", [("cycle", 4, "nan"), ("code", 1, "inf")])
def test_non_finite_cycle_or_code_fails_cleanly(field, index, value):
    with pytest.raises(SettleError):
        settle.parse(edited(set_line(field, index, value)))


@pytest.mark.parametrize("kept", [slice(0, 4), slice(4, 8)])
def test_samples_cut_to_one_block_fail(kept):
    cycles, supply_a, supply_v = settle.parse(GOOD)
    block_cycles = [Cycle(FIRST + index, cycle.code, cycle.input_v, cycle.output_v, cycle.reference_v)
                    for index, cycle in enumerate(cycles[kept])]
    with pytest.raises(SettleError):
        settle.figures(block_cycles, supply_a, supply_v)


# POST-PROCESSING SCRIPT

def run_script(*arguments, env=None):
    return subprocess.Popen([sys.executable, str(POST), *arguments], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, env={"PATH": "/usr/bin:/bin", "OPENBLAS_NUM_THREADS": "1", **(env or {})})


def test_script_fails_on_bad_samples(tmp_path):
    # one case of each kind, since main is run on all of them above
    folders = {name: write_samples(tmp_path / name, BAD[name])
               for name in ("empty", "garbled", "not_utf8", "fields_swapped", "cycle_fraction", "cycle_missing",
                 "cycle_extra", "output_nan", "supply_nan", "supply_zero")}
    folders["missing"] = tmp_path / "missing"

    # all at once, to keep the run short
    running = {name: run_script(str(folder)) for name, folder in folders.items()}
    for name, process in running.items():
        out, err = process.communicate(timeout=60)
        assert (process.returncode, out) == (1, ""), name
        assert err.startswith("settle: error: ") and len(err.splitlines()) == 1, (name, err)


def test_script_prints_the_hand_point(tmp_path):
    cycles = assemble(block(0), block(LAST, -1e-3, 1e-3, ref_plus=1.0, ref_minus=-1.0))
    folder = write_samples(tmp_path / "run", samples_text(cycles))
    by_argument = run_script(str(folder))
    by_variable = run_script(env={"SIGNOFF_DIR": str(folder)})
    for process in (by_argument, by_variable):
        out, err = process.communicate(timeout=60)
        assert (process.returncode, err) == (0, "")
        values = printed(out.splitlines())
        assert values["error_lsb"] == pytest.approx(0.512, abs=1e-9) and values["error_code"] == LAST


# DECK

@pytest.fixture(scope="module")
def deck():
    return settle.deck(ROWS, 1.35, PORTS, IDEAL)


def pwl_points(deck_text, node):
    lines = deck_text.splitlines()
    start = lines.index(f"v{node} {node} 0 pwl(")
    points = []
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        points += re.findall(r"(\d+)p \{vcm([-+][^}]+)\}", line)
    return [int(time) for time, _ in points], [float(value) for _, value in points]


def measured_cycles(deck_text):
    """(cycle, code, read ps, held ps) of every cycle the deck prints."""
    lines = deck_text.splitlines()
    found = []
    for index, line in enumerate(lines):
        match = re.fullmatch(r"let cycle = (\d+)", line)
        if match:
            code = re.fullmatch(r"let code = (\d+)", lines[index + 1]).group(1)
            read = re.fullmatch(r"let input = vid\[(\d+)\]", lines[index + 2]).group(1)
            held = re.fullmatch(r"let output = vod\[(\d+)\]", lines[index + 3]).group(1)
            assert lines[index + 4] == f"let reference = vor[{held}]"
            assert lines[index + 5] == f"print {' '.join(FIELDS)} >> {settle.SAMPLES}"
            found.append((int(match.group(1)), int(code), int(read) * codes.GRID_PS, int(held) * codes.GRID_PS))
    return found


def test_deck_prints_the_cycles_the_figures_expect(deck):
    plus, minus = pwl_points(deck, "inp"), pwl_points(deck, "inn")
    cycles = []
    for cycle, code, read, held in measured_cycles(deck):
        assert (read, held) == codes.sample_times(cycle)
        difference = float(np.interp(read, *plus) - np.interp(read, *minus))
        cycles.append(Cycle(cycle, code, difference, GAINS[code] * difference, GAINS[code] * difference))
    assert len(cycles) == settle.cycle_count(len(ROWS)) - FIRST == 8
    found = settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    assert found["error_code0_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["error_code171_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_deck_writes_the_supply_first(deck):
    lines = deck.splitlines()
    supply = lines.index(f"print supply supply_v > {settle.SAMPLES}")
    first = lines.index(f"let cycle = {FIRST}")
    assert supply < first
    assert sum(line.endswith(f" > {settle.SAMPLES}") for line in lines) == 1
    stop = int(re.search(r"^tran \S+ (\d+)p", deck, re.MULTILINE).group(1))
    assert measured_cycles(deck)[-1][3] < stop


def test_deck_sets_each_code_for_its_block(deck):
    times, levels = [], []
    lines = deck.splitlines()
    start = lines.index("vb0 b0 0 pwl(")
    for line in lines[start + 1:lines.index("+ )", start)]:
        for time, level in re.findall(r"(\d+)p (\S+)", line):
            times.append(int(time))
            levels.append(1 if level == "{vdd}" else 0)
    for cycle, code, read, _ in measured_cycles(deck):
        assert float(np.interp(read, times, levels)) == (1 if code == LAST else 0), cycle


@pytest.mark.parametrize("rows", [
    [ROWS[1]],
    [ROWS[0]],
    [(85, ROWS[0][1], 1, 0, 1.3377), ROWS[1]],
    [ROWS[1], ROWS[0]],
])
def test_deck_needs_code_0_and_one_more(rows):
    with pytest.raises(SettleError, match="needs code 0"):
        settle.deck(rows, 1.35, PORTS, IDEAL)


@pytest.mark.parametrize("gain", [0.9987, -1.9826, float("nan")])
def test_deck_refuses_a_gain_below_1(gain):
    with pytest.raises(SettleError, match="below 1"):
        settle.deck([ROWS[0], (LAST, ROWS[1][1], 1, 1, gain)], 1.35, PORTS, IDEAL)


def test_deck_takes_a_gain_of_exactly_1():
    assert settle.deck([ROWS[0], (LAST, ROWS[1][1], 1, 1, 1.0)], 1.35, PORTS, IDEAL).endswith(".end\n")


@pytest.mark.parametrize("bits", [(1, 1, 0, 1, 0, 1, 0), (1, 1, 0, 1, 0, 1, 0, 1, 1)])
def test_deck_refuses_a_bit_count_that_does_not_match_the_ports(bits):
    with pytest.raises(SettleError):
        settle.deck([(0, bits, 1, 0, 1.0), (LAST, bits, 1, 1, GAINS[LAST])], 1.35, PORTS, IDEAL)
