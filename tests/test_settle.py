import dataclasses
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
FIRST = settle.WARMUP_CYCLES
LAST = 171
GAINS = {0: 1.0, LAST: 1.9826}
BETAS = {0: 0.5, LAST: 0.3517}
MILLERS = {0: 0.0, LAST: 0.0413}
SUPPLY_A = 1.437e-3
SUPPLY_V = 1.7932
REF_PLUS, REF_MINUS = 1.00413, -0.99127      # 0.9977 V of full scale on a 6.43 mV offset
CHARGE_V = 0.00173                           # summing nodes at the input instant
DRAIN_CHARGE_V = -0.0214                     # pair drains at the input instant
FIELDS = ("cycle", "code", "beta", "miller", "input_time", "input", "charge", "drain_charge", "held_time",
          "summing", "drain", "output", "reference", "early_time", "early")
INSTANTS = {"input_time": codes.INPUT_PS, "held_time": codes.SAMPLE_PS, "early_time": codes.SAMPLE_PS - 20000}
ATTRIBUTES = {"beta": "beta", "miller": "miller", "input": "input_v", "charge": "charge_v",
              "drain_charge": "drain_charge_v", "summing": "summing_v", "drain": "drain_v", "output": "output_v",
              "reference": "reference_v", "early": "early_v"}
PORTS = ["inp", "inn", "outp", "outn", *(f"b{bit}" for bit in range(8)), "sel1", "sel2",
         "phi1", "phi1e", "phi2", "vcm", "vcmx", "ibias", "vdd", "vss"]
IDEAL = f".subckt {settle.REFERENCE_CELL} {' '.join(PORTS)}\n.ends {settle.REFERENCE_CELL}\n"
BITS_LAST = (1, 1, 0, 1, 0, 1, 0, 1)
ROWS = [(0, (0,) * 8, 1, 0, GAINS[0], BETAS[0], MILLERS[0]),
        (LAST, BITS_LAST, 1, 1, GAINS[LAST], BETAS[LAST], MILLERS[LAST])]


# SAMPLES FILES

def pair(value):
    return tuple(value) if isinstance(value, tuple) else (value, value)


def block(code, summing=(0.0, 0.0), drain=(0.0, 0.0), copy=(0.0, 0.0), reference=(REF_PLUS, REF_MINUS),
          drift=(0.0, 0.0), inputs=None, beta=None, miller=None, charge=CHARGE_V, drain_charge=DRAIN_CHARGE_V):
    """Two settling and two measured cycles of one code, as Cycle fields without the cycle and its times.

    summing and drain are the moves of the +Vin and -Vin cycles from the input instant to the end of the
    hold, copy is the output minus the reference and drift the reference minus its early reading, all in V.
    beta, miller, charge and drain_charge take one value or one per measured cycle.
    """
    amplitude = settle.FULL_SCALE_V / GAINS.get(code, 1.5317)
    betas = pair(BETAS.get(code, 0.4129) if beta is None else beta)
    millers = pair(MILLERS.get(code, 0.0287) if miller is None else miller)
    charges, drain_charges = pair(charge), pair(drain_charge)
    plus_in, minus_in = inputs or (amplitude, -amplitude)

    # settling cycles, far from settled and never gated
    rows = [dict(code=code, beta=betas[0], miller=millers[0], input_v=sign * amplitude, charge_v=0.0213,
                 drain_charge_v=0.0871, summing_v=0.0377 * sign, drain_v=-0.1123 * sign, output_v=0.8123 * level,
                 reference_v=level, early_v=0.9311 * level)
            for sign, level in ((1, REF_PLUS), (-1, REF_MINUS))]

    for index, input_v in enumerate((plus_in, minus_in)):
        rows.append(dict(code=code, beta=betas[index], miller=millers[index], input_v=input_v,
                         charge_v=charges[index], drain_charge_v=drain_charges[index],
                         summing_v=charges[index] + summing[index], drain_v=drain_charges[index] + drain[index],
                         output_v=reference[index] + copy[index], reference_v=reference[index],
                         early_v=reference[index] - drift[index]))
    return rows


def times_of(cycle, shift_ps=0):
    return tuple((name, (cycle * codes.PERIOD_PS + instant + shift_ps) * 1e-12) for name, instant in INSTANTS.items())


def assemble(*blocks, start=FIRST):
    rows = [row for rows in blocks for row in rows]
    return [Cycle(cycle=start + index, times=times_of(start + index), **row) for index, row in enumerate(rows)]


def lsb_block(code, error_lsb):
    """A block whose figure is error_lsb, from unequal summing moves and a drain term."""
    beta, miller = BETAS.get(code, 0.4129), MILLERS.get(code, 0.0287)
    drain = (1.5e-3, -0.7e-3)
    residual = beta * (error_lsb * LSB_V + miller * 1.1e-3)
    return block(code, summing=(1.3 * residual, -0.7 * residual), drain=drain)


def cycle_records(cycles):
    lines = []
    for cycle in cycles:
        values = {name: getattr(cycle, attribute) for name, attribute in ATTRIBUTES.items()}
        values.update(cycle.times)
        lines += [f"cycle = {float(cycle.cycle):.12e}", f"code = {float(cycle.code):.12e}"]
        lines += [f"{name} = {values[name]!r}" for name in FIELDS[2:]]
    return lines


def samples_text(cycles, supply_a=SUPPLY_A, supply_v=SUPPLY_V):
    return "\n".join([f"supply = {supply_a!r}", f"supply_v = {supply_v!r}", *cycle_records(cycles)]) + "\n"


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


def figures_of(*blocks):
    return settle.figures(assemble(*blocks), SUPPLY_A, SUPPLY_V)


def errors_of(*blocks):
    found = figures_of(*blocks)
    return {code: found[f"error_code{code}_lsb"] for code in (0, LAST)}


# HAND POINTS

def test_summing_residual_over_beta(tmp_path):
    # 0.1 mV at beta 0.5 is 0.2 mV at the output
    cycles = assemble(block(0), block(LAST, summing=(1e-4, -1e-4), beta=0.5, miller=0.0))
    values = report_of(tmp_path, cycles)
    assert values["error_code171_lsb"] == pytest.approx(0.1024, abs=1e-9)
    assert values["error_lsb"] == pytest.approx(0.1024, abs=1e-9)
    assert values["error_code"] == LAST
    assert values["error_code0_lsb"] == 0.0


def test_drain_term_is_subtracted(tmp_path):
    # 0.4 mV from the summing nodes less 0.03 of a 4 mV drain residual. A swapped sign gives 0.52 mV,
    # a doubled drain term 0.16 mV and a doubled summing term 0.68 mV.
    cycles = assemble(block(0), block(LAST, summing=(1.4e-4, -0.6e-4), drain=(3e-3, -5e-3), beta=0.25, miller=0.03))
    values = report_of(tmp_path, cycles)
    assert values["error_code171_lsb"] == pytest.approx(0.28e-3 / LSB_V, abs=1e-9)
    assert values["error_code171_lsb"] == pytest.approx(0.14336, abs=1e-9)


def test_negative_error_prints_its_size(tmp_path):
    values = report_of(tmp_path, assemble(block(0), block(LAST, summing=(-1e-4, 1e-4), beta=0.5, miller=0.0)))
    assert values["error_code171_lsb"] == pytest.approx(-0.1024, abs=1e-9)
    assert values["error_lsb"] == pytest.approx(0.1024, abs=1e-9)


def test_supply_figures(tmp_path):
    values = report_of(tmp_path, assemble(block(0), block(LAST)))
    assert values["supply_ma"] == pytest.approx(1.437, rel=1e-12)
    assert values["power_mw"] == pytest.approx(1.437 * 1.7932, rel=1e-12)


@pytest.mark.parametrize("summing, drain", [
    ((1e-4, -1e-4), (4e-3, -4e-3)),
    ((2e-4, 0.0), (8e-3, 0.0)),
    ((0.0, -2e-4), (0.0, -8e-3)),
    ((1.7e-4, -0.3e-4), (-1e-3, -9e-3)),
])
def test_unequal_residuals_of_the_two_signs(summing, drain):
    # every case has a 0.1 mV summing residual and a 4 mV drain residual
    errors = errors_of(block(0, summing=summing), block(LAST, summing=summing, drain=drain))
    assert errors[0] == pytest.approx(1e-4 / 0.5 / LSB_V, rel=1e-9)
    assert errors[LAST] == pytest.approx((1e-4 / 0.3517 - 0.0413 * 4e-3) / LSB_V, rel=1e-9)


@pytest.mark.parametrize("attribute", ["charge_v", "summing_v", "drain_charge_v", "drain_v"])
@pytest.mark.parametrize("offset", [0.0173, -0.0041])
def test_common_offset_of_a_node_cancels(attribute, offset):
    cycles = assemble(block(0, summing=(3.1e-4, -1.7e-4)),
                      block(LAST, summing=(-4.4e-4, 1.2e-4), drain=(2.2e-3, -0.9e-3)))
    clean = settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    for index in (2, 3, 6, 7):
        cycle = cycles[index]
        cycles[index] = dataclasses.replace(cycle, **{attribute: getattr(cycle, attribute) + offset})
    found = settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    assert found["error_code0_lsb"] == pytest.approx(clean["error_code0_lsb"], abs=1e-9)
    assert found["error_code171_lsb"] == pytest.approx(clean["error_code171_lsb"], abs=1e-9)


def test_output_does_not_enter_the_figure():
    errors = errors_of(block(0, copy=(0.0071, -0.0023)), block(LAST, copy=(-0.0052, 0.0019)))
    assert errors == {0: 0.0, LAST: 0.0}


def test_copy_error_of_unequal_signs():
    found = figures_of(block(0, copy=(0.00071, -0.00023)), block(LAST, copy=(-0.00052, 0.00019)))
    assert found["copy_error_code0_lsb"] == pytest.approx((0.00071 + 0.00023) / 2 * 512, rel=1e-9)
    assert found["copy_error_code171_lsb"] == pytest.approx(-(0.00052 + 0.00019) / 2 * 512, rel=1e-9)


def test_copy_error_common_offset_cancels():
    found = figures_of(block(0, copy=(0.0173, 0.0173)), block(LAST, copy=(-0.0041, -0.0041)))
    assert found["copy_error_code0_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["copy_error_code171_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_copy_gain_error_does_not_cancel():
    # output 0.9962 of the reference in both cycles, on a 0.9977 V reference
    found = figures_of(block(0), block(LAST, copy=(-0.0038 * REF_PLUS, -0.0038 * REF_MINUS)))
    assert found["copy_error_code171_lsb"] == pytest.approx(-0.0038 * 0.9977 * 512, rel=1e-9)


def test_ideal_copy_figures():
    found = figures_of(block(0), block(LAST, drift=(0.02 * LSB_V, -0.03 * LSB_V)))
    assert found["ideal_code171_lsb"] == pytest.approx((0.9977 - 1.0) * 512, rel=1e-9)
    assert found["ideal_drift_code171_lsb"] == pytest.approx(0.03, rel=1e-9)
    assert found["ideal_drift_code0_lsb"] == 0.0


def test_every_code_prints_its_figures(tmp_path):
    values = report_of(tmp_path, assemble(block(0), block(LAST), block(50)))
    names = {"error_lsb", "error_code", "power_mw", "supply_ma"}
    for code in (0, LAST, 50):
        names |= {f"error_code{code}_lsb", f"copy_error_code{code}_lsb", f"ideal_code{code}_lsb",
                  f"ideal_drift_code{code}_lsb"}
    assert set(values) == names


def test_settling_cycles_are_not_counted():
    cycles = assemble(block(0, summing=(7.1e-4, -2.3e-4)), block(LAST, summing=(3.1e-4, 1.2e-4), drain=(1e-3, 0.0)))
    clean = settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    for index in (0, 1, 4, 5):
        cycle = cycles[index]
        cycles[index] = dataclasses.replace(cycle, charge_v=-0.0417, drain_charge_v=0.2133, summing_v=0.0611,
                                            drain_v=-0.3012, output_v=0.0371 * cycle.output_v,
                                            reference_v=0.5 * cycle.reference_v, early_v=0.0)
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


def test_worst_code_ignores_the_copy_error(tmp_path):
    values = report_of(tmp_path, assemble(lsb_block(0, 0.2291), block(LAST, copy=(0.0031, -0.0031))))
    assert values["error_code"] == 0
    assert values["copy_error_code171_lsb"] == pytest.approx(0.0031 * 512, rel=1e-9)


def dyadic_block(code, error_lsb):
    # beta 0.5, no drain term and dyadic nodes, so a dyadic error_lsb comes out exactly
    residual = error_lsb * LSB_V / 2
    return block(code, summing=(residual, -residual), beta=0.5, miller=0.0, charge=2 ** -8)


@pytest.mark.parametrize("sign_first, sign_last", [(1, 1), (1, -1), (-1, 1)])
def test_tie_goes_to_the_first_code(tmp_path, sign_first, sign_last):
    values = report_of(tmp_path, assemble(dyadic_block(0, sign_first * 0.25), dyadic_block(LAST, sign_last * 0.25)))
    assert abs(values["error_code0_lsb"]) == abs(values["error_code171_lsb"]) == 0.25
    assert values["error_code"] == 0


def test_tie_goes_to_the_first_code_out_of_order(tmp_path):
    cycles = assemble(dyadic_block(0, 0.125), dyadic_block(LAST, -0.3125), dyadic_block(50, 0.3125))
    values = report_of(tmp_path, cycles)
    assert values["error_code171_lsb"] == -values["error_code50_lsb"] == -0.3125
    assert values["error_code"] == LAST


@pytest.mark.parametrize("overflowing", [0, LAST])
def test_figure_that_is_not_finite_fails(overflowing):
    # finite samples whose drain residual overflows to inf, times a miller share of 0
    blocks = {code: block(code) for code in (0, LAST)}
    blocks[overflowing] = block(overflowing, miller=0.0, drain=(1e308, -1e308), drain_charge=(-1e308, 1e308))
    with pytest.raises(SettleError):
        figures_of(blocks[0], blocks[LAST])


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


@pytest.mark.parametrize("held_v, passes", [
    (1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False),
])
@pytest.mark.parametrize("name", ["ideal copy", "stage"])
def test_full_scale_tolerance(name, held_v, passes):
    # the same 13.7 mV offset on both signs, which the check must ignore, and the other one held at 1 V
    if name == "ideal copy":
        case = block(LAST, reference=(held_v + 0.0137, -held_v + 0.0137), copy=(1.0 - held_v, held_v - 1.0))
    else:
        case = block(LAST, reference=(1.0137, -0.9863), copy=(held_v - 1.0, 1.0 - held_v))
    if passes:
        assert errors_of(block(0), case)[LAST] == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(SettleError, match=f"the {name} holds .* not a full-scale 1 V"):
            errors_of(block(0), case)


@pytest.mark.parametrize("drift_lsb, passes", [
    (0.049999, True), (-0.049999, True), (0.050001, False), (-0.050001, False),
])
@pytest.mark.parametrize("measured", [0, 1])
def test_ideal_copy_drift(measured, drift_lsb, passes):
    drift = [0.0, 0.0]
    drift[measured] = drift_lsb * LSB_V
    case = block(LAST, drift=tuple(drift))
    if passes:
        assert figures_of(block(0), case)["ideal_drift_code171_lsb"] == pytest.approx(abs(drift_lsb), abs=1e-9)
    else:
        with pytest.raises(SettleError, match="the ideal copy moves by 0.050 LSB .* at code 171"):
            figures_of(block(0), case)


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


@pytest.mark.parametrize("beta, passes", [
    (1.0, True), (1e-6, True), ((0.3517, 0.3517), True),
    (0.0, False), (-0.3517, False), (1.0001, False),
    ((0.3517, 0.35170001), False), ((0.3517, 0.0), False), ((1.2, 0.3517), False),
])
def test_feedback_factor_range_and_match(beta, passes):
    if passes:
        errors_of(block(0), block(LAST, beta=beta))
    else:
        with pytest.raises(SettleError, match=r"feedback factors .* not one value in \(0, 1\]"):
            errors_of(block(0), block(LAST, beta=beta))


@pytest.mark.parametrize("miller, passes", [
    (0.0, True), (0.999, True), ((0.0413, 0.0413), True),
    (1.0, False), (-1e-9, False), (1.3, False),
    ((0.0413, 0.0414), False), ((0.0, 0.0413), False), ((0.0413, -0.0413), False),
])
def test_gate_drain_share_range_and_match(miller, passes):
    if passes:
        errors_of(block(0), block(LAST, miller=miller))
    else:
        with pytest.raises(SettleError, match=r"gate-drain shares .* not one value in \[0, 1\)"):
            errors_of(block(0), block(LAST, miller=miller))


# SAMPLE TIMES

def retimed(cycles, index, name, shift_ps):
    cycle = cycles[index]
    times = tuple((key, value + shift_ps * 1e-12 if key == name else value) for key, value in cycle.times)
    cycles[index] = dataclasses.replace(cycle, times=times)
    return cycles


@pytest.mark.parametrize("shift_ps, passes", [(249, True), (-249, True), (251, False), (-251, False)])
@pytest.mark.parametrize("name", list(INSTANTS))
@pytest.mark.parametrize("index", [1, 6])
def test_single_time_off_by_half_a_grid_step(index, name, shift_ps, passes):
    cycles = retimed(assemble(block(0), block(LAST)), index, name, shift_ps)
    if passes:
        settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    else:
        what = name.removesuffix("_time")
        with pytest.raises(SettleError, match=f"cycle {FIRST + index} took the {what} sample .* 500 ps grid"):
            settle.figures(cycles, SUPPLY_A, SUPPLY_V)


@pytest.mark.parametrize("shift_ps", [codes.GRID_PS, -codes.GRID_PS])
def test_shifted_grid_fails(shift_ps):
    cycles = [dataclasses.replace(cycle, times=times_of(cycle.cycle, shift_ps))
              for cycle in assemble(block(0), block(LAST))]
    with pytest.raises(SettleError, match="more than half the 500 ps grid apart"):
        settle.figures(cycles, SUPPLY_A, SUPPLY_V)


@pytest.mark.parametrize("times", [
    (),
    times_of(FIRST + 2)[:2],
    times_of(FIRST + 2)[::-1],
    (("input_time", 0.0), ("held_time", 0.0), ("late_time", 0.0)),
])
def test_cycle_without_its_times_fails(times):
    cycles = assemble(block(0), block(LAST))
    cycles[2] = dataclasses.replace(cycles[2], times=times)
    with pytest.raises(SettleError, match=f"cycle {FIRST + 2} carries no time for each of its samples"):
        settle.figures(cycles, SUPPLY_A, SUPPLY_V)


def test_cycle_built_without_times_fails():
    cycles = [Cycle(**{**dataclasses.asdict(cycle), "times": ()}) for cycle in assemble(block(0), block(LAST))]
    with pytest.raises(SettleError, match="carries no time"):
        settle.figures(cycles, SUPPLY_A, SUPPLY_V)


# BAD SAMPLES

GOOD_CYCLES = assemble(block(0, summing=(3.1e-4, -1.7e-4)), block(LAST, summing=(-4.4e-4, 1.2e-4), drain=(2e-3, -1e-3)))
GOOD = samples_text(GOOD_CYCLES)


def line_of(field, index):
    return 2 + len(FIELDS) * index + FIELDS.index(field)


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


def delete_line(field, index):
    return delete(line_of(field, index), line_of(field, index) + 1)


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


def held_late(index, late_ps):
    return set_line("held_time", index, repr(((FIRST + index) * codes.PERIOD_PS + codes.SAMPLE_PS + late_ps) * 1e-12))


def extra_cycles(code, count):
    return cycle_records(assemble(block(code), start=FIRST + 8)[:count])


BAD = {
    "empty": "",
    "blank": "\n   \n",
    "garbled": edited(lambda lines: lines.insert(5, "Error: no such vector vod")),
    "value_with_unit": edited(set_line("output", 2, "0.99813V")),
    "time_with_unit": edited(set_line("held_time", 3, "5.4725e-06s")),
    "time_garbled": edited(set_line("early_time", 6, "early_time")),
    "no_header": edited(delete(0, 2)),
    "header_swapped": edited(swap(0, 1)),
    "supply_missing": edited(delete(0, 1)),
    "no_cycle": edited(delete(2, None)),
    "field_missing": edited(delete_line("reference", 6)),
    "beta_missing": edited(delete_line("beta", 6)),
    "miller_missing": edited(delete_line("miller", 7)),
    "input_time_missing": edited(delete_line("input_time", 2)),
    "held_time_missing": edited(delete_line("held_time", 0)),
    "early_time_missing": edited(delete_line("early_time", 7)),
    "fields_swapped": edited(swap(line_of("output", 3), line_of("reference", 3))),
    "times_swapped": edited(swap(line_of("input_time", 5), line_of("held_time", 5))),
    "ends_in_cycle": edited(lambda lines: lines.pop()),
    "cycle_fraction": edited(set_line("cycle", 5, FIRST + 5.5)),
    "code_fraction": edited(set_line("code", 6, 171.5)),
    "cycle_missing": edited(delete(line_of("cycle", 5), line_of("cycle", 6))),
    "cycle_extra": edited(appended(*extra_cycles(LAST, 1))),
    "cycles_swapped": edited(*(swap(line_of("cycle", 2) + field, line_of("cycle", 3) + field)
                               for field in range(len(FIELDS)))),
    "cycles_from_zero": edited(renumbered(-FIRST)),
    "cycles_late": edited(renumbered(1)),
    "code_changes_in_block": edited(set_line("code", 2, LAST)),
    "code_twice": edited(appended(*extra_cycles(LAST, 4))),
    **{f"{field}_nan": edited(set_line(field, 6, "nan")) for field in FIELDS},
    "input_nan_while_settling": edited(set_line("input", 0, "nan")),
    "early_time_nan_while_settling": edited(set_line("early_time", 4, "nan")),
    "output_minus_inf": edited(set_line("output", 7, "-inf")),
    "reference_inf": edited(set_line("reference", 6, "inf")),
    "reference_overflow": edited(set_line("reference", 2, "1e999")),
    "summing_overflow": edited(set_line("summing", 3, "-1e999")),
    "grid_shifted": samples_text([dataclasses.replace(cycle, times=times_of(cycle.cycle, codes.GRID_PS))
                                  for cycle in GOOD_CYCLES]),
    "held_time_251_ps_late": edited(held_late(3, 251)),
    "beta_zero": edited(set_line("beta", 6, 0.0), set_line("beta", 7, 0.0)),
    "beta_above_1": edited(set_line("beta", 6, 1.0001), set_line("beta", 7, 1.0001)),
    "beta_differs": edited(set_line("beta", 7, 0.3518)),
    "miller_negative": edited(set_line("miller", 6, -0.0413), set_line("miller", 7, -0.0413)),
    "miller_1": edited(set_line("miller", 6, 1.0), set_line("miller", 7, 1.0)),
    "miller_differs": edited(set_line("miller", 6, 0.0412)),
    "stage_off_full_scale": edited(set_line("output", 2, REF_PLUS + 0.0224), set_line("output", 3, REF_MINUS - 0.0224)),
    "ideal_copy_drifts": edited(set_line("early", 3, REF_MINUS + 0.051 * LSB_V)),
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
    assert (supply_a, supply_v) == (SUPPLY_A, SUPPLY_V)
    assert cycles == GOOD_CYCLES
    assert set(settle.figures(cycles, supply_a, supply_v)) >= {"error_lsb", "error_code", "power_mw"}
    for name, text in BAD.items():
        assert text != GOOD, name


def test_time_249_ps_late_in_the_samples_passes():
    text = edited(held_late(3, 249))
    settle.figures(*settle.parse(text))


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
    ("time_with_unit", "unparsed line 56 of the settle samples: 'held_time = 5.4725e-06s'"),
    ("header_swapped", "begin with supply_v, supply, expected supply, supply_v"),
    ("no_cycle", "hold no cycle"),
    ("fields_swapped", "line 48 of the settle samples breaks the order"),
    ("beta_missing", "end inside a cycle"),
    ("input_time_missing", "end inside a cycle"),
    ("times_swapped", "line 78 of the settle samples breaks the order"),
    ("ends_in_cycle", "end inside a cycle"),
    ("code_fraction", "code 171.5 on line 93 is not whole"),
    ("code_twice", "code 171 is measured twice"),
    ("code_changes_in_block", f"cycles {FIRST} to {FIRST + 3} do not hold one code"),
    ("output_nan", f"cycle {FIRST + 6} (code 171) holds a value that is not finite"),
    ("early_nan", f"cycle {FIRST + 6} (code 171) holds a value that is not finite"),
    ("input_time_nan", f"cycle {FIRST + 6} took the input sample at nan ns"),
    ("grid_shifted", f"cycle {FIRST} took the input sample at"),
    ("held_time_251_ps_late", f"cycle {FIRST + 3} took the held sample at"),
    ("beta_differs", "give the feedback factors 0.3517 and 0.3518"),
    ("miller_differs", "give the gate-drain shares 0.0412 and 0.0413"),
    ("stage_off_full_scale", "the stage holds 1.0201 V at code 0"),
    ("ideal_copy_drifts", "the ideal copy moves by 0.051 LSB in the last 20 ns of the hold at code 0"),
    ("supply_zero", "the mean supply current is 0.0 A"),
])
def test_faults_are_named(name, message):
    with pytest.raises(SettleError, match=re.escape(message)):
        settle.figures(*settle.parse(BAD[name]))


@pytest.mark.parametrize("field, index, value", [("cycle", 4, "nan"), ("code", 1, "inf")])
def test_non_finite_cycle_or_code_fails_cleanly(field, index, value):
    with pytest.raises(SettleError):
        settle.parse(edited(set_line(field, index, value)))


@pytest.mark.parametrize("kept", [slice(0, 4), slice(4, 8)])
def test_samples_cut_to_one_block_fail(kept):
    cycles, supply_a, supply_v = settle.parse(GOOD)
    block_cycles = [dataclasses.replace(cycle, cycle=FIRST + index, times=times_of(FIRST + index))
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
                            "cycle_extra", "output_nan", "grid_shifted", "beta_differs", "ideal_copy_drifts",
                            "supply_nan", "supply_zero")}
    folders["missing"] = tmp_path / "missing"

    # all at once, to keep the run short
    running = {name: run_script(str(folder)) for name, folder in folders.items()}
    for name, process in running.items():
        out, err = process.communicate(timeout=60)
        assert (process.returncode, out) == (1, ""), name
        assert err.startswith("settle: error: ") and len(err.splitlines()) == 1, (name, err)


def test_script_prints_the_hand_point(tmp_path):
    cycles = assemble(block(0), block(LAST, summing=(1e-4, -1e-4), beta=0.5, miller=0.0))
    folder = write_samples(tmp_path / "run", samples_text(cycles))
    by_argument = run_script(str(folder))
    by_variable = run_script(env={"SIGNOFF_DIR": str(folder)})
    for process in (by_argument, by_variable):
        out, err = process.communicate(timeout=60)
        assert (process.returncode, err) == (0, "")
        values = printed(out.splitlines())
        assert values["error_lsb"] == pytest.approx(0.1024, abs=1e-9) and values["error_code"] == LAST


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


def deck_cycles(deck_text):
    """(names, right-hand sides) of the let lines of every cycle the deck prints."""
    lines = deck_text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith("let cycle = "):
            group = [re.fullmatch(r"let (\w+) = (.+)", text) for text in lines[index:index + len(FIELDS)]]
            assert all(group), lines[index:index + len(FIELDS)]
            found.append((tuple(match.group(1) for match in group), [match.group(2) for match in group]))
            assert lines[index + len(FIELDS)] == f"print {' '.join(FIELDS)} >> {settle.SAMPLES}"
    return found


def indexed(value):
    vector, index = re.fullmatch(r"(\w+)\[(\d+)\]", value).groups()
    return vector, int(index)


READINGS = {  # vector and instant of every sampled field
    "input_time": ("time", "input_time"), "input": ("vid", "input_time"), "charge": ("vsd", "input_time"),
    "drain_charge": ("vdr", "input_time"), "held_time": ("time", "held_time"), "summing": ("vsd", "held_time"),
    "drain": ("vdr", "held_time"), "output": ("vod", "held_time"), "reference": ("vor", "held_time"),
    "early_time": ("time", "early_time"), "early": ("vor", "early_time"),
}


def test_deck_prints_every_cycle_in_field_order(deck):
    found = deck_cycles(deck)
    assert len(found) == settle.cycle_count(len(ROWS)) - FIRST == 8
    for offset, (names, values) in enumerate(found):
        row = ROWS[offset // 4]
        assert names == FIELDS
        assert [int(values[0]), int(values[1])] == [FIRST + offset, row[0]]
        assert [float(values[2]), float(values[3])] == [row[5], row[6]]


def test_deck_reads_every_sample_at_its_instant(deck):
    for names, values in deck_cycles(deck):
        cycle = int(values[0])
        for name, value in zip(names[4:], values[4:]):
            vector, index = indexed(value)
            expected, instant = READINGS[name]
            assert vector == expected, (cycle, name)
            assert index * codes.GRID_PS == cycle * codes.PERIOD_PS + INSTANTS[instant], (cycle, name)


def test_deck_saves_what_it_samples(deck):
    lines = deck.splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    linearized = next(line for line in lines if line.startswith("linearize ")).split()[1:]
    for vector in {vector for vector, _ in READINGS.values()} - {"time"}:
        assert vector in linearized
        definition = next(line for line in lines if line.startswith(f"let {vector} = "))
        for node in re.findall(r"v\([^)]+\)", definition):
            assert node in saved, (vector, node)
    assert "let vdr = v(xdut.xota.dn) - v(xdut.xota.dp)" in lines


def test_deck_prints_the_cycles_the_figures_expect(deck):
    plus, minus = pwl_points(deck, "inp"), pwl_points(deck, "inn")
    cycles = []
    for _, values in deck_cycles(deck):
        cycle, code = int(values[0]), int(values[1])
        indices = {name: indexed(value)[1] for name, value in zip(FIELDS[4:], values[4:])}
        read = indices["input_time"] * codes.GRID_PS
        difference = float(np.interp(read, *plus) - np.interp(read, *minus))
        held = GAINS[code] * difference
        times = tuple((name, indices[name] * codes.GRID_PS * 1e-12) for name in INSTANTS)
        cycles.append(Cycle(cycle, code, float(values[2]), float(values[3]), difference, 0.0, 0.0, 0.0, 0.0,
                            held, held, held, times))
    found = settle.figures(cycles, SUPPLY_A, SUPPLY_V)
    for code in (0, LAST):
        assert found[f"error_code{code}_lsb"] == 0.0
        assert found[f"copy_error_code{code}_lsb"] == 0.0
        assert found[f"ideal_code{code}_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_deck_writes_the_supply_first(deck):
    lines = deck.splitlines()
    supply = lines.index(f"print supply supply_v > {settle.SAMPLES}")
    first = lines.index(f"let cycle = {FIRST}")
    assert supply < first
    assert sum(line.endswith(f" > {settle.SAMPLES}") for line in lines) == 1
    stop = int(re.search(r"^tran \S+ (\d+)p", deck, re.MULTILINE).group(1))
    held = indexed(deck_cycles(deck)[-1][1][FIELDS.index("held_time")])[1]
    assert held * codes.GRID_PS < stop


def test_deck_sets_each_code_for_its_block(deck):
    times, levels = [], []
    lines = deck.splitlines()
    start = lines.index("vb0 b0 0 pwl(")
    for line in lines[start + 1:lines.index("+ )", start)]:
        for time, level in re.findall(r"(\d+)p (\S+)", line):
            times.append(int(time))
            levels.append(1 if level == "{vdd}" else 0)
    for _, values in deck_cycles(deck):
        cycle, code = int(values[0]), int(values[1])
        read = indexed(values[FIELDS.index("input_time")])[1] * codes.GRID_PS
        assert float(np.interp(read, times, levels)) == (1 if code == LAST else 0), cycle


def with_last(**changes):
    row = dict(zip(("code", "bits", "sel1", "sel2", "gain", "beta", "miller"), ROWS[1]))
    return [ROWS[0], tuple({**row, **changes}.values())]


@pytest.mark.parametrize("rows", [
    [ROWS[1]],
    [ROWS[0]],
    [(85, ROWS[0][1], 1, 0, 1.3377, 0.42, 0.03), ROWS[1]],
    [ROWS[1], ROWS[0]],
])
def test_deck_needs_code_0_and_one_more(rows):
    with pytest.raises(SettleError, match="needs code 0"):
        settle.deck(rows, 1.35, PORTS, IDEAL)


@pytest.mark.parametrize("gain", [0.9987, -1.9826, float("nan")])
def test_deck_refuses_a_gain_below_1(gain):
    with pytest.raises(SettleError, match="below 1"):
        settle.deck(with_last(gain=gain), 1.35, PORTS, IDEAL)


@pytest.mark.parametrize("beta", [0.0, -0.3517, 1.0001, float("nan")])
def test_deck_refuses_a_feedback_factor_outside_0_to_1(beta):
    with pytest.raises(SettleError, match=r"code 171 has a feedback factor of .*, outside \(0, 1\]"):
        settle.deck(with_last(beta=beta), 1.35, PORTS, IDEAL)


@pytest.mark.parametrize("miller", [-1e-9, 1.0, 1.3, float("nan")])
def test_deck_refuses_a_gate_drain_share_outside_0_to_1(miller):
    with pytest.raises(SettleError, match=r"code 171 has a gate-drain share of .*, outside \[0, 1\)"):
        settle.deck(with_last(miller=miller), 1.35, PORTS, IDEAL)


@pytest.mark.parametrize("changes", [{"gain": 1.0}, {"beta": 1.0}, {"miller": 0.0}])
def test_deck_takes_the_edge_values(changes):
    assert settle.deck(with_last(**changes), 1.35, PORTS, IDEAL).endswith(".end\n")


@pytest.mark.parametrize("bits", [(1, 1, 0, 1, 0, 1, 0), (1, 1, 0, 1, 0, 1, 0, 1, 1)])
def test_deck_refuses_a_bit_count_that_does_not_match_the_ports(bits):
    rows = [(0, bits, 1, 0, 1.0, BETAS[0], MILLERS[0]), (LAST, bits, 1, 1, GAINS[LAST], BETAS[LAST], MILLERS[LAST])]
    with pytest.raises(SettleError):
        settle.deck(rows, 1.35, PORTS, IDEAL)


# START FROM THE PHI1 OPERATING POINT

def test_deck_starts_in_phi1_with_vcmfb_held(deck):
    lines = deck.splitlines()
    for name in ("phi1", "phi1e"):
        line = next(line for line in lines if line.startswith(f"v{name} {name} 0 "))
        assert line.startswith(f"v{name} {name} 0 pulse({{vdd}} 0 "), line
    assert next(line for line in lines if line.startswith("vphi2 ")).startswith("vphi2 phi2 0 pulse(0 {vdd} ")
    release = codes.START_RELEASE_PS
    assert f"vstart start 0 pwl(0 {{vdd}} {release}p {{vdd}} {release + codes.EDGE_PS}p 0)" in lines
    assert "sstart xdut.vcmfb servoheld start 0 hold" in lines
    assert f"rservo servo servoheld {settle.SERVO_OHM:g}" in lines
    assert "sstartref xref.vcmfb xref.vbcm start 0 hold" in lines
    assert release + codes.EDGE_PS < codes.INPUT_PS


def test_deck_measures_power_over_the_printed_cycles(deck):
    first = FIRST * codes.PERIOD_PS
    stop = settle.cycle_count(len(ROWS)) * codes.PERIOD_PS
    assert f"meas tran supply_avg avg i(vdd) from={first}p to={stop}p" in deck.splitlines()
    assert f"tran {codes.GRID_PS}p {stop}p 0 {settle.MAX_STEP_PS}p" in deck.splitlines()
    assert settle.cycle_count(len(ROWS)) == FIRST + 8 == 10


@pytest.fixture(scope="module")
def reference():
    return settle.reference_deck(ROWS, 1.35, PORTS, IDEAL)


def test_reference_deck_starts_with_every_phase_low_and_warms_up(reference):
    lines = reference.splitlines()
    for name in ("phi1", "phi1e", "phi2"):
        line = next(line for line in lines if line.startswith(f"v{name} {name} 0 "))
        assert line.startswith(f"v{name} {name} 0 pulse(0 {{vdd}} "), line
    assert not [line for line in lines if line.startswith(("vstart", "sstart", "eservo"))]
    first = settle.REFERENCE_WARMUP_CYCLES
    assert first == 40 and lines.count(f"let cycle = {first}") == 1
    assert f"meas tran supply_avg avg i(vdd) from={first * codes.PERIOD_PS}p to={(first + 8) * codes.PERIOD_PS}p" in lines


def test_deck_and_reference_differ_in_the_start_alone(deck, reference):
    # the reference numbers its cycles from 40, so the cycle lines are left out
    def body(text):
        return [line for line in text.splitlines() if not re.match(r"(let \w+ = (time|vid|vsd|vdr|vod|vor)\[|let cycle = |"
                                                                   r"let out_cm_v|let summing_cm_v|meas |tran |\+ |v\w+ \w+ 0 p)", line)]
    started = [line for line in body(deck) if line not in body(reference)]
    assert started and all(line.startswith(("*", "vstart", "eservo", "rservo", "sstart", ".model hold", "vphi"))
                           or line == "" for line in started), started


def test_figures_take_the_warmup_of_their_deck(tmp_path):
    started = assemble(block(0), lsb_block(LAST, 0.2))
    old = assemble(block(0), lsb_block(LAST, 0.2), start=settle.REFERENCE_WARMUP_CYCLES)
    assert settle.figures(old, SUPPLY_A, SUPPLY_V, settle.REFERENCE_WARMUP_CYCLES) == \
        settle.figures(started, SUPPLY_A, SUPPLY_V)
    with pytest.raises(SettleError, match="expected whole blocks of 4 from cycle 2"):
        settle.figures(old, SUPPLY_A, SUPPLY_V)
    with pytest.raises(SettleError, match="expected whole blocks of 4 from cycle 40"):
        settle.figures(started, SUPPLY_A, SUPPLY_V, settle.REFERENCE_WARMUP_CYCLES)
    folder = write_samples(tmp_path / "old", samples_text(old))
    assert settle.read_run(folder, reference=True)["error_code"] == LAST
    with pytest.raises(SettleError):
        settle.read_run(folder)
    with pytest.raises(SettleError, match="not found"):
        settle.read_run(tmp_path / "none", reference=True)
