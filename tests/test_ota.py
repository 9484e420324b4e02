import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from clindb import lut, ota

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "lut"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def designed():
    return ota.design(TABLES)


@pytest.fixture(scope="module")
def tables():
    return ota.Tables(TABLES)


# SIZING

def test_targets_are_met_in_the_prediction(designed):
    figures, _ = designed
    assert {name: row["passed"] for name, row in figures["checks"].items()} == {
        "gain_tt": True, "gain_corners": True, "phase_margin": True, "power": True, "saturation": True}
    assert figures["vcmx"]["chosen_v"] == pytest.approx(figures["vcmx"]["window_v"][0] + ota.VCMX_GUARD, abs=0.01)
    assert figures["sizing"]["tail_ua"] == 600


def test_gain_comes_from_the_cascodes(designed):
    figures, _ = designed
    lengths = figures["sizing"]["lengths_um"]
    assert lengths["cascode_n"] > lengths["input"] and lengths["cascode_p"] > lengths["load"]
    assert figures["fault"]["caught"]
    assert all(row["gain_db"] < ota.GAIN_ROW_DB for row in figures["fault"]["corners"].values())


def test_vcmx_lies_inside_its_window(designed):
    figures, sizing = designed
    low, high = figures["vcmx"]["window_v"]
    assert low < sizing.vcmx < high
    assert sizing.vcmx == ota.choose_vcmx((low, high))
    assert ota.choose_vcmx((1.304, 1.46)) == 1.35
    assert ota.choose_vcmx((1.30, 1.34)) == 1.34
    with pytest.raises(ota.OtaError):
        ota.choose_vcmx((1.30, 1.339))


def test_every_corner_and_crossing_is_reported(designed):
    figures, _ = designed
    assert set(figures["corners"]) == set(ota.CORNERS) | set(ota.CROSSINGS)
    assert len(figures["swing"]) == 2 * len(ota.CORNERS)
    for row in figures["corners"].values():
        assert abs(row["output_cm_v"] - ota.VCM_V) < 0.05
        assert row["summing_cm_v"] == figures["vcmx"]["chosen_v"]


def test_gain_and_power_by_hand(designed, tables):
    _, sizing = designed
    point = ota.evaluate(tables, sizing, "tt_27", 3.3)
    inp, casn, casp, load = (point.devices[name] for name in ("inp", "casnp", "caspp", "loadp"))
    rout_n = (casn["gm"] + casn["gmbs"] + casn["gds"]) / (inp["gds"] * casn["gds"])
    rout_p = (casp["gm"] + casp["gmbs"] + casp["gds"]) / (load["gds"] * casp["gds"])
    hand = inp["gm"] * rout_n * rout_p / (rout_n + rout_p)
    assert point.gain_db == pytest.approx(20 * math.log10(hand), abs=1e-9)
    # tail (which carries the vbn2 current), the replica at a quarter of a load, and ibias, vbp1 and vbp2
    assert point.power_w == pytest.approx(3.3 * (600e-6 + 590e-6 / 2 / 4 + 3 * 10e-6), rel=1e-9)
    assert inp["id"] == pytest.approx((600e-6 - 10e-6) / 2, rel=0.02)


def test_worst_margin_in_both_orders():
    def point(margins):
        return ota.Point("tt_27", 3.3, 1.4, 1.65, {}, {}, 0, 0, 0, 0, 1.65, margins)
    assert point({"inp": 0.2, "tail": 0.1}).worst_margin == ("tail", 0.1)
    assert point({"tail": 0.1, "inp": 0.2}).worst_margin == ("tail", 0.1)


def test_fixed_point_that_does_not_settle_fails():
    with pytest.raises(ota.OtaError):
        ota._fixed_point(lambda value: -value + 1.0, 0.0)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(lut.LutError):
        ota.design(tmp_path / "nokit")


# NETLIST AND BENCH

def test_netlist_holds_kit_devices_only(designed):
    _, sizing = designed
    text = ota.netlist(sizing)
    assert re.search(r"^\.subckt vga_ota inp inn outp outn vcmfb vbcm ibias vdd vss$", text, re.M)
    devices = [line for line in text.splitlines() if line.startswith("x") and ota.MIM not in line]
    assert [line for line in text.splitlines() if ota.MIM in line] == [
        f"xcbcm vbcm vdd {ota.MIM} w={ota.VBCM_CAP_UM:g} l={ota.VBCM_CAP_UM:g}"]
    assert len(sizing.devices) == 19
    assert len(devices) == sum(device.parts for device in sizing.devices)
    for line in devices:
        assert float(re.search(r"\bw=(\S+)", line).group(1)) <= ota.MAX_PART_W
        assert line.split()[5] in (ota.NFET, ota.PFET)
        assert not re.search(r"\bm=", line)


def test_committed_views_are_the_generated_ones(designed):
    _, sizing = designed
    assert (ROOT / "netlist" / "vga_ota.spice").read_text() == ota.netlist(sizing)
    assert (ROOT / "benches" / "loop.sp").read_text() == ota.loop_bench(sizing)


def run_loop(folder, sizing, table="tt", temperature=27, vdd=3.3, bench=None):
    bench = (ota.loop_bench(sizing) if bench is None else bench).splitlines()
    deck = [bench[0], f".lib {LIBRARY} {table}", f".temp {temperature}", f".param vdd={vdd}",
            *ota.netlist(sizing).splitlines(), *bench[1:]]
    deck = [line if line != ".control" else ".control\nset num_threads=1" for line in deck]
    (folder / "loop.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return loop_figures(result.stdout + result.stderr)


def loop_figures(log):
    assert not re.search(r"error|singular", log, re.I)
    figures = {}
    for name in ("dc_gain_db", "pm_deg", "cm_offset_mv", "out_cm_v", "vcmfb_v", "supply_ua"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"{name} not printed"
        figures[name] = float(match.group(1))
    return figures


@pytest.fixture(scope="module")
def loop_tt(designed, tmp_path_factory):
    # The prediction holds for the schematic, and signoff runs the loop bench
    # on the extracted OTA, whose outputs carry its wiring and junctions.
    _, sizing = designed
    return run_loop(tmp_path_factory.mktemp("loop"), sizing)


@pytest.mark.slow
def test_loop_bench_against_the_prediction(designed, tables, loop_tt):
    # The tables hold no impact ionisation and interpolate between grid
    # points, so the phase margin is held within 5 deg.
    _, sizing = designed
    point = ota.evaluate(tables, sizing, "tt_27", 3.3)
    assert loop_tt["pm_deg"] == pytest.approx(point.phase_margin_deg, abs=5.0)
    assert loop_tt["cm_offset_mv"] == pytest.approx((point.nodes["vcmfb"] - point.nodes["vbcm"]) * 1e3, abs=25)
    assert loop_tt["out_cm_v"] == pytest.approx(ota.VCM_V, abs=1e-3)
    assert loop_tt["dc_gain_db"] >= ota.GAIN_ROW_DB

    # The tables take every mirror at its ratio, while the tail and the sinks
    # run at a higher Vds than the reference diode and carry a few % more.
    assert loop_tt["supply_ua"] * 3.3e-6 == pytest.approx(point.power_w, rel=0.05)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="clindb:case:ota_gain_prediction: the tables give 76.5 dB at tt against "
                                       "79.7 dB in the loop bench, more than the 3 dB allowed")
def test_loop_bench_gain_within_3_db_of_the_prediction(designed, tables, loop_tt):
    point = ota.evaluate(tables, designed[1], "tt_27", 3.3)
    assert loop_tt["dc_gain_db"] == pytest.approx(point.gain_db, abs=3.0)


@pytest.mark.slow
def test_gain_at_the_bottom_of_the_swing(designed, tmp_path):
    # ff 85 C with both outputs at 1.15 V is the weakest case of the tables
    figures, sizing = designed
    bench = ota.loop_bench(sizing).replace(f".param vcm={ota.VCM_V:g}", ".param vcm=1.15")
    simulated = run_loop(tmp_path, sizing, "ff", 85, 3.63, bench)
    assert simulated["out_cm_v"] == pytest.approx(1.15, abs=1e-3)
    assert simulated["dc_gain_db"] >= 20 * math.log10(1024 / 0.4678)
    assert simulated["dc_gain_db"] == pytest.approx(figures["swing"]["ff_hot_1.15"]["gain_db"], abs=3.0)


def kick_deck(sizing, table, temperature, vdd, vcmfb):
    bench = ota.loop_bench(sizing).splitlines()
    body = [line for line in bench[1:bench.index(".control")] if not line.startswith("ecm ")]
    return "\n".join([
        "vbcm replica kicked with vcmfb held", f".lib {LIBRARY} {table}", f".temp {temperature}",
        f".param vdd={vdd}", *ota.netlist(sizing).splitlines(), *body,
        f"vfb vcmfb 0 {vcmfb:.6f}",
        "ikick vbcm 0 pulse(0 5u 20n 0.1n 0.1n 1n 1)",
        ".control", "set num_threads=1", "tran 0.1n 500n",
        "meas tran ring_v pp v(vbcm) from=300n to=500n",
        "meas tran kick_v pp v(vbcm) from=20n to=100n",
        ".endc", ".end", ""])


@pytest.mark.slow
@pytest.mark.parametrize("table, temperature, vdd", [("tt", 27, 3.3), ("ss", -40, 2.97), ("ff", 85, 3.63)])
def test_vbcm_replica_settles_after_a_kick(designed, tmp_path, table, temperature, vdd):
    # op and ac cannot show an oscillation, so the replica is kicked in a transient
    _, sizing = designed
    vcmfb = run_loop(tmp_path, sizing, table, temperature, vdd)["vcmfb_v"]
    (tmp_path / "kick.sp").write_text(kick_deck(sizing, table, temperature, vdd, vcmfb))
    result = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and not re.search(r"error", result.stdout + result.stderr, re.I)
    values = {name: float(value) for name, value in re.findall(r"^(ring_v|kick_v)\s*=\s*(\S+)", result.stdout, re.M)}
    assert set(values) == {"ring_v", "kick_v"}
    assert values["kick_v"] > 1e-3          # the kick reached the node
    assert values["ring_v"] < 1e-4


@pytest.mark.slow
def test_kick_check_catches_a_replica_without_its_cap(designed, tmp_path):
    _, sizing = designed
    vcmfb = run_loop(tmp_path, sizing)["vcmfb_v"]
    deck = "\n".join(line for line in kick_deck(sizing, "tt", 27, 3.3, vcmfb).splitlines()
                     if not line.startswith("xcbcm "))
    (tmp_path / "kick.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    ring = re.search(r"^ring_v\s*=\s*(\S+)", result.stdout, re.M)
    assert ring and float(ring.group(1)) > 1e-4


def test_pmos_cascodes_alone_at_minimum_length(tables, designed):
    figures, sizing = designed
    short = replace(sizing, devices=ota.devices(sizing.widths, dict(sizing.lengths, cascode_p=0.5)))
    gains = [ota.evaluate(tables, short, table, vdd).gain_db for table, vdd in ota.CORNERS.values()]
    assert max(gains) < figures["corners"]["tt"]["gain_db"]


@pytest.mark.xfail(strict=True, reason="clindb:case:pmos_short_cascode: with only the pmos cascodes at 0.5 um the "
                                       "gain stays above 65 dB at every corner at the output common mode")
def test_pmos_cascodes_alone_at_minimum_length_fail_the_row(tables, designed):
    _, sizing = designed
    short = replace(sizing, devices=ota.devices(sizing.widths, dict(sizing.lengths, cascode_p=0.5)))
    gains = [ota.evaluate(tables, short, table, vdd).gain_db for table, vdd in ota.CORNERS.values()]
    assert min(gains) < ota.GAIN_ROW_DB


@pytest.mark.slow
def test_short_cascodes_fail_the_row_in_ngspice(tables, tmp_path):
    faulted = replace(ota.size(tables, ota.VCMX_NOMINAL, ota.FAULT_LENGTHS), vcmx=ota.VCMX_NOMINAL)
    assert run_loop(tmp_path, faulted)["dc_gain_db"] < ota.GAIN_ROW_DB


# COMMAND

def test_command_writes_the_views(capsys, tmp_path):
    from clindb.cli import main
    status = main(["ota", "--spec", str(ROOT / "specs" / "vga_fine.toml"), "--lut", str(TABLES), "--out",
                   str(tmp_path / "ota"), "--netlist", str(tmp_path / "vga_ota.spice"), "--bench",
                   str(tmp_path / "loop.sp")])
    captured = capsys.readouterr()
    assert (status, captured.err) == (0, "")
    assert "every target met" in captured.out or "targets missed: " in captured.out
    assert sorted(path.name for path in (tmp_path / "ota").iterdir()) == ["report.json", "report.md"]
    assert (tmp_path / "vga_ota.spice").read_text() == (ROOT / "netlist" / "vga_ota.spice").read_text()


@pytest.mark.xfail(strict=True, reason="clindb:review:budget_gain_swing: the tables predict 68.2 dB at the worst "
                                       "output extreme, where the budget with the summing-node wiring and the "
                                       "pair's gate asks for 69.2 dB")
def test_every_budget_target_is_met():
    from clindb.cli import budget_for

    design = sizing.design_for(specs.load(sizing.RELEASE_SPEC))
    figures, _ = ota.design(TABLES, budget_for(design))
    assert all(row["passed"] for row in figures["checks"].values())


def test_command_without_tables_ends_in_one_line(capsys, tmp_path):
    from clindb.cli import main
    status = main(["ota", "--spec", str(ROOT / "specs" / "vga_fine.toml"), "--lut", str(tmp_path / "nokit"),
                   "--out", str(tmp_path / "ota"), "--netlist", str(tmp_path / "n.spice"), "--bench",
                   str(tmp_path / "l.sp")])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err.startswith("clindb: error: ") and captured.err.count("\n") == 1
    assert not (tmp_path / "ota").exists() and not (tmp_path / "n.spice").exists()


# DEVICE TABLE
def probe_log(points):
    return "\n".join(f"op_{name}_{figure}_x = {value}" for name, figures in points.items()
                     for figure, value in figures.items())


def one_device(vds, vdsat):
    return {"id": 100.0, "gm": 1.0, "gds": 10.0, "vgs": 1.0, "vds": vds, "vdsat": vdsat}


@pytest.mark.parametrize("vds, region", [(0.551, "saturation"), (0.549, "saturation edge"), (0.499, "triode")])
def test_region_just_past_each_edge(vds, region):
    assert ota.region(vds, 0.5) == region


def test_device_table_reads_every_device():
    sizing = ota.Sizing({}, {}, 1.35, 600e-6, devices=(
        ota.Device("inp", ota.NFET, "dp", "inp", "tail", "vss", 250.0, 0.75, centroid=True),
        ota.Device("ref", ota.NFET, "ibias", "ibias", "vss", "vss", 2.5, 1.0)))
    table = ota.device_table(sizing, probe_log({"inp": one_device(0.7, 0.5), "ref": one_device(0.5, 0.5)}))
    rows = {line.split()[0]: line.split() for line in table.splitlines() if line.startswith(("inp", "ref"))}
    assert rows["inp"][1:8] == ["nfet", "4", "250", "0.75", "100.0", "10.0", "0.200"]
    assert rows["ref"][-2:] == ["saturation", "edge"]


def test_device_table_without_a_device_fails():
    sizing = ota.Sizing({}, {}, 1.35, 600e-6, devices=(
        ota.Device("inp", ota.NFET, "dp", "inp", "tail", "vss", 200.0, 0.75),
        ota.Device("ref", ota.NFET, "ibias", "ibias", "vss", "vss", 2.5, 1.0)))
    with pytest.raises(ota.OtaError, match="no operating point of ref"):
        ota.device_table(sizing, probe_log({"inp": one_device(0.7, 0.5)}))
    with pytest.raises(ota.OtaError, match="no operating point of inp"):
        ota.device_table(sizing, "garbled\n")


def test_probed_currents_against_the_mirror_ratios(designed, tmp_path):
    # By hand: the tail mirrors 60 x 10 uA, the vbn2 diode takes its 10 uA
    # from the tail node, each side of the pair takes half of the rest, and
    # the pair's gm/ID is the sizing's.
    _, sizing = designed
    bench = ota.loop_bench(sizing, probes=True).splitlines()
    deck = [bench[0], f".lib {LIBRARY} tt", ".temp 27", ".param vdd=3.3", *ota.netlist(sizing).splitlines(), *bench[1:]]
    (tmp_path / "probes.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "probes.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    points = ota.operating_points(result.stdout)
    assert points["ref"]["id"] == pytest.approx(10.0, rel=0.01)
    assert points["tail"]["id"] == pytest.approx(600.0, rel=0.05)
    assert points["inp"]["id"] == pytest.approx((points["tail"]["id"] - points["biasn"]["id"]) / 2, rel=0.01)
    assert points["inp"]["gm"] * 1e3 / points["inp"]["id"] == pytest.approx(ota.GM_ID["input"], abs=0.5)
