import csv
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from clindb import budgets, caps, sizing
from clindb import spec as specs
from clindb.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FINE = ROOT / "specs" / "vga_fine.toml"
EIGHT_BIT = ROOT / "specs" / "esscirc_8bit.toml"
KT = 1.380649e-23 * 300.0


def run(capsys, *argv):
    try:
        status = main(["size", *map(str, argv)])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def size(capsys, out, *argv):
    status, stdout, stderr = run(capsys, "--out", out, *argv)
    assert (status, stderr) == (0, "")
    return json.loads((out / "report.json").read_text()), stdout


# RELEASE CASE

def test_default_spec_and_files(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "size"
    figures, stdout = size(capsys, out)
    assert figures["spec"]["source"] == "specs/vga_fine.toml"
    assert sorted(path.name for path in out.iterdir()) == ["codes.csv", "report.json", "report.md"]
    assert "codes 0 to 171" in stdout and "wrote" in stdout
    report = (out / "report.md").read_text()
    for heading in ("## Codes and Cx array", "## Reference capacitor and split", "## Series chains", "## kT/C bound",
                    "## Mismatch", "## OTA budgets", "## Equation check", "## Reference cases"):
        assert heading in report


def test_letter_figures(capsys, tmp_path):
    figures, _ = size(capsys, tmp_path, "--spec", FINE)
    plan = figures["plan"]
    assert (plan["last_code"], plan["code_count"], plan["step_cu"]) == (171, 171, 0.125)
    assert plan["cx_top_cu"] == 21.375
    assert plan["ca_realisable_cu"] == 64.25
    assert plan["ca_exact_octave_cu"] == pytest.approx(64.125, abs=1e-9)
    assert [row["weight_cu"] for row in figures["weights"]] == [0.125, 0.25, 0.5, 1, 2, 4, 8, 5.5]
    assert figures["weights"][0]["branches"] == [7]
    assert figures["weights"][-1]["branches"] == [1, 1, 1, 1, 1, 2]
    assert (figures["cx_units_per_half"], figures["units_per_half"]) == (35, 105)
    split = figures["split"]
    assert (split["source"], split["ca0_cu"], split["ca1_cu"], split["ca2_cu"]) == ("search", 64, 0.25, 0.5)
    assert figures["linearity"]["step_min_lsb"] >= 0.25
    assert figures["unit"]["corners"]["nom"]["capacitance_ff"] == pytest.approx(53.045, rel=1e-9)


def test_code_table_file(capsys, tmp_path):
    size(capsys, tmp_path, "--spec", FINE)
    with (tmp_path / "codes.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == ["code", *(f"b{i}" for i in range(8)), "sel1", "sel2", "cx_cu", "ca_cu", "gain_db",
                             "gain_model_db"]
    assert len(rows) == 172
    for code, row in enumerate(rows):
        cx = code / 8
        assert int(row["code"]) == code
        assert float(row["cx_cu"]) == cx
        ca = 64 + 0.25 * int(row["sel1"]) + 0.5 * int(row["sel2"])
        assert float(row["ca_cu"]) == ca
        assert float(row["gain_db"]) == pytest.approx(20 * math.log10((ca + cx) / (ca - cx)), abs=1e-6)
        assert abs(float(row["gain_model_db"]) - float(row["gain_db"])) < 0.02
        bits = [int(row[f"b{i}"]) for i in range(8)]
        weights = [0.125, 0.25, 0.5, 1, 2, 4, 8, 5.5]
        assert sum(b * w for b, w in zip(bits, weights)) == cx
    assert [rows[128][f"b{i}"] for i in range(8)] == ["0", "0", "1", "0", "1", "0", "1", "1"]


def test_ktc_against_hand_calculation(capsys, tmp_path):
    figures, _ = size(capsys, tmp_path, "--spec", FINE)
    unit = 2e-15 * (5.0 + 0.15) ** 2
    ca, cx = 64.75 * unit, 21.375 * unit
    noise = math.sqrt(2 * KT * (ca + cx) / (ca - cx) ** 2)
    limit = 2.0 / 1024 / math.sqrt(12)
    nominal = figures["ktc"]["corners"]["nom"]
    assert nominal["noise_uv_rms"] == pytest.approx(noise * 1e6, rel=1e-9)
    assert nominal["noise_uv_rms"] == pytest.approx(84.55, abs=0.01)
    assert nominal["code"] == 171
    assert nominal["limit_uv_rms"] == pytest.approx(limit * 1e6, rel=1e-12)
    assert nominal["limit_uv_rms"] == pytest.approx(563.8, abs=0.1)

    # the low MIM corner has the smallest unit, so it sets the margin
    low = 1.78e-15 * (5.0 + 0.055) ** 2
    noise_low = math.sqrt(2 * KT * 86.125 / (43.375 ** 2 * low))
    assert figures["ktc"]["worst_corner"] == "low"
    assert figures["ktc"]["margin"] == pytest.approx(limit / noise_low, rel=1e-9)


def test_mismatch_against_hand_calculation(capsys, tmp_path):
    figures, _ = size(capsys, tmp_path, "--spec", FINE)
    mismatch = figures["mismatch"]
    assert mismatch["worst_corner"] == "low"
    sigma_u = 0.0047 / (5.0 + 0.055)
    lsb = 20 * math.log10(85.375 / 42.625) / 171
    slope = 20 / math.log(10) * (1 / (64 + 15.9375) + 1 / (64 - 15.9375))
    top = mismatch["corners"]["low"]["top"]
    assert (top["code"], top["entering"]) == (127, ["b7"])
    hand = 3 * sigma_u * math.sqrt(5 + 1 / 8 + 4 + 1 + 1 / 64 + 1 / 512) * slope / lsb
    assert top["error_lsb"] == pytest.approx(hand, rel=2e-3)

    worst = mismatch["corners"]["low"]["worst"]
    slope = 20 / math.log(10) * (1 / (64 + 7.9375) + 1 / (64 - 7.9375))
    hand = 3 * sigma_u * math.sqrt(8 + 4 + 2 + 1 + 1 / 8 + 1 / 64 + 1 / 512) * slope / lsb
    assert worst["code"] == 63
    assert worst["error_lsb"] == pytest.approx(hand, rel=2e-3)
    assert mismatch["margin"] == pytest.approx(0.25 / worst["error_lsb"])


def test_eight_bit_case(capsys, tmp_path):
    figures, stdout = size(capsys, tmp_path, "--spec", EIGHT_BIT)
    plan = figures["plan"]
    assert (plan["code_count"], plan["steps"], plan["last_code"]) == (64, 64, 63)
    assert plan["cx_top_cu"] == 7.875
    assert plan["ca_over_step"] == 192
    assert figures["mismatch"]["corners"]["nom"]["worst"]["code"] == 31
    with (tmp_path / "codes.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 64
    assert list(rows[0])[:7] == ["code", "b0", "b1", "b2", "b3", "b4", "b5"]
    assert "codes 0 to 63" in stdout


# BOUNDS JUST PAST THEIR LIMITS

def ktc_threshold_swing():
    low = 1.78e-15 * (5.0 + 0.055) ** 2
    noise = math.sqrt(2 * KT * 86.125 / (43.375 ** 2 * low))
    return noise * math.sqrt(12) * 1024


def test_ktc_bound_just_inside(capsys, tmp_path):
    figures, _ = size(capsys, tmp_path, "--spec", FINE, "--swing", ktc_threshold_swing() * 1.001)
    assert figures["ktc"]["passed"]


def test_ktc_bound_just_past(capsys, tmp_path):
    out = tmp_path / "size"
    status, stdout, stderr = run(capsys, "--spec", FINE, "--swing", ktc_threshold_swing() * 0.999, "--out", out)
    assert status == 1
    assert stderr.startswith("clindb: error: kT/C bound fails at the low MIM corner")
    assert stderr.count("\n") == 1 and stdout == ""
    assert not out.exists()


def spec_with_unit(tmp_path, unit_um):
    text = FINE.read_text().replace("unit_um = 5.0", f"unit_um = {unit_um!r}")
    assert f"unit_um = {unit_um!r}" in text
    path = tmp_path / "unit.toml"
    path.write_text(text)
    return path


def mismatch_threshold_width():
    sigma_u = 0.0047 / (5.0 + 0.055)
    plan = caps.CodePlan(6.0, 0.035)
    figure = caps.worst_carry(caps.carry_errors(plan, 64, sigma_u)).error_lsb
    return (5.0 + 0.055) * figure / caps.CARRY_LIMIT_LSB - 0.055


def test_mismatch_bound_just_inside(tmp_path):
    # The chain bound fails first at units this small, so the figure is taken below the command.
    spec = specs.load(spec_with_unit(tmp_path, mismatch_threshold_width() + 0.01))
    figures = sizing.mismatch_figures(sizing.design_for(spec))
    assert figures["passed"]
    assert figures["margin"] == pytest.approx(1.0, abs=0.01)


def test_mismatch_bound_just_past(capsys, tmp_path):
    out = tmp_path / "size"
    status, stdout, stderr = run(capsys, "--spec", spec_with_unit(tmp_path, mismatch_threshold_width() - 0.01),
                                 "--out", out)
    assert status == 1
    assert stderr.startswith("clindb: error: mismatch bound fails at the low MIM corner: carry 63 to 64")
    assert stderr.count("\n") == 1 and stdout == ""
    assert not out.exists()


def test_worst_corner_in_both_orders():
    assert budgets.worst_corner({"nom": 0.1, "low": 0.2}) == "low"
    assert budgets.worst_corner({"low": 0.2, "nom": 0.1}) == "low"
    with pytest.raises(ValueError):
        budgets.worst_corner({})
    with pytest.raises(ValueError):
        budgets.worst_corner({"nom": math.nan})


def test_ktc_needs_cx_below_ca():
    with pytest.raises(ValueError):
        budgets.ktc_noise_rms(1e-12, 1e-12)


# BAD INPUT

def copy_kit(tmp_path, replace=None, drop=None):
    source = Path(os.environ["PDK_ROOT"]) / "sky130A" / caps.MIM_MODEL_DIR
    folder = tmp_path / "pdk" / "sky130A" / caps.MIM_MODEL_DIR
    folder.mkdir(parents=True)
    names = [f"parameters_cap_{corner}.spice" for corner in caps.MIM_CORNERS]
    for name in names + ["models_capacitors.spice", "models_global.spice"]:
        if name != drop:
            shutil.copy(source / name, folder / name)
    if replace:
        name, case = replace
        shutil.copy(CASES / "kit" / case, folder / name)
    tech = Path("libs.tech") / "magic" / "sky130A.tech"
    if drop != tech.name:
        (tmp_path / "pdk" / "sky130A" / tech.parent).mkdir(parents=True)
        shutil.copy(source.parents[2] / tech, tmp_path / "pdk" / "sky130A" / tech)
    return tmp_path / "pdk"


BAD_FLAGS = {
    "zero span": ["--span", "0"],
    "negative span": ["--span", "-1"],
    "zero step": ["--step", "0"],
    "negative step": ["--step", "-0.035"],
    "step equal to span": ["--step", "6"],
    "step above span": ["--step", "7"],
    "swing above supply": ["--swing", "3.31"],
    "swing above lowered supply": ["--supply", "1.9"],
    "span not a number": ["--span", "nan"],
    "span not parsed": ["--span", "six"],
    "missing spec file": ["--spec", CASES / "no_such_spec.toml"],
    "garbled spec file": ["--spec", CASES / "spec_garbled.toml"],
    "unknown key": ["--spec", CASES / "spec_unknown_key.toml"],
    "missing kit": ["--spec", CASES / "spec_nokit.toml"],
    "split off the grid": ["--spec", CASES / "spec_split_off_grid.toml"],
    "ca0 not above cx": ["--spec", CASES / "spec_small_ca0.toml"],
    "too few codes": ["--step", "5.9"],
    "unknown flag": ["--gain", "6"],
}


def assert_refused(status, stdout, stderr):
    assert status == 2
    assert stdout == ""
    assert stderr.startswith("clindb: error: ")
    assert stderr.count("\n") == 1 and stderr.endswith("\n")


@pytest.mark.parametrize("argv", BAD_FLAGS.values(), ids=BAD_FLAGS.keys())
def test_bad_input_writes_nothing(capsys, tmp_path, argv):
    out = tmp_path / "size"
    assert_refused(*run(capsys, "--spec", FINE, *argv, "--out", out))
    assert not out.exists()


def test_bad_input_leaves_an_existing_folder_alone(capsys, tmp_path):
    out = tmp_path / "size"
    out.mkdir()
    (out / "report.md").write_text("earlier report\n")
    before = {path.name: path.stat().st_mtime_ns for path in out.iterdir()}
    assert_refused(*run(capsys, "--spec", FINE, "--span", "0", "--out", out))
    assert {path.name: path.stat().st_mtime_ns for path in out.iterdir()} == before
    assert (out / "report.md").read_text() == "earlier report\n"


def test_output_path_that_is_a_file(capsys, tmp_path):
    out = tmp_path / "size"
    out.write_text("")
    assert_refused(*run(capsys, "--spec", FINE, "--out", out))


@pytest.mark.parametrize("replace, drop, message", [
    (("parameters_cap_nom.spice", "parameters_cap_garbled.spice"), None, "unparsed MIM parameter line"),
    (("models_global.spice", "models_global_no_mismatch.spice"), None, "sw_mm_cmim"),
    (("models_capacitors.spice", "models_capacitors_other_form.spice"), None, "expected term"),
    (None, "parameters_cap_low.spice", "parameters_cap_low.spice not found"),
    (None, "sky130A.tech", "sky130A.tech not found"),
])
def test_bad_kit_file(capsys, monkeypatch, tmp_path, replace, drop, message):
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path, replace, drop)))
    out = tmp_path / "size"
    status, stdout, stderr = run(capsys, "--spec", FINE, "--out", out)
    assert_refused(status, stdout, stderr)
    assert message in stderr
    assert not out.exists()


def test_copied_kit_gives_the_same_unit(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path)))
    figures, _ = size(capsys, tmp_path / "size", "--spec", FINE)
    assert figures["unit"]["corners"]["nom"]["capacitance_ff"] == pytest.approx(53.045, rel=1e-9)


def test_unset_kit_root(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    out = tmp_path / "size"
    assert_refused(*run(capsys, "--spec", FINE, "--out", out))
    assert not out.exists()


def test_module_entry_point(tmp_path):
    out = tmp_path / "size"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "clindb", "size", "--spec", str(FINE), "--span", "0",
                             "--out", str(out)], capture_output=True, text=True, env=environment, timeout=60)
    assert_refused(result.returncode, result.stdout, result.stderr)
    assert result.stderr == "clindb: error: span must be above 0 dB, got 0 dB\n"
    assert not out.exists()
