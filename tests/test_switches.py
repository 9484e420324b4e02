import math
from pathlib import Path

import pytest

from clindb import sizing, spec, switches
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
