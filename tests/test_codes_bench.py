from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from clindb import cli, codes, linearity, lut, ota, piecewise, sizing
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine")]
TABLES = ROOT / "build" / "lut"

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


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, design):
    folder = tmp_path_factory.mktemp("codes_tt")
    bench = (ROOT / "benches" / "codes.sp").read_text()
    gains, printed = codes.run_schematic(bench, NETLISTS, folder, design.spec.kit_dir)
    return np.array(gains), printed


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
    predicted = cli.stage_figures(figures)["corners"]["tt"]

    assert printed["out_cm_v"] == pytest.approx(predicted["output_cm_v"], abs=COMMON_MODE_BOUND_V)
    assert printed["summing_cm_v"] == pytest.approx(predicted["summing_cm_v"], abs=COMMON_MODE_BOUND_V)
