import shutil
from pathlib import Path

import pytest

from clindb import runs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine", "vga_cells")]
CASES = ROOT / "tests" / "cases" / "runs"
DECK = (CASES / "settle_flat.sp").read_text()
TT = runs.corner("tt")


def drawn(root):
    """signoff's folder after a run on a drawn stage, from the flat case."""
    base = root / runs.SIGNOFF
    shutil.copytree(CASES / "flat", base)
    # no .log file is committed, so the run's log is written here
    (base / "spec" / "settle" / "tt" / "run.log").write_text("")
    return base


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# FLAT STAGE

def test_flat_run_with_renamed_nets_is_found(tmp_path):
    base = drawn(tmp_path)
    assert runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path) == base / "spec" / "settle" / "tt"


def test_flat_run_is_found_with_the_array_first(tmp_path):
    base = drawn(tmp_path)
    cells = base / "spec" / "settle" / "tt" / "cells.spice"
    stage, array = (base / "netlists" / name for name in ("vga_fine.spice", "vga_caps.spice"))
    cells.write_text(f"* The cells of bench settle\n{array.read_text()}\n{stage.read_text()}")
    assert runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path) is not None


def test_flat_run_of_another_deck_fails(tmp_path):
    drawn(tmp_path)
    other = DECK.replace("rhold1 xdut.xcaps.b0n_0_1 vcm 1e+12", "rhold1 xdut.xcaps.b0n_0_1 vcm 2e+12")
    assert other != DECK
    with pytest.raises(runs.RunsError, match=r"settle deck at tt: .*rhold1 .* 2e\+12.*make signoff"):
        runs.signoff_folder("settle", TT, other, NETLISTS, root=tmp_path)


def test_flat_run_with_nets_as_in_the_schematic_fails(tmp_path):
    base = drawn(tmp_path)
    edit(base / "spec" / "settle" / "tt" / "run.sp", "xdut.xcaps_b0p_0_1", "xdut.xcaps.b0p_0_1")
    with pytest.raises(runs.RunsError, match=r"the deck has 'rhold0 xdut\.xcaps_b0p_0_1"):
        runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path)


def test_renamed_nets_on_the_schematic_fail(tmp_path):
    base = drawn(tmp_path)
    cells = "* The cells of bench settle\n" + "".join(path.read_text() for path in NETLISTS)
    (base / "spec" / "settle" / "tt" / "cells.spice").write_text(cells)
    with pytest.raises(runs.RunsError, match=r"the deck has 'rhold0 xdut\.xcaps\.b0p_0_1"):
        runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path)


@pytest.mark.parametrize("change", ["edited", "not_extracted"])
def test_flat_stage_other_than_the_extracted_one_fails(tmp_path, change):
    base = drawn(tmp_path)
    if change == "edited":
        edit(base / "spec" / "settle" / "tt" / "cells.spice", "Cw2 xota_dn vss 1.2044e-14", "Cw2 xota_dn vss 1.2e-14")
    else:
        (base / "netlists" / "vga_fine.spice").unlink()
    with pytest.raises(runs.RunsError, match="a vga_fine that is neither"):
        runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path)


@pytest.mark.parametrize("change", ["extra", "missing"])
def test_cells_other_than_those_the_deck_needs_fail(tmp_path, change):
    base = drawn(tmp_path)
    cells = base / "spec" / "settle" / "tt" / "cells.spice"
    if change == "extra":
        cells.write_text(cells.read_text() + "\n" + NETLISTS[1].read_text())
    else:
        cells.write_text(cells.read_text().partition("* vga_caps")[0])
    with pytest.raises(runs.RunsError, match="where the deck needs \\['vga_caps', 'vga_fine'\\]"):
        runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path)


# REPORT

def test_report_with_the_spec_check_and_no_run_fails(tmp_path):
    shutil.rmtree(drawn(tmp_path) / "spec")
    with pytest.raises(runs.RunsError, match="settle deck at tt: .* has no run.sp or cells.spice or run.log"):
        runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path)


@pytest.mark.parametrize("text", ["{not json", "[]", '{"name": "vga_fine"}',
                                  '{"name": "vga_caps", "checks": {"spec": {}}}'])
def test_garbled_report_fails(tmp_path, text):
    base = drawn(tmp_path)
    (base / "report.json").write_text(text)
    with pytest.raises(runs.RunsError, match="cannot be read"):
        runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path)


@pytest.mark.parametrize("text", [None, '{"name": "vga_fine", "checks": {"drc": {}}}'])
def test_no_report_or_no_spec_check_leaves_the_run_to_us(tmp_path, text):
    base = drawn(tmp_path)
    if text is None:
        (base / "report.json").unlink()
    else:
        (base / "report.json").write_text(text)
    assert runs.signoff_folder("settle", TT, DECK, NETLISTS, root=tmp_path) is None


# SCHEMATIC STAGE

def test_signoff_run_of_another_deck_is_not_read(tmp_path):
    folder = tmp_path / "build" / "signoff" / "vga_fine"
    (folder / "spec" / "codes" / "tt").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "vga_fine", "checks": {"spec": {}}}')
    bench = (ROOT / "benches" / "codes.sp").read_text()
    run_folder = folder / "spec" / "codes" / "tt"
    cells = "".join(path.read_text() for path in NETLISTS)
    (run_folder / "cells.spice").write_text(cells)
    (run_folder / "run.log").write_text("")
    body = bench.partition("\n")[2]
    (run_folder / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n.include cells.spice\n" + body)
    assert runs.signoff_folder("codes", TT, bench, NETLISTS, root=tmp_path) == run_folder
    with pytest.raises(runs.RunsError, match="the deck has '.*0.2251"):
        runs.signoff_folder("codes", TT, bench.replace("0.225", "0.2251"), NETLISTS, root=tmp_path)
    with pytest.raises(runs.RunsError, match="codes deck at ss: .* has no run.sp"):
        runs.signoff_folder("codes", runs.corner("ss"), bench, NETLISTS, root=tmp_path)
    with pytest.raises(runs.RunsError, match="a vga_fine that is neither"):
        runs.signoff_folder("codes", TT, bench, NETLISTS[:2], root=tmp_path)
    (folder / "report.json").write_text("{not json")
    with pytest.raises(runs.RunsError, match="cannot be read"):
        runs.signoff_folder("codes", TT, bench, NETLISTS, root=tmp_path)
