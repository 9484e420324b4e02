import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import pytest

from clindb import budgets, cli, codes, netlist, noise, ota, piecewise, runs, settle, sizing, spice, stage, switches
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
# The committed views, which the rebuilt check holds equal to the ones just
# built, so the suite also runs on a clone that has not been built.
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine", "vga_cells")]
BENCHES = ROOT / "benches"
SUMMING = ROOT / "netlist" / "summing.json"
TABLES = ROOT / "build" / "lut"
SWEEPS = ROOT / "tests" / "cases" / "switches"
TEMPERATURE_K = 300.15             # tt, 27 C
GATE_F_PER_UM = 2e-15              # 5 V gate at L = 0.5 um with both overlaps
HELD = ("tt", "ss", "ff")
OUTPUT_ALLOWANCE_LSB = 0.02       # the output-side readings carry about 0.01 LSB of step error
PLANTED = {"settle_slow_copy": ROOT / "tests" / "cases" / "settle_slow_copy.patch",
           "settle_slow_switch": ROOT / "tests" / "cases" / "settle_slow_switch.patch"}
MODULES = {"settle": settle, "noise": noise}

# HELD TO THE REFERENCE DECKS
# The started settle deck reads the error figures within 0.00022 LSB of the
# 48-cycle deck at tt, ss and ff, and its power within 0.04 %. The last cycle of
# a run carries up to 0.005 LSB of solver error in the stage's output, which
# the copy check reads and the summing-node figure does not.
HELD_LSB = 0.005
HELD_COPY_LSB = 0.01
HELD_POWER = 0.005
# .noise runs at the same operating point in both noise decks. The gain of the
# sampled part is held within 4 sigma of the two regressions together.
HELD_HOLD = 1e-6
HELD_SIGMAS = 4


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    figures: dict
    folder: Path
    cells: tuple                   # the netlists that the run included
    source: str                    # signoff or own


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


# SIGNOFF'S RUNS OR OUR OWN

def own_run(bench, deck, corner_name, cells, folder, kit_dir, reference=False):
    """Run a deck at a corner on the given netlists and read its figures."""
    spice.run_bench(deck, bench, cells, folder, kit_dir, BenchError, **runs.corner(corner_name).run_options())
    return Run(MODULES[bench].read_run(folder, reference), Path(folder), tuple(cells), "own")


def signoff_run(bench, deck, corner_name, root=ROOT):
    """signoff's run of this deck at corner_name on the built netlists, or None where it ran no spec check.

    A run that its report holds but that does not match this deck, or whose
    samples cannot be read, fails here and is never replaced by a run of our own.
    """
    found = runs.signoff_folder(bench, runs.corner(corner_name), deck, NETLISTS, root=root)
    if found is None:
        return None
    return Run(MODULES[bench].read_run(found), found, (found / "cells.spice",), "signoff")


def schematic_array(run):
    """Whether the run drew vga_caps from the built schematic, which ngspice takes from its first definition."""
    def first(path):
        cards, inside = [], False
        for card in spice.cards(Path(path).read_text()):
            words = card.split()
            if words[:2] == [".subckt", "vga_caps"]:
                inside = True
            if inside:
                cards.append(" ".join(words))
                if words[0] == ".ends":
                    return cards
        return None

    built = first(NETLISTS[0])
    return built is not None and next(filter(None, map(first, run.cells)), None) == built


def switch_plan(design):
    """The switch plan from the recorded sweeps, so no sweep is run here."""
    curves = [switches.read_curve((SWEEPS / name).read_text(), temperature)
              for name, temperature in (("ron_85.txt", 85.0), ("ron_m40.txt", -40.0))]
    reference = switches.Reference(switches.REFERENCE_WN_UM, switches.REFERENCE_WN_UM * switches.PMOS_RATIO,
                                   tuple(curves))
    figures, _ = ota.design(TABLES)
    return switches.switch_plan(design, reference, gate_f=stage.pair_gate(figures)[0])


def deck_inputs(design, ota_figures):
    """The arguments that the stage command gives the settle and noise generators."""
    captured = {}

    def keep(name):
        def record(*arguments):
            captured[name] = arguments
            return ""
        return record

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(settle, "deck", keep("settle"))
        patch.setattr(noise, "deck", keep("noise"))
        stage.benches(design, switch_plan(design), ota_figures, stage.wiring(design, SUMMING))
    return captured


@pytest.fixture(scope="module")
def decks(design, ota_figures):
    """The built decks and their reference decks, made from the same inputs."""
    inputs = deck_inputs(design, ota_figures)
    found = {}
    for name, module in MODULES.items():
        built = (BENCHES / f"{name}.sp").read_text()
        assert module.deck(*inputs[name]) == built, f"benches/{name}.sp is not the deck of this tree"
        found[name] = built
        found[f"{name}_reference"] = module.reference_deck(*inputs[name])
    return found


@pytest.fixture(scope="module")
def all_runs(tmp_path_factory, design, decks):
    """signoff's settle and noise runs at tt, ss and ff where it ran the spec check, and every run of our own.

    A run of our own that is compared with a run of signoff's takes signoff's
    cells, which hold the extracted vga_caps beside the schematic hierarchy.
    """
    kit = design.spec.kit_dir
    found, jobs = {}, {}
    for bench in MODULES:
        for corner in HELD:
            name = f"{bench}_{corner}"
            made = signoff_run(bench, decks[bench], corner)
            if made is None:
                jobs[name] = (bench, decks[bench], corner, NETLISTS, False)
                cells = NETLISTS
            else:
                found[name] = made
                cells = list(made.cells)
            jobs[f"{name}_reference"] = (bench, decks[f"{bench}_reference"], corner, cells, True)
            if bench == "settle" and corner == "ss":
                jobs["settle_ss_half"] = ("settle", half_step(decks["settle"]), "ss", cells, False)
    for corner in HELD:
        name = f"settle_{corner}"
        if name in found and not schematic_array(found[name]):
            jobs[f"{name}_schematic"] = ("settle", decks["settle"], corner, NETLISTS, False)
    planted = {name: patched(patch, tmp_path_factory.mktemp("patch")) for name, patch in PLANTED.items()}

    # The folders are made here, because mktemp is not safe across threads.
    folders = {name: tmp_path_factory.mktemp(name) for name in [*jobs, *planted]}
    workers = max(1, min(len(jobs) + len(planted), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(own_run, bench, deck, corner, cells, folders[name], kit, reference)
                   for name, (bench, deck, corner, cells, reference) in jobs.items()}
        failed = {name: pool.submit(spice.run_bench, deck, "settle", NETLISTS, folders[name], kit, BenchError)
                  for name, deck in planted.items()}
        found |= {name: future.result() for name, future in futures.items()}
        for future in failed.values():
            future.result()
    for corner in HELD:
        found.setdefault(f"settle_{corner}_schematic", found[f"settle_{corner}"])
    return found | {name: Run({}, folders[name], tuple(NETLISTS), "own") for name in planted}


@pytest.fixture(scope="module")
def results(all_runs):
    return {name: run.figures for name, run in all_runs.items()}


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


def summing_cp(design, ota_figures):
    """Cp of one summing node as the decks take it."""
    return stage.summing_cp(ota_figures, stage.wiring(design, SUMMING))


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

def settling_by_hand(design, tt, swing, cp):
    """Error at the end of the hold at code 171, in LSB, from the OTA's gain, gm, tail and the hold load.

    The static part integrates 1/A over the output step. The differential
    gain is taken as the mean gain of the two halves, 1/A is interpolated
    linearly from the quiescent point to the full-scale point, where one
    output sits at each end of the swing.
    """
    ca, cx = top_capacitors(design, "nom")
    beta = budgets.feedback_factor(ca, cx, cp)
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
def test_settling_error_against_a_hand_calculation(results, design, ota_figures):
    total, static, dynamic = settling_by_hand(design, ota_figures["corners"]["tt"], ota_figures["swing"],
                                              summing_cp(design, ota_figures))
    measured = -results["settle_tt"]["error_code171_lsb"]
    print(f"settling at code 171: bench {measured:.4f} LSB, hand {total:.4f} LSB "
          f"(static {static:.4f}, dynamic {dynamic:.2e})")

    assert 0.7 <= measured / total <= 1.4
    assert dynamic < 0.01 * static


@pytest.mark.slow
def test_settling_error_holds_at_half_the_step(results):
    full, half = results["settle_ss"], results["settle_ss_half"]
    print(f"settling at ss: {full['error_lsb']:.4f} LSB as signed off, {half['error_lsb']:.4f} LSB at half the step")

    assert full["error_code"] == half["error_code"]
    assert full["error_lsb"] == pytest.approx(half["error_lsb"], rel=0.02)


@pytest.mark.slow
def test_settled_output_lies_short_of_the_ideal_copy(results):
    for code in (0, 171):
        assert -0.5 < results["settle_tt"][f"error_code{code}_lsb"] < 0
        assert -0.5 < results["settle_tt"][f"copy_error_code{code}_lsb"] < 0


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
# its copy holds the settling error alone, and the two figures must agree. The
# two listed misses are cases of the schematic array, so they read the
# schematic run even where signoff's run holds the extracted one.
@pytest.mark.slow
def test_summing_node_figure_against_the_copy_at_the_top_code(results):
    assert agrees_with_the_copy(results["settle_tt"], 171)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:settle_code0_against_copy: at code 0 at tt the summing-node "
                                       "figure reads about 0.04 LSB more error than the stage less its copy, "
                                       "mostly the copy's own error")
def test_summing_node_figure_against_the_copy_at_code_0(results):
    assert agrees_with_the_copy(results["settle_tt_schematic"], 0)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:settle_ff_against_copy: at ff the summing-node figure reads "
                                       "about 21 % less error at code 171 than the stage less its copy, mostly "
                                       "the copy's own error")
def test_summing_node_figure_against_the_copy_at_ff(results):
    assert agrees_with_the_copy(results["settle_ff_schematic"], 171)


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
    for cycle in range(settle.WARMUP_CYCLES, settle.WARMUP_CYCLES + 2 * settle.CYCLES_PER_CODE):
        code = 0 if cycle < settle.WARMUP_CYCLES + settle.CYCLES_PER_CODE else 171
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
INJECTION_FF = pytest.mark.xfail(strict=True, reason="clindb:case:settle_injection_ff: at ff on the schematic the "
                                                      "output against its drawn gain misses by -0.206 LSB at code 0, "
                                                      "past the figure's 0.171 LSB at code 171 and 0.02 LSB")


@pytest.mark.slow
@pytest.mark.parametrize("corner", [name if name != "ff" else pytest.param(name, marks=INJECTION_FF)
                                    for name in HELD])
def test_settling_figure_bounds_the_output_error(all_runs, design, corner):
    run = f"settle_{corner}_schematic"
    results = {run: all_runs[run].figures}
    errors = output_errors(all_runs[run].folder, drawn_gains(design))
    worst = max(abs(error) for error in errors.values())
    print(f"{run}: settling figure {results[run]['error_lsb']:.4f} LSB, output error "
          + ", ".join(f"{error:.4f} LSB at code {code}" for code, error in errors.items()))
    assert results[run]["error_lsb"] >= worst - OUTPUT_ALLOWANCE_LSB


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:settle_code0_injection: at code 0 at tt the summing-node figure "
                                       "reads about 0.04 LSB less error than the output against its drawn gain")
def test_summing_node_figure_against_the_output_error_at_code_0(all_runs, design):
    run = all_runs["settle_tt_schematic"]
    errors = output_errors(run.folder, drawn_gains(design))
    assert abs(run.figures["error_code0_lsb"] - errors[0]) <= OUTPUT_ALLOWANCE_LSB


@pytest.mark.slow
def test_ideal_copy_has_settled(results):
    for name in ("settle_tt", "settle_ss", "settle_ff"):
        for code in (0, 171):
            assert results[name][f"ideal_drift_code{code}_lsb"] <= settle.IDEAL_DRIFT_LSB


@pytest.mark.slow
@pytest.mark.parametrize("planted", sorted(PLANTED))
def test_slow_ideal_copy_is_refused(all_runs, planted):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py"), str(all_runs[planted].folder)],
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "so it has not settled" in result.stderr
    assert result.stdout == ""


# POWER

def complement_gate_width(text, cells):
    """PMOS gate width on the complements of the three phases, which the own inverters drive from vdd."""
    complements = {netlist.complement(phase) for phase in netlist.PHASES}
    widths = {}
    for card in spice.cards(cells):
        words = card.split()
        if words[0] == ".subckt":
            name = words[1]
        elif len(words) == 8 and words[5] == netlist.PFET:
            widths[name] = widths.get(name, 0.0) + float(words[6].removeprefix("w="))
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[-1].startswith("vga_sw_") and words[4] in complements:
            total += widths[words[-1]]
    return total


def power_by_hand(design, tt):
    """Static power of the OTA's tail and bias network, and the complements switched at 8 MS/s."""
    gates = complement_gate_width((ROOT / "netlist" / "vga_fine.spice").read_text(),
                                  (ROOT / "netlist" / "vga_cells.spice").read_text())
    supply = design.spec.supply_v
    return tt["power_mw"] * 1e-3 + gates * GATE_F_PER_UM * supply ** 2 * design.spec.rate_hz


@pytest.mark.slow
def test_power_against_the_bias_currents(results, design, ota_figures):
    expected = power_by_hand(design, ota_figures["corners"]["tt"]) * 1e3
    measured = results["settle_tt"]["power_mw"]
    print(f"power at tt: bench {measured:.3f} mW, hand {expected:.3f} mW")

    assert measured == pytest.approx(expected, rel=0.15)


# NOISE

@pytest.mark.slow
def test_sampled_noise_against_kt_over_c(results, design, ota_figures):
    ca, cx = top_capacitors(design, "low")
    expected = noise.sampled_output_rms(ca, cx, summing_cp(design, ota_figures), TEMPERATURE_K) * 1e3
    measured = results["noise_tt"]["sampled_mv_rms"]
    print(f"sampled noise at tt: bench {measured * 1e3:.1f} uV, kT/C {expected * 1e3:.1f} uV")

    assert measured == pytest.approx(expected, rel=0.05)
    ca, cx = top_capacitors(design, "nom")
    assert results["noise_tt"]["sampled_gain"] == pytest.approx((ca + cx) / (ca - cx), rel=0.03)

    # The deck's 25 outputs put 14 % on their spread at one sigma, so the
    # spread is taken from the 100 outputs of the reference deck, 7 % at one sigma.
    assert 0.7 <= results["noise_tt_reference"]["sampled_spread_mv_rms"] / expected <= 1.3


@pytest.mark.slow
def test_noise_total_is_the_sum_of_its_parts(results):
    figures = results["noise_tt"]
    assert figures["out_mv_rms"] == pytest.approx(math.hypot(figures["hold_mv_rms"], figures["sampled_mv_rms"]))
    assert abs(figures["out_p_offset_mv"]) < 50 and abs(figures["out_n_offset_mv"]) < 50


# HELD TO THE REFERENCE DECKS

SETTLE_HELD = {"error_lsb": HELD_LSB, "error_code0_lsb": HELD_LSB, "error_code171_lsb": HELD_LSB,
               "ideal_code0_lsb": HELD_LSB, "ideal_code171_lsb": HELD_LSB, "ideal_drift_code0_lsb": HELD_LSB,
               "ideal_drift_code171_lsb": HELD_LSB, "copy_error_code0_lsb": HELD_COPY_LSB,
               "copy_error_code171_lsb": HELD_COPY_LSB}


def settle_misses(new, old):
    """The settle figures of two runs that lie further apart than their tolerance, with the worst code."""
    misses = [name for name, limit in SETTLE_HELD.items() if not abs(new[name] - old[name]) <= limit]
    if new["error_code"] != old["error_code"]:
        misses.append("error_code")
    if not abs(new["power_mw"] / old["power_mw"] - 1) <= HELD_POWER:
        misses.append("power_mw")
    return misses


def gain_sigma(figures, count):
    """Standard error of the sampled gain, from the regression's residual over the input spread."""
    return figures["residual_uv_rms"] / (figures["input_uv_rms"] * math.sqrt(count - 1))


def noise_misses(new, old):
    """The noise figures of a deck run and a reference run that lie further apart than both spreads allow."""
    sigma = math.hypot(gain_sigma(new, noise.MEASURED_CYCLES), gain_sigma(old, noise.REFERENCE_MEASURED_CYCLES))
    size = new["sampled_mv_rms"] / abs(new["sampled_gain"])
    limits = {"hold_mv_rms": HELD_HOLD * old["hold_mv_rms"], "sampled_gain": HELD_SIGMAS * sigma,
              "sampled_mv_rms": HELD_SIGMAS * sigma * size,
              "out_mv_rms": HELD_SIGMAS * sigma * size * new["sampled_mv_rms"] / new["out_mv_rms"]}
    return [name for name, limit in limits.items() if not abs(new[name] - old[name]) <= limit], limits


@pytest.mark.slow
@pytest.mark.parametrize("corner", HELD)
def test_started_settle_deck_holds_to_the_reference_deck(all_runs, corner):
    new, old = all_runs[f"settle_{corner}"], all_runs[f"settle_{corner}_reference"]
    print(f"settle at {corner} ({new.source} run): "
          + ", ".join(f"{name} {new.figures[name]:.5f} against {old.figures[name]:.5f}"
                      for name in ("error_code0_lsb", "error_code171_lsb", "copy_error_code171_lsb", "power_mw")))
    assert settle_misses(new.figures, old.figures) == []


@pytest.mark.slow
@pytest.mark.parametrize("corner", HELD)
def test_short_noise_deck_holds_to_the_reference_deck(all_runs, corner):
    new, old = all_runs[f"noise_{corner}"], all_runs[f"noise_{corner}_reference"]
    misses, limits = noise_misses(new.figures, old.figures)
    print(f"noise at {corner} ({new.source} run): out {new.figures['out_mv_rms'] * 1e3:.2f} against "
          f"{old.figures['out_mv_rms'] * 1e3:.2f} uV within {limits['out_mv_rms'] * 1e3:.2f} uV, gain "
          f"{new.figures['sampled_gain']:.5f} against {old.figures['sampled_gain']:.5f} within "
          f"{limits['sampled_gain']:.5f}")
    assert misses == []


SETTLE_FIGURES = {"error_lsb": 0.2039, "error_code": 171, "power_mw": 2.5185, "supply_ma": 0.7632,
                  "error_code0_lsb": -0.1370, "copy_error_code0_lsb": -0.0976, "ideal_code0_lsb": -0.0771,
                  "ideal_drift_code0_lsb": 2.3e-7, "error_code171_lsb": -0.2039, "copy_error_code171_lsb": -0.1950,
                  "ideal_code171_lsb": 0.3152, "ideal_drift_code171_lsb": 0.0032}


@pytest.mark.parametrize("name", sorted(SETTLE_HELD))
def test_settle_tolerance_either_side(name):
    limit = SETTLE_HELD[name]
    for sign in (1, -1):
        inside = SETTLE_FIGURES | {name: SETTLE_FIGURES[name] + sign * 0.99 * limit}
        past = SETTLE_FIGURES | {name: SETTLE_FIGURES[name] + sign * 1.01 * limit}
        assert settle_misses(inside, SETTLE_FIGURES) == settle_misses(SETTLE_FIGURES, inside) == []
        assert settle_misses(past, SETTLE_FIGURES) == settle_misses(SETTLE_FIGURES, past) == [name]


def test_settle_power_tolerance_and_worst_code():
    for ratio, misses in ((1.0049, []), (0.9951, []), (1.0051, ["power_mw"]), (0.9949, ["power_mw"])):
        assert settle_misses(SETTLE_FIGURES | {"power_mw": 2.5185 * ratio}, SETTLE_FIGURES) == misses
    assert settle_misses(SETTLE_FIGURES | {"error_code": 0}, SETTLE_FIGURES) == ["error_code"]
    with pytest.raises(KeyError):
        settle_misses({name: value for name, value in SETTLE_FIGURES.items() if name != "error_code171_lsb"},
                      SETTLE_FIGURES)


NOISE_FIGURES = {"out_mv_rms": 0.14290, "hold_mv_rms": 0.10856, "sampled_mv_rms": 0.092934, "sampled_gain": 1.94726,
                 "residual_uv_rms": 1.373, "input_uv_rms": 54.02}
NOISE_REFERENCE = {"out_mv_rms": 0.14297, "hold_mv_rms": 0.10856, "sampled_mv_rms": 0.093034, "sampled_gain": 1.94933,
                   "residual_uv_rms": 1.501, "input_uv_rms": 44.55}


def noise_case(gain):
    """The deck's figures with the sampled gain moved, the size and the hold part kept."""
    size = NOISE_FIGURES["sampled_mv_rms"] / NOISE_FIGURES["sampled_gain"]
    sampled = gain * size
    return NOISE_FIGURES | {"sampled_gain": gain, "sampled_mv_rms": sampled,
                            "out_mv_rms": math.hypot(NOISE_FIGURES["hold_mv_rms"], sampled)}


def test_noise_spread_of_a_hand_case():
    _, limits = noise_misses(NOISE_FIGURES, NOISE_REFERENCE)
    sigma = math.hypot(1.373 / (54.02 * math.sqrt(24)), 1.501 / (44.55 * math.sqrt(99)))
    assert limits["sampled_gain"] == pytest.approx(4 * sigma, rel=1e-12)
    assert limits["sampled_gain"] == pytest.approx(0.02478, abs=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_tolerance_either_side(sign):
    _, limits = noise_misses(NOISE_FIGURES, NOISE_REFERENCE)
    old = NOISE_REFERENCE["sampled_gain"]
    inside = noise_case(old + sign * 0.99 * limits["sampled_gain"])
    past = noise_case(old + sign * 1.01 * limits["sampled_gain"])
    assert noise_misses(inside, NOISE_REFERENCE)[0] == []
    assert "sampled_gain" in noise_misses(past, NOISE_REFERENCE)[0]
    hold = NOISE_REFERENCE["hold_mv_rms"] * (1 + sign * 1.01 * HELD_HOLD)
    assert noise_misses(NOISE_FIGURES | {"hold_mv_rms": hold}, NOISE_REFERENCE)[0] == ["hold_mv_rms"]


def test_noise_tolerance_in_both_orders():
    # the spread is the same whichever run is the deck's
    first, second = noise_case(1.96), noise_case(1.93)
    assert noise_misses(first, second)[1]["sampled_gain"] == pytest.approx(noise_misses(second, first)[1]["sampled_gain"])
    assert "sampled_gain" in noise_misses(first, second)[0] and "sampled_gain" in noise_misses(second, first)[0]


# SIGNOFF'S RUN OR OUR OWN

def fake_signoff(root, bench, deck, corner="tt", samples=None):
    """A run folder of signoff's as runs.signoff_folder reads it, with the given samples."""
    base = root / "build" / "signoff" / "vga_fine"
    folder = base / "spec" / bench / corner
    folder.mkdir(parents=True)
    (base / "report.json").write_text('{"name": "vga_fine", "checks": {"spec": {}}}')
    (folder / "cells.spice").write_text("".join(path.read_text() for path in NETLISTS))
    (folder / "run.log").write_text("")
    title = runs.corner(corner).title()
    (folder / "run.sp").write_text(f"{title}\n.include cells.spice\n" + deck.partition("\n")[2])
    if samples is not None:
        (folder / MODULES[bench].SAMPLES).write_text(samples)
    return folder


def settle_samples():
    lines = ["supply = 7.632e-04", "supply_v = 3.3"]
    for offset in range(2 * settle.CYCLES_PER_CODE):
        cycle = settle.WARMUP_CYCLES + offset
        code = 0 if offset < settle.CYCLES_PER_CODE else 171
        sign = 1 if cycle % 2 == 0 else -1
        start = cycle * codes.PERIOD_PS
        values = {"cycle": cycle, "code": code, "beta": 0.5, "miller": 0.0,
                  "input_time": (start + settle.INPUT_PS) * 1e-12, "input": sign * (0.5 if code else 1.0),
                  "charge": 0.0, "drain_charge": 0.0, "held_time": (start + settle.HELD_PS) * 1e-12,
                  "summing": sign * 1e-4 if code else 0.0, "drain": 0.0, "output": sign * 1.0,
                  "reference": sign * 1.0, "early_time": (start + settle.HELD_PS - settle.DRIFT_PS) * 1e-12,
                  "early": sign * 1.0}
        lines += [f"{name} = {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_signoff_run_is_read(tmp_path):
    deck = (BENCHES / "settle.sp").read_text()
    folder = fake_signoff(tmp_path, "settle", deck, samples=settle_samples())
    made = signoff_run("settle", deck, "tt", root=tmp_path)
    assert (made.source, made.folder, made.cells) == ("signoff", folder, (folder / "cells.spice",))
    assert made.figures["error_code171_lsb"] == pytest.approx(0.1024, abs=1e-9)
    assert made.figures["error_code"] == 171
    assert schematic_array(made)


@pytest.mark.parametrize("change", ["deck", "corner", "no_report"])
def test_signoff_run_of_another_deck_or_corner_is_refused(tmp_path, change):
    deck = (BENCHES / "settle.sp").read_text()
    written = deck.replace(f" 0 {settle.MAX_STEP_PS}p", f" 0 {settle.MAX_STEP_PS // 2}p") if change == "deck" else deck
    fake_signoff(tmp_path, "settle", written, "ss" if change == "corner" else "tt", settle_samples())
    if change == "no_report":
        (tmp_path / "build" / "signoff" / "vga_fine" / "report.json").unlink()
        assert signoff_run("settle", deck, "tt", root=tmp_path) is None
        return
    # The report holds the spec check, so a run that does not match fails rather than falling back.
    with pytest.raises(runs.RunsError, match="No run of signoff's matches the settle deck at tt"):
        signoff_run("settle", deck, "tt", root=tmp_path)


@pytest.mark.parametrize("samples", [None, "", "supply = 7.632e-04\nsupply_v = 3.3\nError: no such vector vod\n"])
def test_signoff_run_with_missing_or_garbled_samples_fails(tmp_path, samples):
    deck = (BENCHES / "noise.sp").read_text()
    fake_signoff(tmp_path, "noise", deck, samples=samples)
    with pytest.raises(noise.NoiseError):
        signoff_run("noise", deck, "tt", root=tmp_path)


@pytest.mark.parametrize("written", [True, False])
def test_own_run_gives_the_same_figures_or_fails(tmp_path, monkeypatch, written):
    def fake_run(deck, name, cells, folder, *arguments, **options):
        Path(folder).mkdir(parents=True)
        if written:
            (Path(folder) / settle.SAMPLES).write_text(settle_samples())
        return ""

    monkeypatch.setattr(spice, "run_bench", fake_run)
    deck = (BENCHES / "settle.sp").read_text()
    if not written:
        with pytest.raises(settle.SettleError, match="not found"):
            own_run("settle", deck, "tt", NETLISTS, tmp_path / "own", "kit")
        return
    made = own_run("settle", deck, "tt", NETLISTS, tmp_path / "own", "kit")
    fake_signoff(tmp_path / "signoff", "settle", deck, samples=settle_samples())
    theirs = signoff_run("settle", deck, "tt", root=tmp_path / "signoff")
    assert made.source == "own" and theirs.source == "signoff"
    assert made.figures == theirs.figures


def test_signoff_run_with_the_extracted_array_is_told_apart(tmp_path):
    deck = (BENCHES / "settle.sp").read_text()
    folder = fake_signoff(tmp_path, "settle", deck, samples=settle_samples())
    extracted = "* vga_caps, extracted\n.subckt vga_caps xp xn vss\nc1 xp vss 1e-15\n.ends vga_caps\n"
    (folder / "cells.spice").write_text(extracted + (folder / "cells.spice").read_text())
    made = Run({}, folder, (folder / "cells.spice",), "signoff")
    assert not schematic_array(made)
    assert schematic_array(Run({}, folder, tuple(NETLISTS), "own"))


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


def test_trnoise_size_against_kt_over_c_and_a_resistor(tmp_path, design, ota_figures):
    ca, cx = top_capacitors(design, "low")
    cp = summing_cp(design, ota_figures)
    coefficient = noise.input_coefficient(ca, cx, cp)
    size = coefficient * math.sqrt(TEMPERATURE_K)

    # Each input reaches the summing node through Ca + Cx, so the size is kT/C
    # of the capacitance that gives the summing node its sampled charge.
    equivalent = (ca + cx) ** 2 / (ca + cx + cp)
    assert size == pytest.approx(math.sqrt(budgets.BOLTZMANN * TEMPERATURE_K / equivalent), rel=1e-9)

    # The on-resistance of the sampling switch, at its largest R C of the plan.
    tau = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    resistance = tau / 5 / (ca + cx)
    assert resistor_noise(tmp_path, resistance, equivalent) == pytest.approx(size, rel=0.01)
