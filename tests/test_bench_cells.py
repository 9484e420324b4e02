import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bench_cells as cells  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SCHEMATIC = (f".subckt vga_sw_1_3 a b on off vdd vss\nxn a on b vss {NFET} w=1 l=0.5\n"
             f"xp a off b vdd {PFET} w=3 l=0.5\n.ends vga_sw_1_3\n")
EXTRACTED = (f".subckt vga_sw_1_3 a b on off vdd vss\nX0 b__1 off a__t0 vdd {PFET} ad=0.87 pd=6.58 w=3 l=0.5\n"
             f"X1 b on a__t1 vss {NFET} w=1 l=0.5\nRw0 b b__1 4.5\nRw1 a a__n 2\nRw2 a__n a__t0 10\n"
             "Rw3 a__n a__t1 20\nRw4 a__t0 a__t1 30\nCw0 a b 1.2e-15\nCw1 a vss 3e-15\n.ends vga_sw_1_3\n")


def test_counts_of_a_schematic_and_its_extraction():
    assert cells.counts(SCHEMATIC) == {"vga_sw_1_3": {"devices": 2, "resistors": 0, "capacitors": 0, "nodes": 6}}
    assert cells.counts(EXTRACTED) == {"vga_sw_1_3": {"devices": 2, "resistors": 5, "capacitors": 2, "nodes": 10}}


@pytest.mark.parametrize("text, message", [("xn a on b vss nfet w=1 l=0.5\n", "outside a subcircuit"),
                                           (".subckt s a b\nv1 a b 1\n.ends\n", "cannot count")])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(cells.BenchError, match=message):
        cells.counts(text)


def test_missing_extraction_fails(tmp_path, capsys):
    schematic = tmp_path / "cells.spice"
    schematic.write_text(SCHEMATIC)
    assert cells.main(schematic, tmp_path / "extracted") == 1
    assert "no " in capsys.readouterr().err


def test_table_of_one_cell(tmp_path, capsys):
    schematic = tmp_path / "cells.spice"
    schematic.write_text(SCHEMATIC)
    (tmp_path / "vga_sw_1_3.spice").write_text(EXTRACTED)
    assert cells.main(schematic, tmp_path) == 0
    out = capsys.readouterr().out
    assert "| vga_sw_1_3 | 2 | 6 | 2 | 5 | 2 | 10 |" in out
    assert "| vga_sw_1_3 | pfet_g5v0d10v5 | 3 | 10.3 |" in out and "| vga_sw_1_3 | nfet_g5v0d10v5 | 1 | 15.3 |" in out


def test_terminal_resistance_by_hand():
    # 2 ohm to a node that feeds t0 through 10 ohm and t1 through 20 ohm, with
    # 30 ohm between the terminals: 2 + 10 || 50 and 2 + 20 || 40
    found = {model: ohms for model, _, ohms in cells.terminal_resistance(EXTRACTED)}
    assert found["pfet_g5v0d10v5"] == pytest.approx(2 + 10 * 50 / 60, rel=1e-9)
    assert found["nfet_g5v0d10v5"] == pytest.approx(2 + 20 * 40 / 60, rel=1e-9)


@pytest.mark.parametrize("text, message", [(SCHEMATIC, "no resistor on a"),
                                           (EXTRACTED.replace("Rw1 a a__n 2", "Rw1 a a__n -2"), "-2.0 ohm")])
def test_terminal_resistance_refuses_a_cell_without_wiring(text, message):
    with pytest.raises(cells.BenchError, match=message):
        cells.terminal_resistance(text)
