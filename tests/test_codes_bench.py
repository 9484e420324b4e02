import concurrent.futures
import os
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from clindb import cli, codes, linearity, lut, ota, piecewise, runs, sizing, spice, stage
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine", "vga_cells")]
TABLES = ROOT / "build" / "lut"
BENCH = ROOT / "benches" / "codes.sp"

# The one-cycle bench is held to the two-cycle bench that it replaced, at
# the three corners and on two samples.
HELD = ("tt", "ss", "ff", "tt_sample_1", "tt_sample_2")
HELD_LSB = 0.02
HELD_SPAN_DB = 0.002

# The chain model puts 1.367 fF on every inner chain node, which the schematic
# does not have, so the schematic is held first to the curve of its drawn
# weights (b0 of 7 units in series is Cu/7 there). What remains is the OTA's
# static error, 1/(beta A) = 9.7e-4 or 0.0084 dB at the 66.8 dB that the
# budget asks for at beta = 0.468, and the settling left after the hold.
# 0.01 dB (0.29 LSB) covers both.
DRAWN_BOUND_DB = 0.01

# The tool takes the output common mode as vcm and the summing nodes as vcmx
# plus the same shift. The vbcm replica is a quarter of a load, so vcmfb sits
# 13 to 15 mV above vbcm in the loop bench, and the phi1e switches inject
# charge onto the summing nodes when they open.
COMMON_MODE_BOUND_V = 0.05


@pytest.fixture(scope="module")
def design():
    return sizing.design_for(specs.load(sizing.RELEASE_SPEC))


def run(job):
    """Gains and common modes of one codes run: signoff's own where its report holds the spec check, else our own.

    A report that holds the check but no run of this deck at this corner fails.
    """
    name, reference, folder, kit_dir = job
    corner = runs.corner(name)
    bench = BENCH.read_text()
    if reference:
        table = [row[:4] for row in codes_table()]
        bench = codes.reference_deck(table, codes_vcmx(bench), codes_ports())
    else:
        found = runs.signoff_folder("codes", corner, bench, NETLISTS)
        if found is not None:
            gains, printed = codes.read_run(found, runs.log_of(found))
            return np.array(gains), printed, "signoff"
    gains, printed = codes.run_schematic(bench, NETLISTS, folder, kit_dir, reference=reference,
                                         **corner.run_options())
    return np.array(gains), printed, "own"


def codes_table():
    design = sizing.design_for(specs.load(sizing.RELEASE_SPEC))
    return piecewise.rows(design.plan, design.split)


def codes_ports():
    from clindb import netlist

    return netlist.fine_ports(sizing.release_array())


def codes_vcmx(bench):
    return float(next(line for line in bench.splitlines() if line.startswith(".param vcm=")).split("vcmx=")[1])


@pytest.fixture(scope="module")
def both(tmp_path_factory, design):
    """Every run of the module, the one-cycle bench and the two-cycle reference side by side."""
    jobs = [(name, reference, tmp_path_factory.mktemp(f"codes_{name}_{int(reference)}"), design.spec.kit_dir)
            for name in HELD for reference in (False, True)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(run, jobs))
    return {(job[0], job[1]): result for job, result in zip(jobs, results)}


@pytest.fixture(scope="module")
def schematic(both):
    gains, printed, _ = both[("tt", False)]
    return gains, printed


def drawn_weights(design):
    return {element.name: float(sum(Fraction(1, length) for length in element.branches))
            for element in design.array.elements}


def curves(design):
    figures, _, rows = sizing.size_figures(design.spec)
    model = np.array([row[-1] for row in rows])
    drawn = drawn_weights(design)
    bits = {name: drawn[name] for name in design.plan.weights()}
    parts = {name: drawn.get(name, 0.0) for name in design.split.parts()}
    return model, np.array(piecewise.curve(design.plan, design.split, bits, parts))


@pytest.mark.slow
def test_schematic_gain_follows_the_tool(schematic, design):
    gains, _ = schematic
    model, drawn = curves(design)
    against_model = np.abs(gains - model)
    against_drawn = np.abs(gains - drawn)
    worst = linearity.worst_index(gains - model)
    print(f"largest difference from the tool's curve: {against_model.max():.4f} dB at code {worst}, "
          f"{against_drawn.max():.4f} dB from the drawn weights")

    assert against_drawn.max() <= DRAWN_BOUND_DB
    assert against_model.max() <= np.abs(drawn - model).max() + DRAWN_BOUND_DB


@pytest.mark.slow
def test_schematic_figures_against_the_drawn_curve(schematic, design):
    gains, _ = schematic
    _, drawn = curves(design)
    measured, expected = linearity.analyse(gains), linearity.analyse(drawn)

    assert measured.span_db == pytest.approx(expected.span_db, abs=0.02)
    assert measured.dnl_code == expected.dnl_code
    assert measured.dnl[measured.dnl_code] == pytest.approx(expected.dnl[expected.dnl_code], abs=0.1)
    assert measured.step_min_code == expected.step_min_code


@pytest.mark.slow
def test_common_modes_against_the_tool(schematic, design):
    if not (TABLES / "index.json").is_file():
        pytest.fail("lookup tables missing, run make lut")
    _, printed = schematic
    figures, _ = ota.design(TABLES, sizing.budget_figures(design))
    predicted = stage.figures(figures)["corners"]["tt"]

    assert printed["out_cm_v"] == pytest.approx(predicted["output_cm_v"], abs=COMMON_MODE_BOUND_V)
    assert printed["summing_cm_v"] == pytest.approx(predicted["summing_cm_v"], abs=COMMON_MODE_BOUND_V)


# HELD TO THE TWO-CYCLE BENCH

def held(new_gains, old_gains):
    """Differences of span, DNL and INL between two runs of the codes."""
    new, old = linearity.analyse(new_gains), linearity.analyse(old_gains)
    return {"span_db": abs(new.span_db - old.span_db), "dnl_lsb": abs(new.dnl_lsb - old.dnl_lsb),
            "inl_lsb": abs(new.inl_lsb - old.inl_lsb)}


def holds(differences):
    return (differences["span_db"] <= HELD_SPAN_DB and differences["dnl_lsb"] <= HELD_LSB
            and differences["inl_lsb"] <= HELD_LSB)


@pytest.mark.slow
@pytest.mark.parametrize("name", HELD)
def test_one_cycle_bench_holds_to_the_two_cycle_bench(both, name):
    new, _, source = both[(name, False)]
    old, _, _ = both[(name, True)]
    differences = held(new, old)
    print(f"{name} ({source} run): span {differences['span_db']:.5f} dB, DNL {differences['dnl_lsb']:.4f} LSB, "
          f"INL {differences['inl_lsb']:.4f} LSB apart")
    assert holds(differences)


def test_hold_limits_either_side():
    limits = {"span_db": HELD_SPAN_DB, "dnl_lsb": HELD_LSB, "inl_lsb": HELD_LSB}
    for name, limit in limits.items():
        inside = dict.fromkeys(limits, 0.0) | {name: 0.99 * limit}
        past = dict.fromkeys(limits, 0.0) | {name: 1.01 * limit}
        assert holds(inside) and not holds(past), name


def test_differences_of_a_hand_case():
    # code 10 of 21 raised by 0.35 LSB, so the span stays
    straight = np.arange(21) * 0.035
    raised = straight.copy()
    raised[10] += 0.35 * 0.035
    for first, second in ((straight, raised), (raised, straight)):
        differences = held(first, second)
        assert differences["span_db"] == pytest.approx(0.0, abs=1e-12)
        assert differences["dnl_lsb"] == pytest.approx(0.35, abs=1e-9)
        assert differences["inl_lsb"] == pytest.approx(0.35, abs=1e-9)
        assert not holds(differences)


def test_model_lines_are_those_of_a_signoff_run(design):
    # the header of signoff's codes run at ss, down to its seed
    fixture = (ROOT / "tests" / "fixtures" / "signoff_ss_header.sp").read_text().splitlines()
    ours = spice.model_lines(design.spec.kit_dir, "ss", "high")
    kit = str(Path(design.spec.kit_dir))
    assert [line.replace("/opt/pdk/sky130A", kit) for line in fixture[1:]] == ours
    assert fixture[0] == runs.corner("ss").title()
