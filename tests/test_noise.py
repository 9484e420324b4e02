import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clindb import codes, netlist, noise, ota, piecewise, sizing, stage
from clindb import spec as specs
from clindb.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "noise.py"
COMMITTED = ROOT / "benches" / "noise.sp"
K_B = 1.380649e-23                 # J/K
WARMUP = noise.WARMUP_CYCLES
CYCLES = WARMUP + noise.MEASURED_CYCLES
DRAWS = ("draw_p", "draw_n", "late_p", "late_n")
VCM_V = 1.6483
HOLD_V = 0.3e-3
SAMPLED_V = 0.41e-3
GAIN = 1.9826
OFFSET_V = 0.00317
INPUT_RATIO = 1.0417               # sampled input rms over the size the deck prints
HEADER = ("out_p", "out_n", "vcm", "input_rms", "hold")
PORTS = ["inp", "inn", "outp", "outn", *(f"b{bit}" for bit in range(8)), "sel1", "sel2",
         "phi1", "phi1e", "phi2", "vcm", "vcmx", "ibias", "vdd", "vss"]
ROW = (171, (1, 1, 0, 1, 0, 1, 0, 1), 1, 1)
CA_F, CX_F, CP_F = 1.37e-12, 0.41e-12, 0.083e-12


# SAMPLES FILES

def samples(sampled_v=SAMPLED_V, gain=GAIN, offset_v=OFFSET_V, input_ratio=INPUT_RATIO, residual=None, **change):
    """Header and (cycle, input, output, draws) rows, outputs at gain times the inputs, and a size that gives sampled_v.

    The draws of both inputs have input_ratio times half the size as their
    rms, the input is the difference of the first two, and residual adds
    that many volts rms to the outputs that the inputs do not explain.
    """
    generator = np.random.default_rng(2718)
    size = sampled_v / gain
    target = size * input_ratio

    # The inputs and all the draws together get exactly the target rms.
    draws = generator.standard_normal((noise.MEASURED_CYCLES, len(DRAWS)))
    draws = np.linalg.qr(draws - draws.mean(axis=0))[0]
    draws[:, :2] *= target / np.std(draws[:, 0] - draws[:, 1], ddof=1)
    needed = target ** 2 / 2 * (draws.size - 1) - np.sum(draws[:, :2] ** 2)
    draws[:, 2:] *= math.sqrt(needed / np.sum(draws[:, 2:] ** 2))
    inputs = draws[:, 0] - draws[:, 1]
    outputs = gain * inputs + offset_v
    if residual is not None:
        extra = generator.standard_normal(noise.MEASURED_CYCLES)
        extra -= np.polyval(np.polyfit(inputs, extra, 1), inputs)
        outputs += extra * (residual / np.std(extra, ddof=2))
    rows = [(cycle, 2.3e-5 * (-1) ** cycle, 0.0412 - 0.00093 * cycle, (1.7e-5, -0.6e-5, 0.9e-5, 0.2e-5))
            for cycle in range(WARMUP)]
    rows += [(WARMUP + index, float(input_v), float(output_v), tuple(float(value) for value in drawn))
             for index, (input_v, output_v, drawn) in enumerate(zip(inputs, outputs, draws))]
    header = {"out_p": VCM_V + 0.0123, "out_n": VCM_V - 0.0087, "vcm": VCM_V, "input_rms": size,
              "hold": HOLD_V} | change
    return header, rows


def samples_text(header, rows, late_ps=lambda cycle: (0, 0, 0)):
    """The deck's records, with each cycle's times late_ps after their instants."""
    lines = [f"{name} = {header[name]!r}" for name in HEADER]
    for cycle, input_v, output_v, drawn in rows:
        instants = (*noise.sample_times(cycle), noise.late_time(cycle))
        read, held, later = (time + late for time, late in zip(instants, (*late_ps(cycle), 0, 0)))
        lines += [f"cycle = {float(cycle):.12e}", f"input = {input_v!r}", f"input_time = {read * 1e-12:.12e}",
                  f"output = {output_v!r}", f"output_time = {held * 1e-12:.12e}"]
        lines += [f"{name} = {value!r}" for name, value in zip(DRAWS, drawn)]
        lines.append(f"late_time = {later * 1e-12:.12e}")
    return "\n".join(lines) + "\n"


def write_samples(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / noise.SAMPLES
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return folder


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def report_of(tmp_path, header, rows):
    return printed(noise.report(write_samples(tmp_path / "run", samples_text(header, rows))))


def through_file(header, rows):
    return noise.figures(*noise.parse(samples_text(header, rows)))


def with_row(rows, cycle, input_v, output_v):
    changed = list(rows)
    drawn = changed[cycle][3]
    changed[cycle] = (cycle, input_v, output_v, (input_v + drawn[1], *drawn[1:]))
    return changed


# FIGURES

def test_hold_and_sampled_noise_add_as_root_sum_of_squares(tmp_path):
    values = report_of(tmp_path, *samples())
    assert values["out_mv_rms"] == pytest.approx(math.sqrt(0.3 ** 2 + 0.41 ** 2), rel=1e-9)
    assert values["out_mv_rms"] == pytest.approx(0.50804, abs=1e-5)
    assert values["hold_mv_rms"] == pytest.approx(0.3, rel=1e-12)
    assert values["sampled_mv_rms"] == pytest.approx(0.41, rel=1e-9)


def test_sampled_gain_and_rms():
    header, rows = samples(sampled_v=0.287e-3, gain=2.3719, offset_v=-0.0113)
    found = through_file(header, rows)
    outputs = [row[2] for row in rows[WARMUP:]]
    inputs = [row[1] for row in rows[WARMUP:]]
    assert found["sampled_gain"] == pytest.approx(2.3719, rel=1e-9)
    assert found["sampled_mv_rms"] == pytest.approx(0.287, rel=1e-9)
    assert found["sampled_spread_mv_rms"] == pytest.approx(float(np.std(outputs, ddof=1)) * 1e3, rel=1e-12)
    assert found["sampled_spread_mv_rms"] == pytest.approx(0.287 * INPUT_RATIO, rel=1e-9)
    assert found["input_uv_rms"] == pytest.approx(float(np.std(inputs, ddof=1)) * 1e6, rel=1e-12)
    assert found["residual_uv_rms"] < 1e-6


def test_sampled_part_follows_the_size_and_not_the_draws():
    for ratio in (0.8731, 1.1947):
        found = through_file(*samples(input_ratio=ratio))
        assert found["sampled_mv_rms"] == pytest.approx(SAMPLED_V * 1e3, rel=1e-9)
        assert found["sampled_spread_mv_rms"] == pytest.approx(SAMPLED_V * 1e3 * ratio, rel=1e-9)


@pytest.mark.parametrize("share, passes", [(0.0999, True), (0.1001, False)])
def test_unexplained_output_limit(share, passes):
    spread = SAMPLED_V * INPUT_RATIO
    residual = share * spread / math.sqrt(1 - share ** 2)
    header, rows = samples(residual=residual)
    if passes:
        assert through_file(header, rows)["residual_uv_rms"] == pytest.approx(residual * 1e6, rel=1e-9)
    else:
        with pytest.raises(NoiseError, match="unexplained"):
            through_file(header, rows)


def test_output_offsets_are_printed_in_mv():
    found = through_file(*samples())
    assert found["out_p_offset_mv"] == pytest.approx(12.3, rel=1e-9)
    assert found["out_n_offset_mv"] == pytest.approx(-8.7, rel=1e-9)


def test_warmup_is_not_counted():
    header, rows = samples()
    clean = through_file(header, rows)
    for cycle in range(WARMUP):
        assert through_file(header, with_row(rows, cycle, -7.3e20, 1e30)) == clean, cycle


def test_first_measured_cycle_counts():
    header, rows = samples()
    clean = through_file(header, rows)
    _, input_v, output_v, _ = rows[WARMUP]
    found = through_file(header, with_row(rows, WARMUP, input_v, output_v + 0.000037))
    assert found["sampled_mv_rms"] != pytest.approx(clean["sampled_mv_rms"], rel=1e-6)


def test_nan_in_a_warmup_output_fails():
    header, rows = samples()
    with pytest.raises(NoiseError):
        through_file(header, with_row(rows, WARMUP - 1, 2.3e-5, float("nan")))


# LIMITS

def test_output_noise_past_its_limit_prints_past_it(tmp_path):
    sampled_mv = math.sqrt((0.56 + 1e-6) ** 2 - 0.3 ** 2)
    lines = noise.report(write_samples(tmp_path, samples_text(*samples(sampled_v=sampled_mv * 1e-3))))
    value = printed(lines)["out_mv_rms"]
    assert value > 0.56 and value == pytest.approx(0.560001, abs=1e-9)
    assert "out_mv_rms = 0.56" not in lines


def test_output_noise_inside_its_limit_prints_inside_it(tmp_path):
    sampled_mv = math.sqrt((0.56 - 1e-6) ** 2 - 0.3 ** 2)
    value = report_of(tmp_path, *samples(sampled_v=sampled_mv * 1e-3))["out_mv_rms"]
    assert value < 0.56 and value == pytest.approx(0.559999, abs=1e-9)


@pytest.mark.parametrize("name", ["out_p", "out_n"])
@pytest.mark.parametrize("offset_v, passes", [
    (0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False),
])
def test_outputs_must_sit_near_vcm(name, offset_v, passes):
    header, rows = samples(**{name: VCM_V + offset_v})
    if passes:
        assert through_file(header, rows)[f"{name}_offset_mv"] == pytest.approx(offset_v * 1e3, rel=1e-9)
    else:
        with pytest.raises(NoiseError, match=f"{name} sits .* more than 50 mV"):
            through_file(header, rows)


@pytest.mark.parametrize("ratio, passes", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_sampled_inputs_must_match_their_size(ratio, passes):
    header, rows = samples(input_ratio=ratio)
    if passes:
        through_file(header, rows)
    else:
        with pytest.raises(NoiseError, match="not read on the noise points"):
            through_file(header, rows)


# BAD SAMPLES

GOOD_HEADER, GOOD_ROWS = samples()
GOOD = samples_text(GOOD_HEADER, GOOD_ROWS)


def line_of(field, cycle):
    return len(HEADER) + len(noise.FIELDS) * cycle + noise.FIELDS.index(field)


def edited(*changes):
    lines = GOOD.splitlines()
    for change in changes:
        change(lines)
    return "\n".join(lines) + "\n"


def shifted(late_ps):
    return samples_text(GOOD_HEADER, GOOD_ROWS, late_ps)


def set_line(index, text):
    return lambda lines: lines.__setitem__(index, text)


def set_header(name, value):
    return set_line(HEADER.index(name), f"{name} = {value}")


def set_field(field, cycle, value):
    return set_line(line_of(field, cycle), f"{field} = {value}")


def delete(start, stop):
    return lambda lines: lines.__delitem__(slice(start, stop))


def swap(first, second):
    def change(lines):
        lines[first], lines[second] = lines[second], lines[first]
    return change


def renumbered(offset):
    def change(lines):
        for cycle in range(CYCLES):
            lines[line_of("cycle", cycle)] = f"cycle = {float(cycle + offset):.12e}"
    return change


BAD = {
    "empty": "",
    "blank": "\n \n\n",
    "garbled": edited(lambda lines: lines.insert(5, "Error: no such vector onoise_total")),
    "value_with_unit": edited(set_header("hold", "3e-4V")),
    "no_header": edited(delete(0, len(HEADER))),
    "vcm_missing": edited(delete(2, 3)),
    "hold_missing": edited(delete(4, 5)),
    "header_swapped": edited(swap(0, 1)),
    "output_missing": edited(delete(line_of("output", 13), line_of("output", 13) + 1)),
    "fields_swapped": edited(swap(line_of("input", 12), line_of("output", 12))),
    "ends_in_cycle": edited(lambda lines: lines.pop()),
    "cycle_fraction": edited(set_field("cycle", 17, 17.5)),
    "cycle_nan": edited(set_field("cycle", 18, "nan")),
    "cycle_missing": edited(delete(line_of("cycle", 13), line_of("cycle", 14))),
    "cycle_extra": edited(lambda lines: lines.extend(samples_text(GOOD_HEADER, [(CYCLES, 1.3e-4, 3.1e-3, (1.1e-4, -0.2e-4, 0.4e-4, 0.7e-4))])
                                                     .splitlines()[len(HEADER):])),
    "cycles_from_one": edited(renumbered(1)),
    "cycles_swapped": edited(*(swap(line_of("cycle", 20) + field, line_of("cycle", 21) + field)
                               for field in range(len(noise.FIELDS)))),
    "warmup_only": edited(delete(line_of("cycle", WARMUP), None)),
    "hold_nan": edited(set_header("hold", "nan")),
    "hold_inf": edited(set_header("hold", "inf")),
    "hold_zero": edited(set_header("hold", "0.000000000000e+00")),
    "hold_negative": edited(set_header("hold", -3e-4)),
    "out_p_nan": edited(set_header("out_p", "nan")),
    "out_n_inf": edited(set_header("out_n", "-inf")),
    "vcm_nan": edited(set_header("vcm", "NaN")),
    "input_rms_nan": edited(set_header("input_rms", "nan")),
    "input_rms_zero": edited(set_header("input_rms", 0.0)),
    "input_rms_negative": edited(set_header("input_rms", -1.988e-4)),
    "output_nan": edited(set_field("output", 22, "nan")),
    "output_overflow": edited(set_field("output", WARMUP, "1e999")),
    "input_inf": edited(set_field("input", CYCLES - 1, "-inf")),
    "out_p_far": edited(set_header("out_p", VCM_V + 0.3127)),
    "inputs_off_points": edited(set_header("input_rms", 2 * GOOD_HEADER["input_rms"])),
    "not_utf8": b"out_p = 1.66\nout_n = 1.64\n\xff\xfe\x00vcm\n",
    "grid_late": shifted(lambda cycle: (noise.GRID_PS, noise.GRID_PS)),
    "grid_early": shifted(lambda cycle: (-noise.GRID_PS, -noise.GRID_PS)),
    "output_grid_late": shifted(lambda cycle: (0, noise.GRID_PS)),
    "warmup_time_late": shifted(lambda cycle: (126, 0) if cycle == 1 else (0, 0)),
    "input_time_missing": edited(delete(line_of("input_time", 14), line_of("input_time", 14) + 1)),
    "output_time_missing": edited(delete(line_of("output_time", 15), line_of("output_time", 15) + 1)),
    "input_time_unit": edited(set_field("input_time", 14, "1.809e-06s")),
    "output_time_nan": edited(set_field("output_time", 16, "nan")),
    "input_time_inf": edited(set_field("input_time", 17, "inf")),
    "output_time_first": edited(swap(line_of("output", 18), line_of("output_time", 18))),
    "input_times_swapped": edited(swap(line_of("input_time", 19), line_of("input_time", 20))),
    "late_time_late": edited(set_field("late_time", 11, repr((noise.late_time(11) + 126) * 1e-12))),
    "late_time_missing": edited(delete(line_of("late_time", 12), line_of("late_time", 12) + 1)),
    "late_p_nan": edited(set_field("late_p", 10, "nan")),
    "draw_n_missing": edited(delete(line_of("draw_n", 9), line_of("draw_n", 9) + 1)),
    "input_not_its_draws": edited(set_field("draw_p", 8, repr(GOOD_ROWS[8][3][0] + 1e-9))),
    "late_draws_doubled": samples_text(GOOD_HEADER, [(*row[:3], (*row[3][:2], 2 * row[3][2], 2 * row[3][3]))
                                                     for row in GOOD_ROWS]),
}


def test_good_samples_pass_and_bad_ones_differ():
    header, cycles = noise.parse(GOOD)
    assert header == GOOD_HEADER and len(cycles) == CYCLES
    assert noise.figures(header, cycles)["out_mv_rms"] < 0.56
    for name, text in BAD.items():
        assert text != GOOD, name


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_samples_fail_in_one_line(capsys, tmp_path, name):
    folder = write_samples(tmp_path, BAD[name])
    with pytest.raises(NoiseError):
        noise.report(folder)
    status = noise.main([str(folder)])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("noise: error: "), captured.err


def test_missing_samples_fail(capsys, tmp_path):
    (tmp_path / noise.SAMPLES).mkdir()
    for folder in (tmp_path / "nothing", tmp_path):
        with pytest.raises(NoiseError, match="not found"):
            noise.report(folder)
        assert noise.main([str(folder)]) == 1
        assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, message", [
    ("empty", "the noise samples are empty"),
    ("garbled", "unparsed line 6 of the noise samples: 'Error: no such vector onoise_total'"),
    ("hold_missing", "begin with out_p, out_n, vcm, input_rms, cycle, expected out_p"),
    ("fields_swapped", f"line {line_of('cycle', 12) + 1} of the noise samples breaks the cycle, input, input_time, "
                       "output, output_time, draw_p, draw_n, late_p, late_n, late_time order"),
    ("ends_in_cycle", "end inside a cycle"),
    ("cycle_missing", "sample 13 is numbered cycle 14"),
    ("late_p_nan", "cycle 10 of the samples holds a value that is not finite"),
    ("draw_n_missing", f"line {line_of('cycle', 9) + 1} of the noise samples breaks"),
    ("late_time_missing", f"line {line_of('cycle', 12) + 1} of the noise samples breaks"),
    ("input_not_its_draws", "cycle 8 reads an input of"),
    ("late_draws_doubled", "so they were not read on the noise points"),
    ("hold_nan", "hold is nan, so the run failed"),
    ("hold_negative", "the hold-phase noise is -0.0003 V, not above 0"),
    ("input_rms_zero", "the sampled-noise size is 0.0 V, not above 0"),
    ("output_nan", "cycle 22 of the samples holds a value that is not finite"),
])
def test_faults_are_named(name, message):
    with pytest.raises(NoiseError, match=re.escape(message)):
        noise.figures(*noise.parse(BAD[name]))


# SAMPLE TIMES

def instant_ns(cycle, field):
    return noise.sample_times(cycle)[field] * 1e-3


@pytest.mark.parametrize("name, message", [
    ("grid_late", f"cycle 0 took the input at {instant_ns(0, 0) + 0.25:.4f} ns, {instant_ns(0, 0):.4f} ns intended, "
                  "more than half the 250 ps grid apart"),
    ("grid_early", f"cycle 0 took the input at {instant_ns(0, 0) - 0.25:.4f} ns, {instant_ns(0, 0):.4f} ns"),
    ("output_grid_late", f"cycle 0 took the output at {instant_ns(0, 1) + 0.25:.4f} ns, {instant_ns(0, 1):.4f} ns"),
    ("warmup_time_late", f"cycle 1 took the input at {instant_ns(1, 0) + 0.126:.4f} ns, {instant_ns(1, 0):.4f} ns"),
    ("output_time_nan", f"cycle 16 took the output at nan ns, {instant_ns(16, 1):.4f} ns intended"),
    ("input_time_inf", f"cycle 17 took the input at inf ns, {instant_ns(17, 0):.4f} ns intended"),
    ("input_times_swapped", f"cycle 19 took the input at {instant_ns(20, 0):.4f} ns, {instant_ns(19, 0):.4f} ns"),
    ("input_time_missing", f"line {line_of('cycle', 14) + 1} of the noise samples breaks the cycle, input, "
                           "input_time, output, output_time, draw_p"),
    ("output_time_missing", f"line {line_of('cycle', 15) + 1} of the noise samples breaks"),
    ("output_time_first", f"line {line_of('cycle', 18) + 1} of the noise samples breaks"),
    ("input_time_unit", f"unparsed line {line_of('input_time', 14) + 1} of the noise samples: "
                        "'input_time = 1.809e-06s'"),
    ("late_time_late", f"cycle 11 took the late draws at {noise.late_time(11) * 1e-3 + 0.126:.4f} ns, "
                       f"{noise.late_time(11) * 1e-3:.4f} ns intended"),
])
def test_time_faults_are_named(name, message):
    with pytest.raises(NoiseError, match=re.escape(message)):
        noise.figures(*noise.parse(BAD[name]))


@pytest.mark.parametrize("field", [0, 1], ids=["input", "output"])
@pytest.mark.parametrize("late_ps, passes", [(124.5, True), (125.5, False), (-124.5, True), (-125.5, False)])
def test_half_a_step_either_side_of_the_last_cycle(field, late_ps, passes):
    # the last cycle has the latest times, so the fewest digits below the picosecond
    def late(cycle):
        return tuple(late_ps if cycle == CYCLES - 1 and index == field else 0 for index in range(2))

    text = samples_text(GOOD_HEADER, GOOD_ROWS, late)
    if passes:
        assert noise.figures(*noise.parse(text)) == noise.figures(*noise.parse(GOOD))
    else:
        with pytest.raises(NoiseError, match=f"cycle {CYCLES - 1} took the {('input', 'output')[field]} at"):
            noise.figures(*noise.parse(text))


# POST-PROCESSING SCRIPT

def run_script(*arguments, env=None):
    return subprocess.Popen([sys.executable, str(POST), *arguments], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, env={"PATH": "/usr/bin:/bin", "OPENBLAS_NUM_THREADS": "1", **(env or {})})


def test_script_fails_on_bad_samples(tmp_path):
    # one case of each kind, since main is run on all of them above
    folders = {name: write_samples(tmp_path / name, BAD[name])
               for name in ("empty", "garbled", "not_utf8", "fields_swapped", "cycle_fraction", "cycle_missing",
                 "cycle_extra", "hold_nan", "output_nan", "hold_zero", "grid_late", "output_time_nan")}
    folders["missing"] = tmp_path / "missing"

    # all at once, to keep the run short
    running = {name: run_script(str(folder)) for name, folder in folders.items()}
    for name, process in running.items():
        out, err = process.communicate(timeout=60)
        assert (process.returncode, out) == (1, ""), name
        assert err.startswith("noise: error: ") and len(err.splitlines()) == 1, (name, err)


def test_script_prints_the_hand_point(tmp_path):
    folder = write_samples(tmp_path / "run", GOOD)
    by_argument = run_script(str(folder))
    by_variable = run_script(env={"SIGNOFF_DIR": str(folder)})
    for process in (by_argument, by_variable):
        out, err = process.communicate(timeout=60)
        assert (process.returncode, err) == (0, "")
        values = printed(out.splitlines())
        assert values["out_mv_rms"] == pytest.approx(math.sqrt(0.3 ** 2 + 0.41 ** 2), rel=1e-9)
        assert values["sampled_gain"] == pytest.approx(GAIN, rel=1e-9)


# KT/C SIZES

def test_input_coefficient_by_hand():
    expected = math.sqrt(K_B * (1.37e-12 + 0.41e-12 + 0.083e-12)) / (1.37e-12 + 0.41e-12)
    assert noise.input_coefficient(CA_F, CX_F, CP_F) == pytest.approx(expected, rel=1e-12)
    assert noise.input_coefficient(CA_F, CX_F, CP_F) == pytest.approx(2.84923e-6, rel=1e-5)


def test_sampled_output_rms_by_hand():
    expected = math.sqrt(2 * K_B * 358.15 * (1.37e-12 + 0.41e-12 + 0.083e-12)) / (1.37e-12 - 0.41e-12)
    assert noise.sampled_output_rms(CA_F, CX_F, CP_F, 358.15) == pytest.approx(expected, rel=1e-12)
    assert noise.sampled_output_rms(CA_F, CX_F, CP_F, 358.15) == pytest.approx(141.392e-6, rel=1e-5)


def test_input_size_reaches_the_sampled_output_through_the_gain():
    # two inputs of coefficient sqrt(T) each, amplified by (Ca + Cx)/(Ca - Cx)
    gain = (CA_F + CX_F) / (CA_F - CX_F)
    differential = noise.input_coefficient(CA_F, CX_F, CP_F) * math.sqrt(2 * 358.15)
    assert differential * gain == pytest.approx(noise.sampled_output_rms(CA_F, CX_F, CP_F, 358.15), rel=1e-12)


@pytest.mark.parametrize("ca_f, cx_f, cp_f", [
    (1.37e-12, 1.37e-12, 0.083e-12),
    (1.37e-12, 1.41e-12, 0.083e-12),
    (1.37e-12, -0.41e-12, 0.083e-12),
    (1.37e-12, 0.41e-12, -0.083e-12),
    (float("nan"), 0.41e-12, 0.083e-12),
])
def test_kt_c_refuses_bad_capacitors(ca_f, cx_f, cp_f):
    with pytest.raises(NoiseError):
        noise.input_coefficient(ca_f, cx_f, cp_f)
    with pytest.raises(NoiseError):
        noise.sampled_output_rms(ca_f, cx_f, cp_f, 358.15)


@pytest.mark.parametrize("temperature_k", [0.0, -233.15, float("nan")])
def test_sampled_output_rms_refuses_a_bad_temperature(temperature_k):
    with pytest.raises(NoiseError):
        noise.sampled_output_rms(CA_F, CX_F, CP_F, temperature_k)


# DECK

@pytest.fixture(scope="module")
def deck():
    return noise.deck(ROW, 1.35, PORTS, noise.input_coefficient(CA_F, CX_F, CP_F), ["n3", "n7"])


def pulse(deck_text, name):
    line = next(line for line in deck_text.splitlines() if line.startswith(f"v{name} {name} 0 pulse("))
    return re.search(r"pulse\((.*)\)$", line).group(1).split()


def picoseconds(word):
    return int(re.fullmatch(r"(\d+)p", word).group(1))


def loop_times(deck_text, name):
    """Instants in ps that the sampling loop reads with the let card of name."""
    match = re.search(rf"^  let {name} = \(cycle\*(\d+) \+ (\d+)\)/(\d+)$", deck_text, re.MULTILINE)
    period, offset, grid = (int(value) for value in match.groups())
    assert (period, grid) == (codes.PERIOD_PS, noise.GRID_PS) and offset % grid == 0
    return [cycle * period + offset for cycle in range(CYCLES)]


def test_deck_reads_the_inputs_on_trnoise_points(deck):
    assert deck.count(f"trnoise(1 {noise.NOISE_STEP_PS}p 0 0)") == 2
    assert f"while cycle < {CYCLES}" in deck.splitlines()
    for time in loop_times(deck, "read"):
        steps, rest = divmod(time, noise.NOISE_STEP_PS)
        assert rest == 0 and steps % 2 == 1, time


def test_deck_reads_the_inputs_inside_the_fall_of_phi1e(deck):
    low, high, delay, rise, fall, width, period = pulse(deck, "phi1e")
    assert (low, high) == ("0", "{vdd}") and picoseconds(period) == codes.PERIOD_PS
    fall_start = picoseconds(delay) + picoseconds(rise) + picoseconds(width)
    for time in loop_times(deck, "read"):
        assert fall_start < time % codes.PERIOD_PS < fall_start + picoseconds(fall), time


def test_deck_holds_the_output_at_the_fall_of_phi2(deck):
    high, low, delay, *_ = pulse(deck, "phi2")
    assert (high, low) == ("{vdd}", "0")
    for time in loop_times(deck, "held"):
        assert time % codes.PERIOD_PS == picoseconds(delay), time
    stop = picoseconds(re.search(r"^tran \S+ (\d+p)", deck, re.MULTILINE).group(1))
    assert loop_times(deck, "held")[-1] < stop


def test_phi2_is_high_at_t0_and_phi1_low(deck):
    assert pulse(deck, "phi2")[:2] == ["{vdd}", "0"] and picoseconds(pulse(deck, "phi2")[2]) > 0
    for name in ("phi1", "phi1e"):
        assert pulse(deck, name)[:2] == ["0", "{vdd}"] and picoseconds(pulse(deck, name)[2]) > 0


def test_deck_writes_the_header_in_the_order_parse_expects(deck):
    lines = deck.splitlines()
    order = [lines.index(f"print out_p out_n vcm input_rms > {noise.SAMPLES}"),
             lines.index(f"print hold >> {noise.SAMPLES}"),
             lines.index(f"  print {' '.join(noise.FIELDS)} >> {noise.SAMPLES}")]
    assert order == sorted(order)
    assert sum(line.endswith(f" > {noise.SAMPLES}") for line in lines) == 1


def test_deck_reads_each_time_where_it_reads_the_value(deck):
    lines = deck.splitlines()
    start = lines.index(f"while cycle < {CYCLES}")
    loop = lines[start + 1:lines.index("end", start)]
    assert [line.split(" = ")[0] for line in loop[:2]] == ["  let read", "  let held"]
    assert loop[2:6] == ["  let input = vid[read]", "  let input_time = time[read]",
                         "  let output = vod[held]", "  let output_time = time[held]"]
    assert loop_times(deck, "read") == [noise.sample_times(cycle)[0] for cycle in range(CYCLES)]
    assert loop_times(deck, "held") == [noise.sample_times(cycle)[1] for cycle in range(CYCLES)]

    # the times are print records only, so the run takes no more points
    stop = noise.sample_times(CYCLES - 1)[1] + codes.EDGE_PS
    assert [line for line in lines if line.startswith(("save", "tran", "linearize"))] == [
        "save v(outp) v(outn) v(inp) v(inn) v(vcm)", f"tran {noise.GRID_PS}p {stop}p 0 {noise.MAX_STEP_PS}p",
        "linearize vod vid dp dn"]

    # both inputs at the input instant and at the next trnoise point
    assert loop[6:12] == [f"  let late = read + {noise.NOISE_STEP_PS // noise.GRID_PS}", "  let draw_p = dp[read]",
                          "  let draw_n = dn[read]", "  let late_p = dp[late]", "  let late_n = dn[late]",
                          "  let late_time = time[late]"]
    assert "let dp = v(inp) - v(vcm)" in lines and "let dn = v(inn) - v(vcm)" in lines
    for cycle in range(CYCLES):
        steps, rest = divmod(noise.late_time(cycle), noise.NOISE_STEP_PS)
        assert rest == 0 and steps % 2 == 0 and noise.late_time(cycle) < stop


def test_deck_sets_the_code(deck):
    lines = deck.splitlines()
    for name, level in zip([f"b{bit}" for bit in range(8)] + ["sel1", "sel2"], [*ROW[1], ROW[2], ROW[3]]):
        assert f"v{name} {name} 0 {'{vdd}' if level else '0'}" in lines


@pytest.mark.parametrize("coefficient", [0.0, -2.849e-6, float("nan"), float("inf")])
def test_deck_refuses_a_bad_trnoise_size(coefficient):
    with pytest.raises(NoiseError, match="trnoise size"):
        noise.deck(ROW, 1.35, PORTS, coefficient, ["n3"])


@pytest.mark.parametrize("word", [ROW[1][:7], (*ROW[1], 0)])
def test_deck_refuses_a_bit_count_that_does_not_match_the_ports(word):
    with pytest.raises(NoiseError, match="bits"):
        noise.deck((ROW[0], word, 1, 1), 1.35, PORTS, 2.849e-6, ["n3"])


def test_committed_deck_is_fresh():
    design = sizing.design_for(specs.load(sizing.RELEASE_SPEC))
    last = piecewise.rows(design.plan, design.split)[-1]
    unit = design.mim.corners["low"].capacitance(design.spec.unit_um, design.spec.unit_um)
    figures, _ = ota.design(ROOT / "build" / "lut")
    cp = stage.summing_cp(figures, stage.wiring(design, ROOT / "netlist" / "summing.json"))
    coefficient = noise.input_coefficient(float(last[5]) * unit, float(last[4]) * unit, cp)
    committed = COMMITTED.read_text()
    vcmx = float(re.search(r"^\.param vcm=\S+ vcmx=(\S+)$", committed, re.MULTILINE).group(1))
    ports = netlist.fine_ports(design.array)
    assert committed == noise.deck(last[:4], vcmx, ports, coefficient, design.array.inner_nets())
