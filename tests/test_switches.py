import json
import math
from pathlib import Path

import pytest

from clindb import cli, netlist, ota, sizing, spec, spice, switches
from clindb.netlist import StageSwitch
from clindb.switches import Curve, Reference, SwitchError

CASES = Path(__file__).parent / "cases" / "switches"
SPEC = Path(__file__).parents[1] / "specs" / "vga_fine.toml"
GATE_F = 0.6e-12                   # gate of one OTA input device, about its tt figure

# The quoted peaks are for a 10/0.5 NMOS with an equal PMOS. Our pair has a
# PMOS three times as wide, so about twice the gate width and half the
# resistance. The band of 0.3 to 0.7 of the quoted figure leaves room for the
# model and still catches a factor of two either way.
QUOTED_PEAK_OHM = {85.0: 1400.0, -40.0: 2500.0}
BAND = (0.3, 0.7)


def reference(peak_85, peak_cold, wn_um=10.0):
    curves = [Curve(temperature, (1.15, 1.65, 2.15), (peak / 2, peak, peak / 3))
              for temperature, peak in ((85.0, peak_85), (-40.0, peak_cold))]
    return Reference(wn_um, 3 * wn_um, tuple(curves))


def measured():
    curves = [switches.read_curve((CASES / name).read_text(), temperature)
              for name, temperature in (("ron_85.txt", 85.0), ("ron_m40.txt", -40.0))]
    return Reference(switches.REFERENCE_WN_UM, switches.REFERENCE_WN_UM * switches.PMOS_RATIO, tuple(curves))


def fake_ngspice(folder, body):
    script = folder / "bin" / "nokit-ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(script)


# SIZING ARITHMETIC

def test_width_just_inside_and_just_past_the_budget():
    pair = reference(700.0, 1000.0)
    budget = 2e-9                                        # 2 ns over 1 pF allows 2 kOhm, exactly 5 um
    inside = switches.size("inside", "phi1", 2, 1e-12 * (1 - 1e-6), budget, pair)
    past = switches.size("past", "phi1", 2, 1e-12 * (1 + 1e-6), budget, pair)
    assert inside.wn_um == 5.0 and inside.wp_um == 15.0
    assert inside.rc_s[-40.0] <= budget
    assert past.wn_um == 5.5 and past.wp_um == 16.5
    assert switches.resistance(pair, 5.0, -40.0) * past.capacitance_f > budget
    assert past.rc_s[-40.0] <= budget
    assert inside.rc_s[85.0] == pytest.approx(0.7 * inside.rc_s[-40.0], rel=1e-12)


@pytest.mark.parametrize("peaks, worst", [((700.0, 1000.0), -40.0), ((1000.0, 700.0), 85.0)])
def test_worse_temperature_sets_the_width(peaks, worst):
    pair = reference(*peaks)
    switch = switches.size("pair", "phi2", 2, 1e-12, 2e-9, pair)
    assert pair.worst == worst
    assert pair.peaks[worst].ohms == 1000.0 and pair.peaks[worst].volts == 1.65
    assert switch.wn_um == 5.0
    assert switch.rc_s[worst] == pytest.approx(2e-9, rel=1e-12)
    assert max(switch.rc_s.values()) == switch.rc_s[worst]


def test_width_limits():
    pair = reference(700.0, 1000.0)
    assert switches.nmos_width(100.0, pair) == switches.WN_MAX_UM
    assert switches.nmos_width(1e6, pair) == switches.WN_MIN_UM
    with pytest.raises(SwitchError, match=r"needs Wn = 100.5 um, above the 100 um limit"):
        switches.nmos_width(99.9, pair)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(SwitchError):
            switches.nmos_width(bad, pair)


def test_phase_share():
    assert switches.phase_share(2.0, 2.0) == 0.5
    assert switches.phase_share(1.0, 0.0) == 1.0
    assert switches.phase_share(64.75, 0.75) == pytest.approx(1 / (1 + math.sqrt(0.75 / 64.75)), rel=1e-12)


# CHARACTERISATION DATA

def test_recorded_sweep_reads_back():
    pair = measured()
    assert len(pair.curve(-40.0).volts) == 101
    assert pair.peaks[-40.0] == switches.Peak(1035.61321, 1.66)
    assert pair.peaks[85.0] == switches.Peak(765.65575, 1.74)
    assert pair.worst == -40.0


@pytest.mark.parametrize("name, message", [
    ("ron_nan.txt", r"nan ohm at 1.65 V"),
    ("ron_missing.txt", r"100 points at -40 C instead of 101"),
    ("ron_empty.txt", r"0 points"),
])
def test_garbled_sweep_fails(name, message):
    with pytest.raises(SwitchError, match=message):
        switches.read_curve((CASES / name).read_text(), -40.0)


def test_garbled_values_fail():
    good = (CASES / "ron_m40.txt").read_text().splitlines()
    with pytest.raises(SwitchError, match="unparsed line 3"):
        switches.read_curve("\n".join(good[:2] + [" 1.17 ohm"] + good[3:]), -40.0)
    with pytest.raises(SwitchError, match="1.2 V where 1.170 V was due"):
        switches.read_curve("\n".join(good[:2] + [" 1.2 1000"] + good[3:]), -40.0)
    with pytest.raises(SwitchError, match="no on-resistance points"):
        Curve(85.0, (), ())
    with pytest.raises(SwitchError, match="-5.0 ohm"):
        Curve(85.0, (1.0, 2.0), (100.0, -5.0))
    with pytest.raises(SwitchError, match="no on-resistance curves"):
        Reference(10.0, 30.0, ())


def test_ngspice_log_is_read_strictly():
    switches.check_log("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
                       "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", (85.0, -40.0))
    with pytest.raises(SwitchError, match="ran at \\[85.0\\] C"):
        switches.check_log("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n", (85.0, -40.0))
    with pytest.raises(SwitchError, match="reports on line 2"):
        switches.check_log("Doing analysis at TEMP = 85.0\nError: no such vector\n", (85.0,))
    with pytest.raises(SwitchError, match="spot resistance of nan"):
        switches.read_spot("ohms = nan\n")
    with pytest.raises(SwitchError, match="found 0"):
        switches.read_spot("ngspice-45 done\n")


# SWITCH PLAN

@pytest.fixture(scope="module")
def plan():
    design = sizing.design_for(spec.load(SPEC))
    tau = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    unit = design.mim.corners["high"].capacitance(5.0, 5.0)
    table = {switch.name: switch for switch in switches.switch_plan(design, measured(), tau, gate_f=GATE_F)}
    return tau, unit, table


def test_plan_loads_by_hand(plan):
    tau, unit, table = plan
    assert tau == pytest.approx(6.0e-9, rel=0.01)
    assert table["ca_in"].capacitance_f == pytest.approx(64.75 * unit, rel=1e-12)
    assert table["cx_fb"].capacitance_f == pytest.approx(21.375 * unit, rel=1e-12)
    assert table["sel_b7"].capacitance_f == pytest.approx(5.5 * unit, rel=1e-12)
    # every plate on the node, its modelled wiring and the gate
    design = sizing.design_for(spec.load(SPEC))
    wiring = sizing.summing_figures(design)["differential_ff"] * 1e-15
    assert table["sum_cm"].capacitance_f == pytest.approx(86.125 * unit + wiring + GATE_F, rel=1e-12)
    assert table["sel_ca2"].capacitance_f == pytest.approx(0.5 * unit, rel=1e-12)
    assert table["out_short"].capacitance_f == 1e-12 and table["out_short"].count == 1
    assert table["cx_in"].budget_s == pytest.approx(tau / 10, rel=1e-12)
    assert [name for name in table if name.startswith("sel_")] == [
        *(f"sel_b{bit}" for bit in range(8)), "sel_ca1", "sel_ca2"]


def test_plan_settles_within_a_fifth_of_tau(plan):
    tau, _, table = plan
    for temperature in switches.TEMPERATURES_C:
        for switch in table.values():
            assert switch.rc_s[temperature] <= switch.budget_s, switch.name
            assert switch.wp_um == 3 * switch.wn_um
        for name, switch in table.items():
            if name.startswith("sel_"):
                phase = table["ca_in" if name.startswith("sel_ca") else "cx_in"]
                assert phase.rc_s[temperature] + switch.rc_s[temperature] <= tau / 5, name


def test_plan_table(plan):
    _, _, table = plan
    text = switches.plan_table(list(table.values()))
    lines = text.splitlines()
    assert len(lines) == 2 + len(table) == 18
    assert lines[0].startswith("| Switch | Phase | Count | C (fF) |")
    assert lines[2].startswith("| ca_in | phi1 | 2 | 3972.2 |")
    assert switches.plan_rows(list(table.values()))[0]["rc_ns"][-40.0] == pytest.approx(
        table["ca_in"].rc_s[-40.0] * 1e9)
    assert "| -40 | 1036 | 1.66 | yes |" in switches.peak_table(measured())


# NGSPICE

def test_decks_run_single_threaded_at_the_slow_corner():
    kit = spec.check_kit(switches.KIT)
    sweep = switches.sweep_deck(kit).splitlines()
    spot = switches.spot_deck(kit, 1.65, -40.0).splitlines()
    for lines in (sweep, spot):
        assert "set num_threads=1" in lines
        assert f".lib {kit}/libs.tech/combined/sky130.lib.spice ss" in lines
        assert "vdd vdd 0 2.97" in lines
    assert [line for line in sweep if line.startswith(("option temp", "dc "))] == [
        "option temp=85", "dc vsig 1.15 2.15 0.01", "option temp=-40", "dc vsig 1.15 2.15 0.01"]
    assert ".temp -40" in spot
    assert len(switches.sweep_grid()) == 101


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return switches.characterise(tmp_path_factory.mktemp("switch-sweep"))


@pytest.mark.slow
def test_peak_lies_inside_the_swing_and_grows_cold(swept):
    peaks = swept.peaks
    print({temperature: (round(peak.ohms), peak.volts) for temperature, peak in peaks.items()})
    for temperature, peak in peaks.items():
        assert switches.SWING_V[0] < peak.volts < switches.SWING_V[1]
        low, high = (share * QUOTED_PEAK_OHM[temperature] for share in BAND)
        assert low < peak.ohms < high, temperature
    assert peaks[-40.0].ohms > peaks[85.0].ohms
    assert swept.worst == -40.0


@pytest.mark.slow
def test_sweep_matches_an_operating_point(swept, tmp_path):
    spot = switches.spot_resistance(tmp_path, 1.65, -40.0)
    assert swept.curve(-40.0).at(1.65) == pytest.approx(spot, rel=0.01)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SwitchError, match="nokit-ngspice not found on PATH"):
        switches.characterise(tmp_path, ngspice="nokit-ngspice")


def test_ngspice_off_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SwitchError, match="ngspice not found on PATH"):
        switches.characterise(tmp_path)
    with pytest.raises(SwitchError, match="ngspice not found on PATH"):
        switches.spot_resistance(tmp_path, 1.65, -40.0)


def test_ngspice_exit_code_fails(tmp_path):
    program = fake_ngspice(tmp_path, "exit 3")
    with pytest.raises(SwitchError, match="exited with 3"):
        switches.characterise(tmp_path / "run", ngspice=program)


def test_ngspice_without_data_fails(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'Doing analysis at TEMP = 85.0'; echo 'Doing analysis at TEMP = -40.0'")
    with pytest.raises(SwitchError, match="no data at 85 C"):
        switches.characterise(tmp_path / "run", ngspice=program)


def test_ngspice_time_out_fails(tmp_path):
    program = fake_ngspice(tmp_path, "exec sleep 5")
    with pytest.raises(SwitchError, match="did not finish"):
        switches.characterise(tmp_path / "run", ngspice=program, timeout=0.2)


# SWITCH CELLS

def test_cell_ports_are_taken_by_name():
    cell = switches.Cell("vga_sw_1_3", Path("vga_sw_1_3.spice"), ("vss", "b", "a", "off", "on", "vdd"), 1.0, 3.0)
    nets = {"a": "t", "b": "o", "on": "0", "off": "vdd", "vdd": "vdd", "vss": "0"}
    assert cell.instance("x1", nets) == "x1 0 o t vdd 0 vdd vga_sw_1_3"
    loaded = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    assert loaded.ports == switches.CELL_PORTS and loaded.name == "vga_sw_38_114"


def test_extracted_cell_with_its_wiring_loads():
    # a cell from signoff extract with parasitics rc, whose devices sit on split nets
    cell = switches.load_cell(CASES / "extracted_vga_sw_1_3.spice", 1.0, 3.0)
    assert cell.ports == switches.CELL_PORTS
    nets = {"a": "t", "b": "o", "on": "0", "off": "vdd", "vdd": "vdd", "vss": "0"}
    assert cell.instance("x1", nets) == "x1 t o 0 vdd vdd 0 vga_sw_1_3"


@pytest.mark.parametrize("name, message", [
    ("vga_sw_38_114_absent.spice", r"cannot read the cell vga_sw_38_114 .*No such file"),
    ("vga_sw_38_114_other_cell.spice", r"defines the subcircuit vga_sw_38_114 0 times"),
    ("vga_sw_38_114_ports.spice", r"has the ports a b on off vdd gnd"),
    ("vga_sw_38_114_no_ends.spice", r"has no \.ends"),
    ("vga_sw_38_114_no_pmos.spice", r"holds no sky130_fd_pr__pfet_g5v0d10v5"),
])
def test_bad_cell_file_fails(name, message):
    with pytest.raises(SwitchError, match=message):
        switches.load_cell(CASES / name, 38.0, 114.0)


# OPEN-SWITCH CAPACITANCE

def recorded_loading():
    farads = {}
    for name, temperature in (("cap_10_30_85.txt", 85.0), ("cap_10_30_m40.txt", -40.0)):
        farads.update(switches.read_capacitances((CASES / name).read_text(), "vga_sw_10_30", temperature))
    return switches.Loading("vga_sw_10_30", farads)


def test_recorded_capacitance_of_the_drawn_reference_pair():
    loading = recorded_loading()
    assert len(loading.farads) == 12
    assert loading.farads[("a", 1.15, -40.0)] == 2.20928025e-14
    assert loading.farads[("b", 1.65, 85.0)] == 2.29713798e-14
    for terminal in switches.TERMINALS:
        assert loading.largest(terminal) == switches.Point(2.38905934e-14, 2.15, 85.0)


POINTS = [(terminal, volts, temperature) for terminal in ("a", "b") for volts in (1.15, 1.65, 2.15)
          for temperature in (85.0, -40.0)]


@pytest.mark.parametrize("largest", POINTS)
def test_largest_capacitance_wherever_it_falls(largest):
    # every point 10 fF apart in the listed order, and the largest moved to one point
    farads = {point: (10.0 + index) * 1e-15 for index, point in enumerate(POINTS)}
    farads[largest] = 1e-13
    loading = switches.Loading("vga_sw_1_3", farads)
    terminal, volts, temperature = largest
    assert loading.largest(terminal) == switches.Point(1e-13, volts, temperature)
    other = "b" if terminal == "a" else "a"
    assert loading.largest(other).farads < 1e-13


def test_capacitance_data_follows_the_deck_order():
    row = " ".join(f"1e6 {value}e-15" for value in (1, 2, 3, 4, 5, 6))
    farads = switches.read_capacitances(row, "vga_sw_1_3", -40.0)
    assert farads == {("a", 1.15, -40.0): 1e-15, ("a", 1.65, -40.0): 2e-15, ("a", 2.15, -40.0): 3e-15,
                      ("b", 1.15, -40.0): 4e-15, ("b", 1.65, -40.0): 5e-15, ("b", 2.15, -40.0): 6e-15}


def test_garbled_capacitance_data_fails():
    good = (CASES / "cap_10_30_85.txt").read_text()
    with pytest.raises(SwitchError, match="unparsed capacitance data"):
        switches.read_capacitances((CASES / "cap_garbled.txt").read_text(), "vga_sw_10_30", 85.0)
    with pytest.raises(SwitchError, match="10 fields"):
        switches.read_capacitances((CASES / "cap_short.txt").read_text(), "vga_sw_10_30", 85.0)
    with pytest.raises(SwitchError, match="2 rows"):
        switches.read_capacitances(good + good, "vga_sw_10_30", 85.0)
    with pytest.raises(SwitchError, match="0 rows"):
        switches.read_capacitances("\n", "vga_sw_10_30", 85.0)
    with pytest.raises(SwitchError, match="at 2000000.0 Hz"):
        switches.read_capacitances(good.replace("1.00000000e+06", "2.00000000e+06", 1), "vga_sw_10_30", 85.0)
    with pytest.raises(SwitchError, match="capacitance of nan F"):
        switches.Loading("vga_sw_10_30", switches.read_capacitances(
            good.replace("2.23970241e-14", "nan", 1), "vga_sw_10_30", 85.0))
    with pytest.raises(SwitchError, match="capacitance of -1e-15 F"):
        switches.Loading("vga_sw_10_30", {("a", 1.15, 85.0): -1e-15})
    with pytest.raises(SwitchError, match="no capacitance points"):
        switches.Loading("vga_sw_10_30", {})


def test_charge_agrees_with_the_ac_figure():
    # the recorded transient runs of the drawn 10/30 pair at two points of the recorded AC run
    loading = recorded_loading()
    for name, point in (("charge_10_30_a_2p15_85.txt", ("a", 2.15, 85.0)),
                        ("charge_10_30_b_1p15_m40.txt", ("b", 1.15, -40.0))):
        charge = switches.read_charge((CASES / name).read_text())
        assert charge == pytest.approx(loading.farads[point], rel=0.01), name
    with pytest.raises(SwitchError, match="charge capacitance of nan"):
        switches.read_charge("farads = nan\n")
    with pytest.raises(SwitchError, match="found 0"):
        switches.read_charge("step = 1e-15\n")


def test_capacitance_and_charge_decks():
    kit = spec.check_kit(switches.KIT)
    cell = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    lines = switches.capacitance_deck(kit, [cell]).splitlines()
    assert "set num_threads=1" in lines and "vdd vdd 0 2.97" in lines
    assert f".lib {kit}/libs.tech/combined/sky130.lib.spice ss" in lines
    assert f".include {cell.path.resolve()}" in lines
    # switch open, the terminal on its bias with the AC source, the other terminal at 1.65 V
    assert ["vt1_1 t1_1 0 dc 1.15 ac 1", "vo1_1 o1_1 0 dc 1.65", "x1_1 t1_1 o1_1 0 vdd vdd 0 vga_sw_38_114"] == \
        lines[lines.index("vt1_1 t1_1 0 dc 1.15 ac 1"):][:3]
    assert "x1_6 o1_6 t1_6 0 vdd vdd 0 vga_sw_38_114" in lines
    assert [line for line in lines if line.startswith(("option temp", "ac ", "wrdata"))] == [
        "option temp=85", "ac lin 1 1e+06 1e+06", "wrdata cap_1_85.txt c1_1 c1_2 c1_3 c1_4 c1_5 c1_6",
        "option temp=-40", "ac lin 1 1e+06 1e+06", "wrdata cap_1_m40.txt c1_1 c1_2 c1_3 c1_4 c1_5 c1_6"]

    charge = switches.charge_deck(kit, cell, "b", 2.15, -40.0).splitlines()
    assert "vt t 0 pwl(0 2.125000 5n 2.125000 6n 2.175000)" in charge
    assert "x1 o t 0 vdd vdd 0 vga_sw_38_114" in charge and ".temp -40" in charge

    sweep = switches.cell_sweep_deck(kit, [cell]).splitlines()
    assert "x1 a_1 b_1 vdd 0 vdd 0 vga_sw_38_114" in sweep
    assert "wrdata ron_1_m40.txt ohms_1" in sweep


def copying_ngspice(folder, copies, temperatures=(85.0, -40.0)):
    lines = [f"cp {CASES / source} {target}" for source, target in copies]
    lines += [f"echo 'Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000'" for temperature in temperatures]
    return fake_ngspice(folder, "\n".join(lines))


def test_cell_runs_read_recorded_output(tmp_path):
    cell = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    program = copying_ngspice(tmp_path, [("cap_10_30_85.txt", "cap_1_85.txt"), ("cap_10_30_m40.txt", "cap_1_m40.txt"),
                                         ("ron_85.txt", "ron_1_85.txt"), ("ron_m40.txt", "ron_1_m40.txt")])
    loading = switches.cell_capacitances(tmp_path / "cap", [cell], ngspice=program)[cell.name]
    assert loading.farads == recorded_loading().farads
    curves = switches.cell_curves(tmp_path / "ron", [cell], ngspice=program)[cell.name]
    assert curves.peaks == measured().peaks and (curves.wn_um, curves.wp_um) == (38.0, 114.0)


def test_cell_runs_without_data_fail(tmp_path):
    cell = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    program = copying_ngspice(tmp_path, [("cap_10_30_85.txt", "cap_1_85.txt"), ("ron_85.txt", "ron_1_85.txt")])
    with pytest.raises(SwitchError, match="no data for vga_sw_38_114 at -40 C"):
        switches.cell_capacitances(tmp_path / "cap", [cell], ngspice=program)
    with pytest.raises(SwitchError, match="no data for vga_sw_38_114 at -40 C"):
        switches.cell_curves(tmp_path / "ron", [cell], ngspice=program)


def test_cell_run_reporting_trouble_fails(tmp_path):
    cell = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    program = fake_ngspice(tmp_path, "echo 'Error: unknown subckt: x1_1 t1_1 o1_1 0 vdd vdd 0 vga_sw_38_114'")
    with pytest.raises(SwitchError, match="reports on line 1: Error: unknown subckt"):
        switches.cell_capacitances(tmp_path / "cap", [cell], ngspice=program)


@pytest.mark.slow
def test_charge_against_the_ac_run_of_a_cell(tmp_path):
    cell = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    loading = switches.cell_capacitances(tmp_path / "cap", [cell])[cell.name]
    charge = switches.charge_capacitance(tmp_path / "charge", cell, "a", 2.15, 85.0)
    assert charge == pytest.approx(loading.farads[("a", 2.15, 85.0)], rel=0.01)


@pytest.mark.slow
def test_stand_in_against_its_schematic_cell(tmp_path):
    (tmp_path / "schematic").mkdir()
    path = tmp_path / "schematic" / "vga_sw_38_114.spice"
    path.write_text(netlist.switch_subckt(38.0, 114.0))
    drawn = switches.load_cell(CASES / "vga_sw_38_114.spice", 38.0, 114.0)
    schematic = switches.load_cell(path, 38.0, 114.0)
    ours = switches.cell_curves(tmp_path / "drawn", [drawn])[drawn.name]
    theirs = switches.cell_curves(tmp_path / "schematic_run", [schematic])[schematic.name]
    # the reference peak scaled to 38 um is 273 ohm at 1.66 V and -40 C
    scaled = measured().peaks[-40.0].ohms * 10.0 / 38.0
    for reference in (ours, theirs):
        assert reference.worst == -40.0 and reference.peaks[-40.0].volts == pytest.approx(1.66, abs=0.011)
        assert reference.peaks[-40.0].ohms == pytest.approx(scaled, rel=0.01)
    assert switches.match_rows({drawn.name: ours}, {drawn.name: theirs})[0]["passed"]
    # the stand-in has the diffusion of the drawn fingers and no wiring, so it
    # loads its terminal as the drawn 10/30 pair does per um of Wn
    loading = switches.cell_capacitances(tmp_path / "cap", [drawn])[drawn.name]
    per_um = recorded_loading().largest("a").farads / switches.REFERENCE_WN_UM
    assert loading.largest("a").farads == pytest.approx(38.0 * per_um, rel=0.02)


# JUNCTION SIZING

OLD_WIDTHS = {"ca_in": 38.0, "ca_fb": 38.0, "cx_in": 23.0, "cx_fb": 23.0, "sum_cm": 60.0, "out_short": 9.0,
              "sel_b4": 2.5, "sel_b5": 4.5, "sel_b6": 8.5, "sel_b7": 6.0, "sel_ca1": 1.5, "sel_ca2": 3.0}
NEW_WIDTHS = {"ca_in": 42.5, "ca_fb": 42.5, "cx_in": 30.0, "cx_fb": 30.0, "sum_cm": 63.0, "out_short": 12.0,
              "sel_b4": 3.0, "sel_b5": 5.5, "sel_b6": 10.5, "sel_b7": 7.5, "sel_ca1": 7.0, "sel_ca2": 11.0}


def loaded(*widths):
    return sum(switches.terminal_capacitance(width) for width in widths)


def test_plan_carries_the_drawn_switches_on_its_nodes(plan):
    _, _, table = plan
    width = {name: switch.wn_um for name, switch in table.items()}
    bits = [width[f"sel_b{bit}"] for bit in range(8)]
    expected = {
        "ca_in": ("ca0p", [width["ca_in"], width["ca_fb"], width["sel_ca1"], width["sel_ca2"]]),
        "cx_fb": ("cxp", [width["cx_in"], width["cx_fb"], *bits]),
        "sum_cm": ("xp", [width["sum_cm"]]),
        "out_short": ("outp", [width["ca_fb"], width["cx_fb"], netlist.CMFB_WN_UM, width["out_short"]]),
        "sel_b3": ("b3p", [width["sel_b3"]] * 2),
        "sel_ca2": ("ca2p", [width["sel_ca2"]] * 2),
    }
    for name, (node, widths) in expected.items():
        assert table[name].node == node, name
        assert table[name].junction_f == pytest.approx(loaded(*widths), rel=1e-12), name
    assert table["ca_fb"].node == "ca0p" and table["cx_in"].node == "cxp"
    for switch in table.values():
        worst = max(switch.rc_s.values())
        assert worst == pytest.approx(switches.DRAWN_RESISTANCE * switches.resistance(measured(), switch.wn_um, -40.0)
                                      * (switch.capacitance_f + switch.junction_f), rel=1e-12)
        assert worst <= switch.budget_s


def test_resize_against_the_plates_alone(plan, monkeypatch):
    _, _, table = plan
    for name, width in NEW_WIDTHS.items():
        assert table[name].wn_um == width, name
    for name in ("sel_b0", "sel_b1", "sel_b2", "sel_b3"):
        assert table[name].wn_um == {"sel_b3": 1.5}.get(name, 1.0), name

    # without the drawn cells' loading and resistance the plate-only widths come back
    design = sizing.design_for(spec.load(SPEC))
    tau = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    monkeypatch.setattr(switches, "DRAWN_TERMINAL_F", 0.0)
    monkeypatch.setattr(switches, "DRAWN_F_PER_UM", 0.0)
    monkeypatch.setattr(switches, "DRAWN_RESISTANCE", 1.0)
    plates = {switch.name: switch.wn_um for switch in switches.switch_plan(design, measured(), tau, gate_f=GATE_F)}
    assert {name: plates[name] for name in OLD_WIDTHS} == OLD_WIDTHS


def test_sizing_stops_by_count(monkeypatch):
    design = sizing.design_for(spec.load(SPEC))
    tau = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    monkeypatch.setattr(switches, "SIZING_PASSES", 2)
    with pytest.raises(SwitchError, match="still change after 2 passes"):
        switches.switch_plan(design, measured(), tau, gate_f=GATE_F)
    monkeypatch.setattr(switches, "SIZING_PASSES", 20)
    assert switches.switch_plan(design, measured(), tau, gate_f=GATE_F)[0].wn_um == NEW_WIDTHS["ca_in"]


def test_loading_past_reach_fails(monkeypatch):
    design = sizing.design_for(spec.load(SPEC))
    tau = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    # the Ca selectors' own loading alone takes more than their budget
    monkeypatch.setattr(switches, "DRAWN_F_PER_UM", 1e-14)
    with pytest.raises(SwitchError, match="above the 100 um limit"):
        switches.switch_plan(design, measured(), tau, gate_f=GATE_F)


def test_drawn_resistance_below_one_fails():
    with pytest.raises(SwitchError, match="drawn resistance factor of 0.99"):
        switches.size("pair", "phi1", 2, 1e-12, 2e-9, measured(), drawn=0.99)


def test_node_junction_counts_every_terminal():
    stage = [StageSwitch("one", "x", "y", "phi1", 2.0, 6.0), StageSwitch("two", "y", "z", "phi2", 3.0, 9.0),
             StageSwitch("loop", "y", "y", "phi2", 0.5, 1.5)]
    assert switches.node_junction(stage, "y") == pytest.approx(loaded(2.0, 3.0, 0.5, 0.5), rel=1e-12)
    assert switches.node_junction(stage, "x") == pytest.approx(loaded(2.0), rel=1e-12)
    assert switches.node_junction(stage, "w") == 0.0


def test_terminal_model_against_the_extracted_cells():
    # open-switch terminal capacitance of signoff's extraction of c076bd6
    for wn, farads in ((1.0, 10.2e-15), (9.0, 37.7e-15), (23.0, 85.7e-15), (38.0, 137.0e-15), (60.0, 212.5e-15)):
        assert switches.terminal_capacitance(wn) == pytest.approx(farads, rel=0.02), wn


# TERMINAL RESISTORS

def test_terminal_resistors_are_shorted_and_the_wiring_kept():
    text = (CASES / "extracted_vga_sw_1_3.spice").read_text()
    shorted = switches.terminals_shorted(text)
    cards = [card.split() for card in spice.cards(text)]
    terminals = {net for words in cards if words[0].startswith("X") for net in words[1:5]}
    wiring = {words[0] for words in cards if words[0].startswith("R") and not {words[1], words[2]} & terminals}
    kept = {card.split()[0] for card in spice.cards(shorted) if card.startswith("R")}
    # a wiring resistor goes only where both its ends were joined through terminals
    assert {"Rw1", "Rw4"} <= kept <= wiring
    assert "X0 b__label1xn15 on a__label0xn15 vss " in shorted
    assert sum(card.startswith("X") for card in spice.cards(shorted)) == 2


def test_terminals_shorted_in_a_small_cell():
    text = ("* cell\n.subckt s a b on off vdd vss\n"
            f"X0 a__t0 on b__t0 vss {switches.NFET} w=1 l=0.5\n"
            "R0 a a__n1 2.0\nR1 a__n1 a__t0 100.0\nR2 b b__t0 100.0\nC0 a__n1 vss 1e-15\nC1 a__t0 b__t0 1e-16\n"
            ".ends s\n")
    shorted = switches.terminals_shorted(text)
    assert f"X0 a__n1 on b vss {switches.NFET} w=1 l=0.5" in shorted
    assert "R0 a a__n1 2.0" in shorted and "R1 " not in shorted and "R2 " not in shorted
    assert "C0 a__n1 vss 1e-15" in shorted and "C1 a__n1 b 1e-16" in shorted


@pytest.mark.parametrize("text, message", [
    (f"X0 a on b vss {switches.NFET} w=1 l=0.5\n", "no .subckt line"),
    (f".subckt s a b on off vdd vss\nX0 a__t0 on b vss {switches.NFET} w=1 l=0.5\nR0 a a__t0 100\n"
     "R1 a__t0 b 100\n.ends s\n", "joins the ports a and b"),
    (f".subckt s a b on off vdd vss\nX0 a on b vss {switches.NFET} w=1 l=0.5\nC0 a b 1e-15\n.ends s\n",
     "not an R C extraction"),
])
def test_terminals_shorted_refuses_a_cell_without_them(text, message):
    with pytest.raises(SwitchError, match=message):
        switches.terminals_shorted(text)


# DRAWN CHECK

def drawn_case(budget_s=1e-9, a_f=2e-14, b_f=3e-14):
    """Six phase switches of 10/30 um, each alone on its node but ca_in, which shares ca0p with a 1/3 um
    selector, and curves with a 1 kOhm worst peak."""
    nodes = {"ca_in": "ca0p", "ca_fb": "fb", "cx_in": "cxp", "cx_fb": "cxfb", "sum_cm": "xp", "out_short": "outp"}
    plan, stage = [], []
    for name, node in nodes.items():
        plan.append(switches.Switch(name, "phi1", 2, 1e-12, budget_s, 1000.0, 10.0, 30.0, {}, node, 0.0))
        ends = {switches.DRIVEN[name]: node, "b" if switches.DRIVEN[name] == "a" else "a": f"{name}_far"}
        stage.append(StageSwitch(name, ends["a"], ends["b"], "phi1", 10.0, 30.0))
    stage.append(StageSwitch("sel_ca1p", "ca0p", "ca1p", "sel1", 1.0, 3.0))
    curves = {"vga_sw_10_30": reference(700.0, 1000.0)}
    loadings = {
        "vga_sw_10_30": switches.Loading("vga_sw_10_30", {("a", 1.15, 85.0): a_f, ("b", 1.15, 85.0): b_f}),
        "vga_sw_1_3": switches.Loading("vga_sw_1_3", {("a", 2.15, -40.0): 5e-15, ("b", 2.15, -40.0): 7e-15}),
    }
    return plan, stage, curves, loadings


@pytest.mark.parametrize("a_f, b_f", [(2e-14, 3e-14), (3e-14, 2e-14)])
def test_settling_takes_the_terminal_on_the_node(a_f, b_f):
    plan, stage, curves, loadings = drawn_case(a_f=a_f, b_f=b_f)
    rows = {row["switch"]: row for row in switches.settling_rows(plan, stage, curves, loadings)}
    # ca_in reaches ca0p with its b side, the selector with its a side
    assert rows["ca_in"]["junction_f"] == pytest.approx(b_f + 5e-15, rel=1e-12)
    assert rows["ca_in"]["switches_on_node"] == 2
    assert rows["ca_fb"]["junction_f"] == a_f
    assert rows["ca_in"]["ohms"] == 1000.0 and rows["ca_in"]["temperature_c"] == -40.0
    assert rows["ca_in"]["rc_s"] == pytest.approx(1000.0 * (1e-12 + b_f + 5e-15), rel=1e-12)


@pytest.mark.parametrize("scale, met", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_settling_just_inside_and_just_past_the_budget(scale, met):
    budget = 1000.0 * (1e-12 + 3e-14 + 5e-15) * scale
    plan, stage, curves, loadings = drawn_case(budget_s=budget)
    rows = {row["switch"]: row for row in switches.settling_rows(plan, stage, curves, loadings)}
    assert rows["ca_in"]["passed"] is met
    assert all(row["passed"] for name, row in rows.items() if name != "ca_in")


@pytest.mark.parametrize("scale, met", [(1 + switches.MATCH - 1e-6, True), (1 + switches.MATCH + 1e-6, False),
                                        (1 - switches.MATCH + 1e-6, True), (1 - switches.MATCH - 1e-6, False)])
def test_drawn_peak_against_the_schematic_cell(scale, met):
    schematic = reference(700.0, 1000.0)
    drawn = reference(700.0 * scale, 1000.0 * scale)
    row, = switches.match_rows({"vga_sw_10_30": drawn}, {"vga_sw_10_30": schematic})
    assert row["passed"] is met and row["ratio"] == pytest.approx(scale, rel=1e-12)
    report = {"settling": [], "match": [row]}
    assert bool(switches.drawn_misses(report)) is not met


def test_drawn_check_needs_every_cell():
    plan, stage, curves, loadings = drawn_case()
    with pytest.raises(SwitchError, match="no capacitance of the cell vga_sw_1_3"):
        switches.settling_rows(plan, stage, curves, {"vga_sw_10_30": loadings["vga_sw_10_30"]})
    with pytest.raises(SwitchError, match="no on-resistance of the cell vga_sw_10_30"):
        switches.settling_rows(plan, stage, {}, loadings)
    with pytest.raises(SwitchError, match="the switch plan has no out_short"):
        switches.settling_rows(plan[:-1], stage, curves, loadings)


def extracted_cell(wn_um, wp_um):
    """A switch cell in the form of an R C extraction, one finger a side with a resistor at each terminal."""
    name = netlist.switch_cell(wn_um, wp_um)
    return "\n".join([f"* {name}, extracted by Magic", f".subckt {name} a b on off vdd vss",
                      f"X0 a__t0 on b__t0 vss {switches.NFET} w={wn_um:g} l=0.5",
                      f"X1 a__t1 off b__t1 vdd {switches.PFET} w={wp_um:g} l=0.5",
                      "Rw0 a a__t0 1", "Rw1 a a__t1 1", "Rw2 b b__t0 1", "Rw3 b b__t1 1", ".ends"]) + "\n"


def cell_folder(folder, table, leave_out=(), replace=None):
    """Extracted stand-in cells for every switch of the stage."""
    design = sizing.design_for(spec.load(SPEC))
    folder.mkdir()
    for switch in netlist.stage_switches(design.array, list(table.values())):
        name = netlist.switch_cell(switch.wn_um, switch.wp_um)
        if name not in leave_out:
            (folder / f"{name}.spice").write_text(extracted_cell(switch.wn_um, switch.wp_um))
    if replace:
        name, case = replace
        (folder / f"{name}.spice").write_text((CASES / case).read_text())
    return design.array


@pytest.mark.parametrize("leave_out, replace, message", [
    (("vga_sw_42p5_127p5",), None, r"no vga_sw_42p5_127p5.spice in .* \(found vga_sw_10p5_31p5.spice, "),
    ((), ("vga_sw_30_90", "vga_sw_38_114_other_cell.spice"), r"defines the subcircuit vga_sw_30_90 0 times"),
    ((), ("vga_sw_1_3", "vga_sw_38_114_ports.spice"), r"defines the subcircuit vga_sw_1_3 0 times"),
])
def test_drawn_check_fails_on_a_missing_or_garbled_cell(plan, tmp_path, leave_out, replace, message):
    _, _, table = plan
    array = cell_folder(tmp_path / "cells", table, leave_out, replace)
    with pytest.raises(SwitchError, match=message):
        switches.check_drawn(tmp_path / "cells", array, list(table.values()), tmp_path / "runs",
                             ngspice="nokit-ngspice")
    with pytest.raises(SwitchError, match="no folder"):
        switches.check_drawn(tmp_path / "absent", array, list(table.values()), tmp_path / "runs",
                             ngspice="nokit-ngspice")


def test_drawn_check_fails_without_ngspice(plan, tmp_path):
    _, _, table = plan
    array = cell_folder(tmp_path / "cells", table)
    with pytest.raises(SwitchError, match="nokit-ngspice not found on PATH"):
        switches.check_drawn(tmp_path / "cells", array, list(table.values()), tmp_path / "runs",
                             ngspice="nokit-ngspice")


# COMMAND

def drawn_report(passed):
    plan, stage, curves, loadings = drawn_case(budget_s=1.2e-9 if passed else 0.9e-9)
    point = {"farads": 3e-14, "volts": 2.15, "temperature_c": 85.0}
    return {"folder": "cells", "corner": "ss", "supply_v": 2.97, "temperatures_c": [85.0, -40.0],
            "cells": {"vga_sw_10_30": {"path": "cells/vga_sw_10_30.spice", "wn_um": 10.0, "wp_um": 30.0,
                                       "capacitance": {"a": point, "b": point}}},
            "schematic": {"vga_sw_10_30": {"capacitance": {"a": point, "b": point}}},
            "match": [dict(row, extracted_ohms=1.2 * row["drawn_ohms"], extracted_ratio=1.2)
                      for row in switches.match_rows(curves, curves)],
            "settling": switches.settling_rows(plan, stage, curves, loadings), "passed": passed}


@pytest.fixture
def command(monkeypatch, tmp_path, capsys):
    """The switches command on the recorded sweeps and a fixed OTA gate, so that it runs no ngspice."""
    monkeypatch.setattr(switches, "characterise", lambda folder, kit_dir=None: measured())
    figures = {"corners": {"tt": {"devices": {"inp": {"cgg": GATE_F, "cgd": 0.1 * GATE_F}}}}}
    monkeypatch.setattr(ota, "design", lambda tables, budget=None: (figures, None))

    def run(*argv):
        status = cli.main(["switches", "--spec", str(SPEC), "--out", str(tmp_path / "out"), *map(str, argv)])
        captured = capsys.readouterr()
        return status, captured.out, captured.err
    return run


def test_command_writes_the_plan_with_its_junctions(command, tmp_path):
    status, out, err = command()
    assert (status, err) == (0, "")
    assert "with the drawn cells' loading" in out
    text = (tmp_path / "out" / "report.md").read_text()
    assert "| ca_in | phi1 | 2 | 3972.2 | ca0p | 380.5 |" in text
    assert "6.8 fF and 3.43 fF per um of Wn for each terminal" in text
    rows = json.loads((tmp_path / "out" / "report.json").read_text())
    assert rows[0]["wn_um"] == 42.5 and rows[0]["node"] == "ca0p"
    assert not (tmp_path / "out" / "extracted.md").exists()


@pytest.mark.parametrize("passed, status", [(True, 0), (False, 1)])
def test_command_holds_the_drawn_cells(command, monkeypatch, tmp_path, passed, status):
    monkeypatch.setattr(switches, "check_drawn", lambda *arguments: drawn_report(passed))
    code, out, err = command("--extracted", tmp_path / "cells")
    assert code == status
    assert "| ca_in | vga_sw_10_30 | ca0p | 2 | 1000 |" in (tmp_path / "out" / "extracted.md").read_text()
    assert json.loads((tmp_path / "out" / "extracted.json").read_text())["passed"] is passed
    if passed:
        assert "drawn cells: 6 phase switches within their budgets" in out
    else:
        assert "ca_in on vga_sw_10_30: R*C of 1.035 ns against 0.900 ns" in err


def test_command_fails_on_a_missing_cell_folder(command, tmp_path):
    status, _, err = command("--extracted", tmp_path / "absent")
    assert status == 2 and f"no folder {tmp_path / 'absent'} of extracted cells" in err
    assert not (tmp_path / "out" / "extracted.md").exists()
