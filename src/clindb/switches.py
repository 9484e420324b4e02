import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from . import budgets, piecewise, sizing, spice
from . import spec as specs

# REFERENCE PAIR
KIT = "sky130A"
CORNER = "ss"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
LENGTH_UM = 0.5
REFERENCE_WN_UM = 10.0
SUPPLY_V = 2.97                    # 3.3 V less 10 %
TEMPERATURES_C = (85.0, -40.0)

# Wp/Wn of every pair. A wider PMOS always lowers the peak, so the ratios were
# compared by peak times total gate width (Wn + Wp) in one ss run at 2.97 V.
# For ratios 1, 2, 3 and 4 that gave 41.7, 32.8, 30.6 and 34.7 kOhm um at
# 85 C and 52.0, 43.2, 41.4 and 42.6 kOhm um at -40 C, so 3 is the cheapest
# pair for a given peak at both temperatures.
PMOS_RATIO = 3

# SWEEP
SWING_V = (1.15, 2.15)             # 1.65 V common mode, 2 Vpp differential
SWEEP_STEP_V = 0.01
PROBE_V = 1e-3                     # across the switch, split about the sweep node
GRID_TOLERANCE_V = 1e-6
TIMEOUT_S = 120.0
DECK = "switch.cir"
SPOT_DECK = "spot.cir"
LOG = "switch.log"

# SIZING
SETTLE_FRACTION = 0.2              # every R*C within tau/5
WIDTH_STEP_UM = 0.5
WN_MIN_UM = 1.0                    # the 1/W scaling from 10 um is not trusted below this
WN_MAX_UM = 100.0                  # past this, junction capacitance and charge injection load the node
OUTPUT_LOAD_F = 1e-12
ROUNDING = 1e-9                    # relative, keeps an exact width from rounding up a step

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
_TROUBLE = re.compile(r"error|warning|failed|aborted|singular|too small|cannot|not found", re.IGNORECASE)
_TEMPERATURE = re.compile(rf"Doing analysis at TEMP = ({_NUMBER})", re.IGNORECASE)
_SPOT = re.compile(r"^ohms\s*=\s*(\S+)$")


class SwitchError(ValueError):
    pass


# CHARACTERISATION DATA

@dataclass(frozen=True)
class Peak:
    ohms: float
    volts: float


@dataclass(frozen=True)
class Curve:
    temperature_c: float
    volts: tuple
    ohms: tuple

    def __post_init__(self):
        volts, ohms = tuple(self.volts), tuple(self.ohms)
        if not volts:
            raise SwitchError(f"no on-resistance points at {self.temperature_c:g} C")
        if len(volts) != len(ohms):
            raise SwitchError(f"{len(volts)} voltages against {len(ohms)} resistances at {self.temperature_c:g} C")
        for volt, ohm in zip(volts, ohms):
            if not (math.isfinite(volt) and math.isfinite(ohm)) or ohm <= 0:
                raise SwitchError(f"on-resistance of {ohm} ohm at {volt} V, {self.temperature_c:g} C")
        if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
            raise SwitchError(f"voltages do not rise at {self.temperature_c:g} C")
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "ohms", ohms)

    @property
    def peak(self):
        index = max(range(len(self.ohms)), key=self.ohms.__getitem__)
        return Peak(self.ohms[index], self.volts[index])

    def at(self, volts):
        for volt, ohm in zip(self.volts, self.ohms):
            if abs(volt - volts) <= GRID_TOLERANCE_V:
                return ohm
        raise SwitchError(f"no point at {volts:g} V in the {self.temperature_c:g} C curve")


@dataclass(frozen=True)
class Reference:
    wn_um: float
    wp_um: float
    curves: tuple                  # one Curve per temperature

    def __post_init__(self):
        curves = tuple(self.curves)
        if not curves:
            raise SwitchError("no on-resistance curves")
        temperatures = [curve.temperature_c for curve in curves]
        if len(set(temperatures)) != len(temperatures):
            raise SwitchError(f"a temperature occurs twice in {temperatures}")
        if not (self.wn_um > 0 and self.wp_um > 0):
            raise SwitchError(f"reference widths must be above 0 um, got {self.wn_um} and {self.wp_um}")
        object.__setattr__(self, "curves", curves)

    @property
    def peaks(self):
        return {curve.temperature_c: curve.peak for curve in self.curves}

    @property
    def worst(self):
        return budgets.worst_corner({temperature: peak.ohms for temperature, peak in self.peaks.items()})

    def curve(self, temperature_c):
        for curve in self.curves:
            if curve.temperature_c == temperature_c:
                return curve
        raise SwitchError(f"no curve at {temperature_c:g} C")


def sweep_grid(swing=SWING_V, step=SWEEP_STEP_V):
    count = round((swing[1] - swing[0]) / step)
    return [swing[0] + index * step for index in range(count + 1)]


# DECKS

def library(kit_dir):
    path = Path(kit_dir) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SwitchError(f"model library {path} not found")
    return path


def _data_file(temperature_c):
    return f"ron_{'m' if temperature_c < 0 else ''}{abs(temperature_c):g}.txt"


def sweep_deck(kit_dir, wn_um=REFERENCE_WN_UM, wp_um=REFERENCE_WN_UM * PMOS_RATIO, temperatures=TEMPERATURES_C):
    lines = [f"clindb switch on-resistance, {CORNER} {SUPPLY_V:g} V",
             f".lib {library(kit_dir)} {CORNER}",
             "",
             "* SOURCES",
             f"vdd vdd 0 {SUPPLY_V:g}",
             f"vsig mid 0 {SWING_V[0]:g}",
             f"vplus a mid {PROBE_V / 2:g}",
             f"vminus mid b {PROBE_V / 2:g}",
             "",
             "* PAIR",
             f"xn a vdd b 0 {NFET} l={LENGTH_UM:g} w={wn_um:g}",
             f"xp a 0 b vdd {PFET} l={LENGTH_UM:g} w={wp_um:g}",
             ""]
    lines += [".control", "set num_threads=1"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}",
                  f"dc vsig {SWING_V[0]:g} {SWING_V[1]:g} {SWEEP_STEP_V:g}",
                  f"let ohms = {PROBE_V:g}/(-i(vplus))",
                  f"wrdata {_data_file(temperature)} ohms"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def spot_deck(kit_dir, volts, temperature_c, wn_um=REFERENCE_WN_UM, wp_um=REFERENCE_WN_UM * PMOS_RATIO):
    # Built apart from the sweep deck, with each end of the switch on its own
    # source and R taken from the node voltages, so the two decks share no probe.
    return "\n".join([
        f"clindb switch spot check, {volts:g} V {temperature_c:g} C",
        f".lib {library(kit_dir)} {CORNER}",
        f".temp {temperature_c:g}",
        f"vdd vdd 0 {SUPPLY_V:g}",
        f"vhigh high 0 {volts + PROBE_V / 2:.6f}",
        f"vlow low 0 {volts - PROBE_V / 2:.6f}",
        f"xn low vdd high 0 {NFET} l={LENGTH_UM:g} w={wn_um:g}",
        f"xp low 0 high vdd {PFET} l={LENGTH_UM:g} w={wp_um:g}",
        ".control", "set num_threads=1", "op",
        "let ohms = (v(high) - v(low))/(-i(vhigh))",
        "print ohms",
        "quit", ".endc", ".end", ""])


# PARSING

def check_log(text, temperatures):
    for number, line in enumerate(text.splitlines(), 1):
        if _TROUBLE.search(line):
            raise SwitchError(f"ngspice reports on line {number}: {line.strip()}")
    found = [float(match.group(1)) for match in _TEMPERATURE.finditer(text)]
    if found != [float(temperature) for temperature in temperatures]:
        raise SwitchError(f"ngspice ran at {found} C instead of {list(temperatures)} C")


def read_curve(text, temperature_c, grid=None):
    grid = sweep_grid() if grid is None else grid
    volts, ohms = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(_NUMBER, field, re.IGNORECASE) for field in fields):
            raise SwitchError(f"unparsed line {number} of the {temperature_c:g} C data: {line.strip()!r}")
        volts.append(float(fields[0]))
        ohms.append(float(fields[1]))
    if len(volts) != len(grid):
        raise SwitchError(f"{len(volts)} points at {temperature_c:g} C instead of {len(grid)}")
    for volt, expected in zip(volts, grid):
        if not abs(volt - expected) <= GRID_TOLERANCE_V:
            raise SwitchError(f"point at {volt} V where {expected:.3f} V was due at {temperature_c:g} C")
    return Curve(temperature_c, volts, ohms)


def read_spot(text):
    values = [match.group(1) for match in map(_SPOT.match, (line.strip() for line in text.splitlines())) if match]
    if len(values) != 1:
        raise SwitchError(f"expected one printed resistance, found {len(values)}")
    try:
        ohms = float(values[0])
    except ValueError:
        raise SwitchError(f"unparsed resistance {values[0]!r}") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise SwitchError(f"spot resistance of {ohms} ohm")
    return ohms


# NGSPICE

def _run(deck_text, deck_name, folder, ngspice, timeout):
    # The kit's models are written for HSPICE compatibility mode, which
    log = spice.run_batch(deck_text, deck_name, folder, SwitchError, ngspice, timeout, LOG,
                          {".spiceinit": spice.SPICEINIT})
    return log.read_text()


def characterise(folder, kit_dir=None, ngspice="ngspice", timeout=TIMEOUT_S):
    kit_dir = specs.check_kit(KIT) if kit_dir is None else kit_dir
    folder = Path(folder)
    for temperature in TEMPERATURES_C:
        (folder / _data_file(temperature)).unlink(missing_ok=True)

    log = _run(sweep_deck(kit_dir), DECK, folder, ngspice, timeout)
    check_log(log, TEMPERATURES_C)
    curves = []
    for temperature in TEMPERATURES_C:
        path = folder / _data_file(temperature)
        if not path.is_file():
            raise SwitchError(f"ngspice wrote no data at {temperature:g} C")
        curves.append(read_curve(path.read_text(), temperature))
    return Reference(REFERENCE_WN_UM, REFERENCE_WN_UM * PMOS_RATIO, tuple(curves))


def spot_resistance(folder, volts, temperature_c, kit_dir=None, ngspice="ngspice", timeout=TIMEOUT_S):
    kit_dir = specs.check_kit(KIT) if kit_dir is None else kit_dir
    log = _run(spot_deck(kit_dir, volts, temperature_c), SPOT_DECK, folder, ngspice, timeout)
    check_log(log, (temperature_c,))
    return read_spot(log)


# SIZING

def round_up(width_um, step=WIDTH_STEP_UM):
    return math.ceil(width_um / step * (1.0 - ROUNDING)) * step


def nmos_width(r_max_ohm, reference):
    if not (math.isfinite(r_max_ohm) and r_max_ohm > 0):
        raise SwitchError(f"largest on-resistance must be above 0 ohm, got {r_max_ohm}")
    peak = reference.peaks[reference.worst].ohms
    width = max(round_up(reference.wn_um * peak / r_max_ohm), WN_MIN_UM)
    if width > WN_MAX_UM:
        raise SwitchError(f"{r_max_ohm:.1f} ohm needs Wn = {width:g} um, above the {WN_MAX_UM:g} um limit")
    return width


def resistance(reference, wn_um, temperature_c):
    return reference.peaks[temperature_c].ohms * reference.wn_um / wn_um


@dataclass(frozen=True)
class Switch:
    name: str
    phase: str
    count: int                     # in the whole stage
    capacitance_f: float
    budget_s: float
    r_max_ohm: float
    wn_um: float
    wp_um: float
    rc_s: dict                     # temperature in C -> R*C at the peak


def size(name, phase, count, capacitance_f, budget_s, reference):
    if not (capacitance_f > 0 and budget_s > 0):
        raise SwitchError(f"{name} needs a positive capacitance and budget, got {capacitance_f} F and {budget_s} s")
    r_max = budget_s / capacitance_f
    wn = nmos_width(r_max, reference)
    ratio = reference.wp_um / reference.wn_um
    rc = {temperature: resistance(reference, wn, temperature) * capacitance_f for temperature in reference.peaks}
    return Switch(name, phase, count, capacitance_f, budget_s, r_max, wn, round_up(wn * ratio), rc)


def phase_share(driven, selected):
    """Share of the R*C budget left to a phase switch in series with selectors.

    The plate behind a selector settles with R_phase*C_driven + R_select*C_plate.
    With R_phase*C_driven = s*T and every selector at (1 - s)*T, the gate width
    of the phase switch and of all its selectors together is least for
    s = 1/(1 + sqrt(selected/driven)), which is one half when the selectors
    carry all of the driven capacitance.
    """
    if driven <= 0 or selected < 0:
        raise SwitchError(f"phase share needs a driven capacitance above 0, got {driven} and {selected}")
    return 1.0 / (1.0 + math.sqrt(selected / driven))


def switch_plan(design, reference, tau_s=None, *, gate_f):
    """Every switch of the stage, sized at code 171 with the high MIM unit.

    The summing-node switch carries every plate on its node, the sizing's
    model of the node's wiring and gate_f, the gate of one OTA input device.
    """
    if tau_s is None:
        tau_s = sizing.budget_figures(design)["settling"]["tau_ns"] * 1e-9
    budget = SETTLE_FRACTION * tau_s
    unit = design.mim.corners["high"].capacitance(design.spec.unit_um, design.spec.unit_um)
    top = piecewise.rows(design.plan, design.split)[-1]
    cx, ca = float(top[4]) * unit, float(top[5]) * unit
    bits = {name: float(weight) * unit for name, weight in design.plan.weights().items()}
    parts = {name: float(weight) * unit for name, weight in design.split.parts().items()
             if name != "ca0" and weight > 0}
    cx_share = phase_share(cx, sum(bits.values()))
    ca_share = phase_share(ca, sum(parts.values()))

    switches = [
        size("ca_in", "phi1", 2, ca, ca_share * budget, reference),
        size("ca_fb", "phi2", 2, ca, ca_share * budget, reference),
        size("cx_in", "phi1", 2, cx, cx_share * budget, reference),
        size("cx_fb", "phi2", 2, cx, cx_share * budget, reference),
    ]
    switches += [size(f"sel_{name}", "static", 2, value, (1.0 - cx_share) * budget, reference)
                 for name, value in bits.items()]
    switches += [size(f"sel_{name}", "static", 2, value, (1.0 - ca_share) * budget, reference)
                 for name, value in parts.items()]
    plates = float(sum(design.plan.weights().values()) + sum(design.split.parts().values())) * unit
    summing = sizing.summing_figures(design, gate_f)["cp_ff"] * 1e-15
    switches.append(size("sum_cm", "phi1e", 2, plates + summing, budget, reference))

    # One switch across both outputs. Its load is taken as the 1 pF on one
    # output alone, which overstates the differential time constant by two.
    switches.append(size("out_short", "phi1", 1, OUTPUT_LOAD_F, budget, reference))
    return switches


# REPORT

def plan_rows(switches):
    rows = []
    for switch in switches:
        row = asdict(switch)
        row.pop("rc_s")
        row["rc_ns"] = {temperature: value * 1e9 for temperature, value in switch.rc_s.items()}
        rows.append(row)
    return rows


def peak_table(reference):
    worst = reference.worst
    lines = ["| Temperature (C) | Peak (ohm) | At (V) | Sets the width |", "| ---: | ---: | ---: | --- |"]
    lines += [f"| {temperature:g} | {peak.ohms:.0f} | {peak.volts:.2f} | {'yes' if temperature == worst else 'no'} |"
              for temperature, peak in reference.peaks.items()]
    return "\n".join(lines) + "\n"


def plan_table(switches):
    temperatures = list(switches[0].rc_s) if switches else list(TEMPERATURES_C)
    head = ["Switch", "Phase", "Count", "C (fF)", "Budget (ns)", "R max (ohm)", "Wn (um)", "Wp (um)"]
    head += [f"R*C at {temperature:g} C (ns)" for temperature in temperatures]
    lines = ["| " + " | ".join(head) + " |", "| --- | --- |" + " ---: |" * (len(head) - 2)]
    for switch in switches:
        cells = [switch.name, switch.phase, str(switch.count), f"{switch.capacitance_f * 1e15:.1f}",
                 f"{switch.budget_s * 1e9:.3f}", f"{switch.r_max_ohm:.0f}", f"{switch.wn_um:g}", f"{switch.wp_um:g}"]
        cells += [f"{switch.rc_s[temperature] * 1e9:.3f}" for temperature in temperatures]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
