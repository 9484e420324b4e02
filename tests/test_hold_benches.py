import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import pytest

from clindb import budgets, codes, netlist, noise, ota, piecewise, settle, sizing, spice
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine")]
TABLES = ROOT / "build" / "lut"
TEMPERATURE_K = 300.15             # tt, 27 C
GATE_F_PER_UM = 2e-15              # 5 V gate at L = 0.5 um with both overlaps
CORNERS = {"tt": ("tt", 3.3, 27.0), "ss": ("ss", 2.97, 85.0), "ff": ("ff", 3.63, -40.0)}
OUTPUT_ALLOWANCE_LSB = 0.02       # the output-side readings carry about 0.01 LSB of step error
PLANTED = {"settle_slow_copy": ROOT / "tests" / "cases" / "settle_slow_copy.patch",
           "settle_slow_switch": ROOT / "tests" / "cases" / "settle_slow_switch.patch"}


class BenchError(ValueError):
    pass


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


@pytest.fixture(scope="module")
def ota_figures(design):
    figures, _ = ota.design(TABLES, sizing.budget_figures(design))
    return figures


def post(name, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), str(folder)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


@pytest.fixture(scope="module")
def folders(tmp_path_factory, design):
    """The committed settle and noise benches on the schematic, and the planted slow copies, run side by side."""
    def run(name, bench, corner, folder):
        spice.run_bench(bench, name.split("_")[0], NETLISTS, folder, design.spec.kit_dir, BenchError,
                        *CORNERS[corner])
        return folder

    settle_bench, noise_bench = ((ROOT / "benches" / f"{name}.sp").read_text() for name in ("settle", "noise"))
    jobs = {"settle": (settle_bench, "tt"), "noise": (noise_bench, "tt"), "settle_ss": (settle_bench, "ss"),
            "settle_ss_half": (half_step(settle_bench), "ss"), "settle_ff": (settle_bench, "ff")}
    jobs |= {name: (patched(patch, tmp_path_factory.mktemp("patch")), "tt") for name, patch in PLANTED.items()}
    # The folders are made here, because mktemp is not safe across threads.
    made = {name: tmp_path_factory.mktemp(name) for name in jobs}
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {name: pool.submit(run, name, *job, made[name]) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def runs(folders):
    return {name: post(name.split("_")[0], folder) for name, folder in folders.items() if name not in PLANTED}


def patched(patch, folder):
    """The committed settle bench with a deliberate test bug applied to a copy of it."""
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "settle.sp", folder / "benches" / "settle.sp")
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "benches" / "settle.sp").read_text()


def half_step(bench):
    """The settle bench with half its largest time step."""
    steps = f" 0 {settle.MAX_STEP_PS}p"
    assert bench.count(steps) == 1
    return bench.replace(steps, f" 0 {settle.MAX_STEP_PS // 2}p")


def top_capacitors(design, corner):
    unit = design.mim.corners[corner].capacitance(design.spec.unit_um, design.spec.unit_um)
    last = piecewise.rows(design.plan, design.split)[-1]
    return float(last[5]) * unit, float(last[4]) * unit


def hold_load(design, ca, cx, beta):
    """phi2 load on one output at code 171 with the nominal unit and the budget's parasitics."""
    budget = sizing.budget_figures(design)["load"]
    cmfb = budget["cmfb_pf"] * 1e-12 * ca / (budget["ca_pf"] * 1e-12)
    return budgets.hold_load(ca, cx, beta, budget["output_pf"] * 1e-12, cmfb, budget["parasitic_pf"] * 1e-12)


# SETTLING

def settling_by_hand(design, tt, swing):
    """Error at the end of the hold at code 171, in LSB, from the OTA's gain, gm, tail and the hold load.

    The static part integrates 1/A over the output step. The differential
    gain is taken as the mean gain of the two halves, 1/A is interpolated
    linearly from the quiescent point to the full-scale point, where one
    output sits at each end of the swing.
    """
    ca, cx = top_capacitors(design, "nom")
    beta = budgets.feedback_factor(ca, cx, sizing.SUMMING_ALLOWANCE_F)
    quiescent = 10 ** (tt["gain_db"] / 20)
    full_scale = (10 ** (swing["tt_1.15"]["gain_db"] / 20) + 10 ** (swing["tt_2.15"]["gain_db"] / 20)) / 2
    static = settle.FULL_SCALE_V * (1 / quiescent + 1 / full_scale) / 2 / beta

    # Slewing ends once the input of the pair falls below I_tail/gm.
    load = hold_load(design, ca, cx, beta)
    gm, tail = tt["gm_input_ms"] * 1e-3, tt["tail_ua"] * 1e-6
    linear = tail / (gm * beta)
    slewing = (settle.FULL_SCALE_V - linear) / (tail / load)
    tau = load / (beta * gm)
    dynamic = linear * math.exp(-(budgets.hold_time(design.spec.rate_hz) - slewing) / tau)
    return (static + dynamic) / settle.LSB_V, static / settle.LSB_V, dynamic / settle.LSB_V


@pytest.mark.slow
def test_settling_error_against_a_hand_calculation(runs, design, ota_figures):
    total, static, dynamic = settling_by_hand(design, ota_figures["corners"]["tt"], ota_figures["swing"])
    measured = -runs["settle"]["error_code171_lsb"]
    print(f"settling at code 171: bench {measured:.4f} LSB, hand {total:.4f} LSB "
          f"(static {static:.4f}, dynamic {dynamic:.2e})")

    assert 0.7 <= measured / total <= 1.4
    assert dynamic < 0.01 * static


@pytest.mark.slow
def test_settling_error_holds_at_half_the_step(runs):
    full, half = runs["settle_ss"], runs["settle_ss_half"]
    print(f"settling at ss: {full['error_lsb']:.4f} LSB as signed off, {half['error_lsb']:.4f} LSB at half the step")

    assert full["error_code"] == half["error_code"]
    assert full["error_lsb"] == pytest.approx(half["error_lsb"], rel=0.02)


@pytest.mark.slow
def test_settled_output_lies_short_of_the_ideal_copy(runs):
    for code in (0, 171):
        assert -0.5 < runs["settle"][f"error_code{code}_lsb"] < 0
        assert -0.5 < runs["settle"][f"copy_error_code{code}_lsb"] < 0


def agrees_with_the_copy(figures, code):
    """The summing-node figure against the stage less its ideal copy, within 10 % and 0.01 LSB."""
    stage, copy = figures[f"error_code{code}_lsb"], figures[f"copy_error_code{code}_lsb"]
    print(f"settling at code {code}: summing nodes {stage:.4f} LSB, stage less its ideal copy {copy:.4f} LSB")
    return abs(stage - copy) <= 0.1 * abs(copy) + 0.01


def test_agreement_with_the_copy_either_side_of_its_window():
    assert agrees_with_the_copy({"error_code171_lsb": -0.2299, "copy_error_code171_lsb": -0.2}, 171)
    assert agrees_with_the_copy({"error_code171_lsb": -0.1701, "copy_error_code171_lsb": -0.2}, 171)
    assert not agrees_with_the_copy({"error_code171_lsb": -0.2301, "copy_error_code171_lsb": -0.2}, 171)
    assert not agrees_with_the_copy({"error_code171_lsb": -0.1699, "copy_error_code171_lsb": -0.2}, 171)
    assert not agrees_with_the_copy({"error_code171_lsb": 0.2, "copy_error_code171_lsb": -0.2}, 171)


# Without mismatch the two arrays are equal, so the difference of the stage and
# its copy holds the settling error alone, and the two figures must agree.
@pytest.mark.slow
def test_summing_node_figure_against_the_copy_at_the_top_code(runs):
    assert agrees_with_the_copy(runs["settle"], 171)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:settle_code0_against_copy: at code 0 at tt the summing-node "
                                       "figure reads about 0.04 LSB more error than the stage less its copy, "
                                       "mostly the copy's own error")
def test_summing_node_figure_against_the_copy_at_code_0(runs):
    assert agrees_with_the_copy(runs["settle"], 0)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:settle_ff_against_copy: at ff the summing-node figure reads "
                                       "about 21 % less error at code 171 than the stage less its copy, mostly "
                                       "the copy's own error")
def test_summing_node_figure_against_the_copy_at_ff(runs):
    assert agrees_with_the_copy(runs["settle_ff"], 171)


def drawn_gains(design):
    """Gain of every code from the units drawn in the schematic array, which has no parasitic capacitance."""
    drawn = {element.name: float(sum(Fraction(1, length) for length in element.branches))
             for element in design.array.elements}
    gains = {}
    for code, word, sel1, sel2, _, _ in piecewise.rows(design.plan, design.split):
        cx = sum(drawn[name] for name, bit in zip(design.plan.weights(), word) if bit)
        ca = drawn["ca0"] + sel1 * drawn.get("ca1", 0.0) + sel2 * drawn.get("ca2", 0.0)
        gains[code] = (ca + cx) / (ca - cx)
    return gains


def output_errors(folder, gains):
    """Error of each code's output against its gain times its input, in LSB, from the samples of a run."""
    cycles, _, _ = settle.parse((folder / settle.SAMPLES).read_text())
    errors = {}
    for code in dict.fromkeys(cycle.code for cycle in cycles):
        plus, minus = [cycle for cycle in cycles if cycle.code == code][-settle.MEASURED_CYCLES:]
        output, input_v = (plus.output_v - minus.output_v) / 2, (plus.input_v - minus.input_v) / 2
        errors[code] = (output - gains[code] * input_v) / settle.LSB_V
    return errors


def test_output_error_of_a_hand_case(tmp_path):
    lines = ["supply = 1e-3", "supply_v = 3.3"]
    for cycle in range(codes.WARMUP_CYCLES, codes.WARMUP_CYCLES + 2 * settle.CYCLES_PER_CODE):
        code = 0 if cycle < codes.WARMUP_CYCLES + settle.CYCLES_PER_CODE else 171
        sign = 1 if cycle % 2 == 0 else -1
        start = cycle * codes.PERIOD_PS
        # a gain of 2 on 0.5 V at code 171, 1 mV short
        output = sign * (0.999 if code else 1.0)
        values = {"cycle": cycle, "code": code, "beta": 0.5, "miller": 0.0,
                  "input_time": (start + settle.INPUT_PS) * 1e-12, "input": sign * (0.5 if code else 1.0),
                  "charge": 0.0, "drain_charge": 0.0, "held_time": (start + settle.HELD_PS) * 1e-12, "summing": 0.0,
                  "drain": 0.0, "output": output, "reference": sign * 1.0,
                  "early_time": (start + settle.HELD_PS - settle.DRIFT_PS) * 1e-12, "early": sign * 1.0}
        lines += [f"{name} = {values[name]!r}" for name in values]
    (tmp_path / settle.SAMPLES).write_text("\n".join(lines) + "\n")
    errors = output_errors(tmp_path, {0: 1.0, 171: 2.0})
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert errors[171] == pytest.approx(-0.512, rel=1e-9)


# The schematic array has no parasitic capacitance, so its gain follows from
# the drawn units, and the output less that gain times the input is the whole
# error at the end of the hold, charge injection at the phase edges included.
@pytest.mark.slow
@pytest.mark.parametrize("run", ["settle", "settle_ss", "settle_ff"])
def test_settling_figure_bounds_the_output_error(runs, folders, design, run):
    errors = output_errors(folders[run], drawn_gains(design))
    worst = max(abs(error) for error in errors.values())
    print(f"{run}: settling figure {runs[run]['error_lsb']:.4f} LSB, output error "
          + ", ".join(f"{error:.4f} LSB at code {code}" for code, error in errors.items()))
    assert runs[run]["error_lsb"] >= worst - OUTPUT_ALLOWANCE_LSB


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:settle_code0_injection: at code 0 at tt the summing-node figure "
                                       "reads about 0.04 LSB less error than the output against its drawn gain")
def test_summing_node_figure_against_the_output_error_at_code_0(runs, folders, design):
    errors = output_errors(folders["settle"], drawn_gains(design))
    assert abs(runs["settle"]["error_code0_lsb"] - errors[0]) <= OUTPUT_ALLOWANCE_LSB


@pytest.mark.slow
def test_ideal_copy_has_settled(runs):
    for name in ("settle", "settle_ss", "settle_ff"):
        for code in (0, 171):
            assert runs[name][f"ideal_drift_code{code}_lsb"] <= settle.IDEAL_DRIFT_LSB


@pytest.mark.slow
@pytest.mark.parametrize("planted", sorted(PLANTED))
def test_slow_ideal_copy_is_refused(folders, planted):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"), str(folders[planted])],
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "so it has not settled" in result.stderr
    assert result.stdout == ""


# POWER

def complement_gate_width(text):
    """PMOS gate width on the complements of the three phases, which the own inverters drive from vdd."""
    complements = {netlist.complement(phase) for phase in netlist.PHASES}
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 8 and words[5] == netlist.PFET and words[2] in complements:
            total += float(words[6].removeprefix("w="))
    return total


def power_by_hand(design, tt):
    """Static power of the OTA's tail and bias network, and the complements switched at 8 MS/s."""
    gates = complement_gate_width((ROOT / "netlist" / "vga_fine.spice").read_text())
    supply = design.spec.supply_v
    return tt["power_mw"] * 1e-3 + gates * GATE_F_PER_UM * supply ** 2 * design.spec.rate_hz


@pytest.mark.slow
def test_power_against_the_bias_currents(runs, design, ota_figures):
    expected = power_by_hand(design, ota_figures["corners"]["tt"]) * 1e3
    measured = runs["settle"]["power_mw"]
    print(f"power at tt: bench {measured:.3f} mW, hand {expected:.3f} mW")

    assert measured == pytest.approx(expected, rel=0.15)


# NOISE

@pytest.mark.slow
def test_sampled_noise_against_kt_over_c(runs, design):
    ca, cx = top_capacitors(design, "low")
    expected = noise.sampled_output_rms(ca, cx, sizing.SUMMING_ALLOWANCE_F, TEMPERATURE_K) * 1e3
    measured = runs["noise"]["sampled_mv_rms"]
    print(f"sampled noise at tt: bench {measured * 1e3:.1f} uV, kT/C {expected * 1e3:.1f} uV")

    assert measured == pytest.approx(expected, rel=0.05)
    ca, cx = top_capacitors(design, "nom")
    assert runs["noise"]["sampled_gain"] == pytest.approx((ca + cx) / (ca - cx), rel=0.03)

    # 100 draws put 7 % on their spread at one sigma.
    assert 0.7 <= runs["noise"]["sampled_spread_mv_rms"] / expected <= 1.3


@pytest.mark.slow
def test_noise_total_is_the_sum_of_its_parts(runs):
    figures = runs["noise"]
    assert figures["out_mv_rms"] == pytest.approx(math.hypot(figures["hold_mv_rms"], figures["sampled_mv_rms"]))
    assert abs(figures["out_p_offset_mv"]) < 50 and abs(figures["out_n_offset_mv"]) < 50


# TRNOISE SIZE

def resistor_noise(folder, resistance, capacitance):
    deck = "\n".join([
        "kT/C of an ideal resistor",
        ".temp 27",
        "vin in 0 dc 0 ac 1",
        f"r1 in out {resistance:g}",
        f"c1 out 0 {capacitance:g}",
        ".control",
        "set num_threads=1",
        f"noise v(out) vin dec 50 1 {1000 / (resistance * capacitance):g}",
        "print onoise_total",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run_batch(deck, "rc.sp", folder, BenchError).read_text()
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("onoise_total")]
    assert len(values) == 1, log
    return values[0]


def test_trnoise_size_against_kt_over_c_and_a_resistor(tmp_path, design):
    ca, cx = top_capacitors(design, "low")
    coefficient = noise.input_coefficient(ca, cx, sizing.SUMMING_ALLOWANCE_F)
    size = coefficient * math.sqrt(TEMPERATURE_K)

    # Each input reaches the summing node through Ca + Cx, so the size is kT/C
    # of the capacitance that gives the summing node its sampled charge.
    equivalent = (ca + cx) ** 2 / (ca + cx + sizing.SUMMING_ALLOWANCE_F)
    assert size == pytest.approx(math.sqrt(budgets.BOLTZMANN * TEMPERATURE_K / equivalent), rel=1e-9)

    # The on-resistance of the sampling switch, at its largest R C of the plan.
    tau = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    resistance = tau / 5 / (ca + cx)
    assert resistor_noise(tmp_path, resistance, equivalent) == pytest.approx(size, rel=0.01)
