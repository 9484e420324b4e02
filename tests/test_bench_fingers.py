import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import bench_fingers as fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def test_split_just_either_side_of_the_rule():
    text = f"xa d g s b {NFET} w=40 l=0.5\nxb d g s b {NFET} w=40.01 l=0.5\n"
    lines = fingers.split(text, 40.0).splitlines()
    assert lines[0] == f"xa d g s b {NFET} w=40 l=0.5"
    assert lines[1:] == [f"xb_f{index} d g s b {NFET} w=20.005 l=0.5" for index in (1, 2)]


def test_split_refuses_a_mosfet_line_it_cannot_read():
    with pytest.raises(fingers.BenchError, match="cannot read"):
        fingers.split(f"xa d g s {NFET} w=4 l=0.5\n", 20.0)


def test_counts_of_a_small_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt leaf a b\nxm a a b b {NFET} w=1 l=0.5\nc1 a b 1f\n.ends\n"
                    ".subckt vga_fine p q\nx1 p n leaf\nx2 n q leaf\nxc p q sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n")
    counts, nodes = fingers.flat_counts([path])
    assert counts == {"mosfet": 2, "mim": 1, "capacitor": 2}
    assert nodes == 3


def test_counts_refuse_a_missing_top_and_an_unknown_card(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a\n.ends\n")
    with pytest.raises(fingers.BenchError, match="no vga_fine"):
        fingers.flat_counts([path])
    path.write_text(".subckt vga_fine a\nr1 a 0 1k\n.ends\n")
    with pytest.raises(fingers.BenchError, match="cannot count"):
        fingers.flat_counts([path])


@pytest.mark.parametrize("deck, name, limit", [("codes", "dnl_lsb", 0.01), ("codes", "inl_lsb", 0.01),
                                               ("codes", "span_db", 0.002), ("settle", "error_lsb", 0.01)])
def test_agreement_either_side_of_each_limit(deck, name, limit):
    names = [item for item, _ in fingers.LIMITS[deck]]
    reference = dict.fromkeys(names, 1.0)
    for sign in (1, -1):
        inside = reference | {name: 1.0 + sign * 0.99 * limit}
        past = reference | {name: 1.0 + sign * 1.01 * limit}
        assert fingers.disagreement(deck, inside, reference) == []
        assert fingers.disagreement(deck, past, reference) != []


def test_noise_agreement_is_a_share_and_refuses_nan():
    reference = {"hold_mv_rms": 0.1}
    assert fingers.disagreement("noise", {"hold_mv_rms": 0.1 * 1.0099}, reference) == []
    assert fingers.disagreement("noise", {"hold_mv_rms": 0.1 * 0.9899}, reference) != []
    assert fingers.disagreement("noise", {"hold_mv_rms": float("nan")}, reference) != []
