import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from . import budgets, netlist, piecewise, sizing, spice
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
SIZING_PASSES = 20
# side of each phase switch on the node it charges
DRIVEN = {"ca_in": "b", "ca_fb": "a", "cx_in": "b", "cx_fb": "a", "sum_cm": "a", "out_short": "a"}

# DRAWN CELLS
# An open drawn switch adds DRAWN_TERMINAL_F + DRAWN_F_PER_UM * Wn to each of
# its terminal nodes: junctions, gate overlap and the cell's own wiring, with
# the other terminal at AC ground. The figures are a straight-line fit to the
# extracted cells (doc/vga_fine.rst, Drawn switch cells), and the check of the
# drawn cells holds every node to what it measures. The drawn on-resistance
# stays within DRAWN_RESISTANCE of the reference pair scaled by 1/Wn.
DRAWN_TERMINAL_F = 6.8e-15
DRAWN_F_PER_UM = 3.43e-15
DRAWN_RESISTANCE = 1.02

# CELLS
CELL_PORTS = ("a", "b", "on", "off", "vdd", "vss")
TERMINALS = ("a", "b")
CAP_BIAS_V = (1.15, 1.65, 2.15)
CAP_OTHER_V = 1.65
CAP_FREQUENCY_HZ = 1e6
CHARGE_STEP_V = 0.05
MATCH = 0.05                       # drawn peak against the schematic cell's, relative
CAP_DECK = "capacitance.cir"
CHARGE_DECK = "charge.cir"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
_TROUBLE = re.compile(r"error|warning|failed|aborted|singular|too small|cannot|not found", re.IGNORECASE)
_TEMPERATURE = re.compile(rf"Doing analysis at TEMP = ({_NUMBER})", re.IGNORECASE)
_SPOT = re.compile(r"^ohms\s*=\s*(\S+)$")
_CHARGE = re.compile(r"^farads\s*=\s*(\S+)$")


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


@dataclass(frozen=True)
class Point:
    farads: float
    volts: float
    temperature_c: float


@dataclass(frozen=True)
class Loading:
    """Capacitance that an open switch cell adds to each terminal node."""

    cell: str
    farads: dict                   # (terminal, volts, temperature in C) -> F

    def __post_init__(self):
        if not self.farads:
            raise SwitchError(f"no capacitance points for {self.cell}")
        for (terminal, volts, temperature), value in self.farads.items():
            if terminal not in TERMINALS:
                raise SwitchError(f"{self.cell} has no terminal {terminal!r}")
            if not (math.isfinite(value) and value > 0):
                raise SwitchError(f"capacitance of {value} F on {self.cell} terminal {terminal} at {volts:g} V, "
                                  f"{temperature:g} C")

    def largest(self, terminal):
        points = [(value, volts, temperature) for (side, volts, temperature), value in self.farads.items()
                  if side == terminal]
        if not points:
            raise SwitchError(f"no capacitance points on {self.cell} terminal {terminal}")
        value, volts, temperature = max(points, key=lambda point: point[0])
        return Point(value, volts, temperature)


def sweep_grid(swing=SWING_V, step=SWEEP_STEP_V):
    count = round((swing[1] - swing[0]) / step)
    return [swing[0] + index * step for index in range(count + 1)]


# CELLS

@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    ports: tuple
    wn_um: float
    wp_um: float

    def instance(self, instance, nets):
        return " ".join([instance, *(nets[port] for port in self.ports), self.name])


def load_cell(path, wn_um, wp_um):
    """The switch cell of the given widths from a netlist file, with its ports checked."""
    path, name = Path(path), netlist.switch_cell(wn_um, wp_um)
    try:
        cards = spice.cards(path.read_text())
    except OSError as error:
        raise SwitchError(f"cannot read the cell {name} from {path}: {error.strerror}") from None
    except ValueError as error:
        raise SwitchError(f"{path}: {error}") from None

    starts = [index for index, card in enumerate(cards)
              if card.split()[0].lower() == ".subckt" and card.split()[1:2] == [name]]
    if len(starts) != 1:
        raise SwitchError(f"{path} defines the subcircuit {name} {len(starts)} times, expected once")
    start = starts[0]
    end = next((index for index in range(start + 1, len(cards)) if cards[index].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise SwitchError(f"{path}: the subcircuit {name} has no .ends")
    ports = tuple(cards[start].split()[2:])
    if sorted(ports) != sorted(CELL_PORTS):
        raise SwitchError(f"{path}: {name} has the ports {' '.join(ports)}, expected {' '.join(CELL_PORTS)}")

    words = {word for card in cards[start + 1:end] for word in card.split()}
    for model in (NFET, PFET):
        if model not in words:
            raise SwitchError(f"{path}: {name} holds no {model}")
    return Cell(name, path, ports, wn_um, wp_um)


# DECKS

def library(kit_dir):
    path = Path(kit_dir) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SwitchError(f"model library {path} not found")
    return path


def _temperature_tag(temperature_c):
    return f"{'m' if temperature_c < 0 else ''}{abs(temperature_c):g}"


def _data_file(temperature_c, tag=""):
    return f"ron{tag}_{_temperature_tag(temperature_c)}.txt"


def _sweep(kit_dir, title, includes, probed, temperatures):
    """DC sweep of the on-resistance, one probe pair for every tagged device group between a<tag> and b<tag>."""
    lines = [title, f".lib {library(kit_dir)} {CORNER}", *(f".include {path}" for path in includes),
             "",
             "* SOURCES",
             f"vdd vdd 0 {SUPPLY_V:g}",
             f"vsig mid 0 {SWING_V[0]:g}"]
    for tag, _ in probed:
        lines += [f"vplus{tag} a{tag} mid {PROBE_V / 2:g}",
                  f"vminus{tag} mid b{tag} {PROBE_V / 2:g}"]
    lines += ["", "* PAIR" if len(probed) == 1 and not probed[0][0] else "* CELLS"]
    for _, devices in probed:
        lines += devices
    lines += ["", ".control", "set num_threads=1"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}",
                  f"dc vsig {SWING_V[0]:g} {SWING_V[1]:g} {SWEEP_STEP_V:g}"]
        for tag, _ in probed:
            lines += [f"let ohms{tag} = {PROBE_V:g}/(-i(vplus{tag}))",
                      f"wrdata {_data_file(temperature, tag)} ohms{tag}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(kit_dir, wn_um=REFERENCE_WN_UM, wp_um=REFERENCE_WN_UM * PMOS_RATIO, temperatures=TEMPERATURES_C):
    pair = [f"xn a vdd b 0 {NFET} l={LENGTH_UM:g} w={wn_um:g}",
            f"xp a 0 b vdd {PFET} l={LENGTH_UM:g} w={wp_um:g}"]
    return _sweep(kit_dir, f"clindb switch on-resistance, {CORNER} {SUPPLY_V:g} V", [], [("", pair)], temperatures)


def cell_sweep_deck(kit_dir, cells, temperatures=TEMPERATURES_C):
    probed = [(f"_{index}", [cell.instance(f"x{index}", {"a": f"a_{index}", "b": f"b_{index}", "on": "vdd",
                                                         "off": "0", "vdd": "vdd", "vss": "0"})])
              for index, cell in enumerate(cells, 1)]
    return _sweep(kit_dir, f"clindb switch cell on-resistance, {CORNER} {SUPPLY_V:g} V",
                  _includes(cells), probed, temperatures)


def _includes(cells):
    return list(dict.fromkeys(str(cell.path.resolve()) for cell in cells))


def _cap_file(index, temperature_c):
    return f"cap_{index}_{_temperature_tag(temperature_c)}.txt"


def _cap_points():
    return [(terminal, volts) for terminal in TERMINALS for volts in CAP_BIAS_V]


def capacitance_deck(kit_dir, cells, temperatures=TEMPERATURES_C):
    """AC current into each terminal of every cell, opened, at each bias with the other terminal at 1.65 V.

    Every instance has its own terminal nets, so the AC sources drive
    separate circuits and one analysis serves all of them.
    """
    lines = [f"clindb switch cell capacitance, {CORNER} {SUPPLY_V:g} V, switch open",
             f".lib {library(kit_dir)} {CORNER}", *(f".include {path}" for path in _includes(cells)),
             "",
             "* SOURCES",
             f"vdd vdd 0 {SUPPLY_V:g}",
             "",
             "* CELLS"]
    for index, cell in enumerate(cells, 1):
        for point, (terminal, volts) in enumerate(_cap_points(), 1):
            tag = f"{index}_{point}"
            other = "b" if terminal == "a" else "a"
            nets = {terminal: f"t{tag}", other: f"o{tag}", "on": "0", "off": "vdd", "vdd": "vdd", "vss": "0"}
            lines += [f"vt{tag} t{tag} 0 dc {volts:g} ac 1",
                      f"vo{tag} o{tag} 0 dc {CAP_OTHER_V:g}",
                      cell.instance(f"x{tag}", nets)]
    lines += ["", ".control", "set num_threads=1"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}",
                  f"ac lin 1 {CAP_FREQUENCY_HZ:g} {CAP_FREQUENCY_HZ:g}"]
        for index in range(1, len(cells) + 1):
            names = []
            for point in range(1, len(_cap_points()) + 1):
                tag = f"{index}_{point}"
                lines.append(f"let c{tag} = -imag(i(vt{tag}))/(2*pi*{CAP_FREQUENCY_HZ:g})")
                names.append(f"c{tag}")
            lines.append(f"wrdata {_cap_file(index, temperature)} {' '.join(names)}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def charge_deck(kit_dir, cell, terminal, volts, temperature_c):
    """Charge into one terminal of the open cell over a 50 mV step about volts.

    The charge of a quiet window of the same length is taken off, so that
    the leakage of the open switch drops out.
    """
    other = "b" if terminal == "a" else "a"
    low, high = volts - CHARGE_STEP_V / 2, volts + CHARGE_STEP_V / 2
    nets = {terminal: "t", other: "o", "on": "0", "off": "vdd", "vdd": "vdd", "vss": "0"}
    return "\n".join([
        f"clindb switch cell charge, {cell.name} {terminal} {volts:g} V {temperature_c:g} C",
        f".lib {library(kit_dir)} {CORNER}",
        f".include {cell.path.resolve()}",
        f".temp {temperature_c:g}",
        f"vdd vdd 0 {SUPPLY_V:g}",
        f"vt t 0 pwl(0 {low:.6f} 5n {low:.6f} 6n {high:.6f})",
        f"vo o 0 dc {CAP_OTHER_V:g}",
        cell.instance("x1", nets),
        ".control", "set num_threads=1", "tran 10p 10n",
        "meas tran quiet integ i(vt) from=0 to=4n",
        "meas tran step integ i(vt) from=4n to=8n",
        f"let farads = -(step - quiet)/{CHARGE_STEP_V:g}",
        "print farads",
        "quit", ".endc", ".end", ""])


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


def _printed(text, pattern, what):
    values = [match.group(1) for match in map(pattern.match, (line.strip() for line in text.splitlines())) if match]
    if len(values) != 1:
        raise SwitchError(f"expected one printed {what}, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise SwitchError(f"unparsed {what} {values[0]!r}") from None


def read_spot(text):
    ohms = _printed(text, _SPOT, "resistance")
    if not math.isfinite(ohms) or ohms <= 0:
        raise SwitchError(f"spot resistance of {ohms} ohm")
    return ohms


def read_charge(text):
    farads = _printed(text, _CHARGE, "capacitance")
    if not math.isfinite(farads) or farads <= 0:
        raise SwitchError(f"charge capacitance of {farads} F")
    return farads


def read_capacitances(text, cell, temperature_c):
    """One cell's AC data at one temperature: a single row of frequency and capacitance pairs."""
    points = _cap_points()
    rows = [line for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise SwitchError(f"{len(rows)} rows of capacitance data for {cell} at {temperature_c:g} C, expected 1")
    fields = rows[0].split()
    if not all(re.fullmatch(_NUMBER, field, re.IGNORECASE) for field in fields):
        raise SwitchError(f"unparsed capacitance data for {cell} at {temperature_c:g} C: {rows[0].strip()!r}")
    if len(fields) != 2 * len(points):
        raise SwitchError(f"{len(fields)} fields of capacitance data for {cell} at {temperature_c:g} C, "
                          f"expected {2 * len(points)}")
    values = [float(field) for field in fields]
    for frequency in values[0::2]:
        if not abs(frequency - CAP_FREQUENCY_HZ) <= 1e-6 * CAP_FREQUENCY_HZ:
            raise SwitchError(f"capacitance data for {cell} at {frequency} Hz, expected {CAP_FREQUENCY_HZ:g} Hz")
    return {(terminal, volts, temperature_c): value for (terminal, volts), value in zip(points, values[1::2])}


# NGSPICE

def _run(deck_text, deck_name, folder, ngspice, timeout, log_name=LOG):
    # The kit's models need HSPICE compatibility mode, which ngspice takes
    # only from a .spiceinit in the folder it runs in.
    log = spice.run_batch(deck_text, deck_name, folder, SwitchError, ngspice, timeout, log_name,
                          {".spiceinit": spice.SPICEINIT})
    return log.read_text()


def _data(path, what):
    if not path.is_file():
        raise SwitchError(f"ngspice wrote no data {what}")
    return path.read_text()


def characterise(folder, kit_dir=None, ngspice="ngspice", timeout=TIMEOUT_S):
    kit_dir = specs.check_kit(KIT) if kit_dir is None else kit_dir
    folder = Path(folder)
    for temperature in TEMPERATURES_C:
        (folder / _data_file(temperature)).unlink(missing_ok=True)

    log = _run(sweep_deck(kit_dir), DECK, folder, ngspice, timeout)
    check_log(log, TEMPERATURES_C)
    curves = [read_curve(_data(folder / _data_file(temperature), f"at {temperature:g} C"), temperature)
              for temperature in TEMPERATURES_C]
    return Reference(REFERENCE_WN_UM, REFERENCE_WN_UM * PMOS_RATIO, tuple(curves))


def cell_curves(folder, cells, kit_dir=None, ngspice="ngspice", timeout=TIMEOUT_S):
    """On-resistance curves of closed switch cells, as a Reference per cell name."""
    kit_dir = specs.check_kit(KIT) if kit_dir is None else kit_dir
    folder = Path(folder)
    tags = [f"_{index}" for index in range(1, len(cells) + 1)]
    for tag in tags:
        for temperature in TEMPERATURES_C:
            (folder / _data_file(temperature, tag)).unlink(missing_ok=True)

    log = _run(cell_sweep_deck(kit_dir, cells), DECK, folder, ngspice, timeout)
    check_log(log, TEMPERATURES_C)
    found = {}
    for cell, tag in zip(cells, tags):
        curves = [read_curve(_data(folder / _data_file(temperature, tag), f"for {cell.name} at {temperature:g} C"),
                             temperature)
                  for temperature in TEMPERATURES_C]
        found[cell.name] = Reference(cell.wn_um, cell.wp_um, tuple(curves))
    return found


def cell_capacitances(folder, cells, kit_dir=None, ngspice="ngspice", timeout=TIMEOUT_S):
    """Open-switch terminal capacitance of every cell, as a Loading per cell name."""
    kit_dir = specs.check_kit(KIT) if kit_dir is None else kit_dir
    folder = Path(folder)
    for index in range(1, len(cells) + 1):
        for temperature in TEMPERATURES_C:
            (folder / _cap_file(index, temperature)).unlink(missing_ok=True)

    log = _run(capacitance_deck(kit_dir, cells), CAP_DECK, folder, ngspice, timeout, "capacitance.log")
    check_log(log, TEMPERATURES_C)
    found = {}
    for index, cell in enumerate(cells, 1):
        farads = {}
        for temperature in TEMPERATURES_C:
            data = _data(folder / _cap_file(index, temperature), f"for {cell.name} at {temperature:g} C")
            farads.update(read_capacitances(data, cell.name, temperature))
        found[cell.name] = Loading(cell.name, farads)
    return found


def charge_capacitance(folder, cell, terminal, volts, temperature_c, kit_dir=None, ngspice="ngspice",
                       timeout=TIMEOUT_S):
    kit_dir = specs.check_kit(KIT) if kit_dir is None else kit_dir
    log = _run(charge_deck(kit_dir, cell, terminal, volts, temperature_c), CHARGE_DECK, folder, ngspice, timeout,
               "charge.log")
    check_log(log, (temperature_c,))
    return read_charge(log)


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
    capacitance_f: float           # plates, wiring and gate, without the switches
    budget_s: float
    r_max_ohm: float
    wn_um: float
    wp_um: float
    rc_s: dict                     # temperature in C -> R*C at the peak
    node: str = ""
    junction_f: float = 0.0        # open switches on the node, this one included


def size(name, phase, count, capacitance_f, budget_s, reference, node="", junction_f=0.0, drawn=1.0):
    """A switch whose R*C meets budget_s, with its resistance taken as drawn times the scaled reference."""
    if not (capacitance_f > 0 and budget_s > 0):
        raise SwitchError(f"{name} needs a positive capacitance and budget, got {capacitance_f} F and {budget_s} s")
    if not (math.isfinite(junction_f) and junction_f >= 0):
        raise SwitchError(f"{name} carries a junction capacitance of {junction_f} F")
    if not (math.isfinite(drawn) and drawn >= 1.0):
        raise SwitchError(f"{name} has a drawn resistance factor of {drawn}, below 1")
    load = capacitance_f + junction_f
    r_max = budget_s / load
    wn = nmos_width(r_max / drawn, reference)
    ratio = reference.wp_um / reference.wn_um
    rc = {temperature: drawn * resistance(reference, wn, temperature) * load for temperature in reference.peaks}
    return Switch(name, phase, count, capacitance_f, budget_s, r_max, wn, round_up(wn * ratio), rc, node, junction_f)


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


def driven_node(name, stage):
    """Node that a sized switch charges: the plate or output side of a phase switch, the plate of a selector."""
    by_name = {switch.name: switch for switch in stage}
    if name.startswith("sel_"):
        return by_name[f"{name}p"].b
    return getattr(by_name[name if name in by_name else f"{name}_p"], DRIVEN[name])


def terminal_capacitance(wn_um):
    """What one terminal of an open drawn switch adds to its node."""
    return DRAWN_TERMINAL_F + DRAWN_F_PER_UM * wn_um


def node_junction(stage, node):
    """Capacitance that the open switches of the stage put on one node."""
    return sum(terminal_capacitance(switch.wn_um) * ((switch.a == node) + (switch.b == node)) for switch in stage)


def switch_plan(design, reference, tau_s=None, *, gate_f):
    """Every switch of the stage, sized at code 171 with the high MIM unit.

    The summing-node switch carries every plate on its node, the sizing's
    model of the node's wiring and gate_f, the gate of one OTA input device.
    Every switch also carries the drawn junctions and overlaps of all the
    switches on the node it charges, so the widths are solved again until
    they stay put.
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
    # The shares are split on the plates alone. Each switch then meets its
    # own share with the junctions added, so a plate behind a selector still
    # settles within tau/5.
    cx_share = phase_share(cx, sum(bits.values()))
    ca_share = phase_share(ca, sum(parts.values()))

    # LOADS
    loads = [
        ("ca_in", "phi1", 2, ca, ca_share * budget),
        ("ca_fb", "phi2", 2, ca, ca_share * budget),
        ("cx_in", "phi1", 2, cx, cx_share * budget),
        ("cx_fb", "phi2", 2, cx, cx_share * budget),
    ]
    loads += [(f"sel_{name}", "static", 2, value, (1.0 - cx_share) * budget) for name, value in bits.items()]
    loads += [(f"sel_{name}", "static", 2, value, (1.0 - ca_share) * budget) for name, value in parts.items()]
    plates = float(sum(design.plan.weights().values()) + sum(design.split.parts().values())) * unit
    summing = sizing.summing_figures(design, gate_f)["cp_ff"] * 1e-15
    loads.append(("sum_cm", "phi1e", 2, plates + summing, budget))

    # One switch across both outputs. Its load is taken as the 1 pF on one
    # output alone, which overstates the differential time constant by two.
    loads.append(("out_short", "phi1", 1, OUTPUT_LOAD_F, budget))

    # WIDTHS
    carried = {load[0]: ("", 0.0) for load in loads}
    previous = None
    for _ in range(SIZING_PASSES):
        plan = [size(name, phase, count, capacitance, share, reference, *carried[name], DRAWN_RESISTANCE)
                for name, phase, count, capacitance, share in loads]
        widths = [switch.wn_um for switch in plan]
        if widths == previous:
            return plan
        previous = widths
        try:
            stage = netlist.stage_switches(design.array, plan)
        except netlist.NetlistError as error:
            raise SwitchError(str(error)) from None
        carried = {}
        for name, *_ in loads:
            node = driven_node(name, stage)
            carried[name] = (node, node_junction(stage, node))
    raise SwitchError(f"the switch widths still change after {SIZING_PASSES} passes")


# DRAWN CELLS

def node_terminals(stage, node):
    """(switch, terminal) for every terminal of the stage's switches on node."""
    return [(switch, terminal) for switch in stage for terminal in TERMINALS if getattr(switch, terminal) == node]


def _phase(plan):
    sized = {switch.name: switch for switch in plan}
    missing = [name for name in DRIVEN if name not in sized]
    if missing:
        raise SwitchError(f"the switch plan has no {', '.join(missing)}")
    for name in DRIVEN:
        if not sized[name].node:
            raise SwitchError(f"the switch plan gives no node for {name}")
    return [sized[name] for name in DRIVEN]


def _figure(table, cell, what):
    if cell not in table:
        raise SwitchError(f"no {what} of the cell {cell}")
    return table[cell]


def terminals_shorted(text):
    """An extracted cell with every resistor at a transistor terminal taken out and its two nodes joined.

    Magic's resistance extraction puts about one square of diffusion (100 to
    110 ohm on an nfet, 205 to 215 ohm on a pfet) between every finger and
    its wiring, whatever the finger's width, where the contact column and
    the diffusion to the channel come to an ohm or two. The wiring beyond
    the terminals is kept.
    """
    cards = spice.cards(text)
    heads = [card.split() for card in cards]
    ports = next((set(words[2:]) for words in heads if words[0].lower() == ".subckt"), None)
    if ports is None:
        raise SwitchError("the extracted cell has no .subckt line")
    terminals = {net for words in heads if words[0][0] in "xX" for net in words[1:5]}

    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    shorted = set()
    for index, words in enumerate(heads):
        if words[0][0] in "rR" and (words[1] in terminals or words[2] in terminals):
            first, second = root(words[1]), root(words[2])
            if first in ports and second in ports and first != second:
                raise SwitchError(f"{words[0]} joins the ports {first} and {second} through a transistor terminal")
            if first != second:
                keep, drop = (second, first) if first not in ports and (second in ports or first in terminals) \
                    else (first, second)
                parent[drop] = keep
            shorted.add(index)
    if not shorted:
        raise SwitchError("the extracted cell has no resistor at a transistor terminal, so it is not an R C extraction")

    lines = []
    for index, (card, words) in enumerate(zip(cards, heads)):
        if index in shorted:
            continue
        if words[0][0] in "xXcCrR":
            pins = 4 if words[0][0] in "xX" else 2
            nets = [root(net) for net in words[1:1 + pins]]
            if words[0][0] in "cCrR" and nets[0] == nets[1]:
                continue
            card = " ".join([words[0], *nets, *words[1 + pins:]])
        lines.append(card)
    return "\n".join(lines) + "\n"


def settling_rows(plan, stage, curves, loadings):
    """R*C of every phase switch on its drawn cell, with the drawn cells of every switch on its node."""
    rows = []
    for switch in _phase(plan):
        cell = netlist.switch_cell(switch.wn_um, switch.wp_um)
        reference = _figure(curves, cell, "on-resistance")
        peak = reference.peaks[reference.worst]
        terminals = node_terminals(stage, switch.node)
        if not terminals:
            raise SwitchError(f"no switch of the stage reaches {switch.node}")
        junction = sum(_figure(loadings, netlist.switch_cell(other.wn_um, other.wp_um), "capacitance")
                       .largest(terminal).farads for other, terminal in terminals)
        rc = peak.ohms * (switch.capacitance_f + junction)
        rows.append({"switch": switch.name, "cell": cell, "node": switch.node, "ohms": peak.ohms,
                     "volts": peak.volts, "temperature_c": reference.worst, "load_f": switch.capacitance_f,
                     "junction_f": junction, "sized_junction_f": switch.junction_f,
                     "switches_on_node": len(terminals), "rc_s": rc, "budget_s": switch.budget_s,
                     "passed": rc <= switch.budget_s})
    return rows


def match_rows(curves, schematic):
    """Worst peak of each drawn cell against its schematic cell."""
    rows = []
    for cell, reference in schematic.items():
        drawn = _figure(curves, cell, "drawn on-resistance")
        ours, theirs = drawn.peaks[drawn.worst], reference.peaks[reference.worst]
        ratio = ours.ohms / theirs.ohms
        rows.append({"cell": cell, "drawn_ohms": ours.ohms, "drawn_volts": ours.volts,
                     "drawn_temperature_c": drawn.worst, "schematic_ohms": theirs.ohms,
                     "schematic_volts": theirs.volts, "schematic_temperature_c": reference.worst,
                     "ratio": ratio, "passed": abs(ratio - 1.0) <= MATCH})
    return rows


def _cell_figures(reference, loading):
    figures = {"capacitance": {terminal: asdict(loading.largest(terminal)) for terminal in TERMINALS}}
    if reference is not None:
        figures["peaks"] = {temperature: asdict(peak) for temperature, peak in reference.peaks.items()}
    return figures


def check_drawn(folder, array, plan, runs, kit_dir=None, ngspice="ngspice", timeout=TIMEOUT_S):
    """Characterise the extracted cells in folder and hold every phase switch to its budget on them."""
    folder, runs = Path(folder), Path(runs)
    try:
        stage = netlist.stage_switches(array, plan)
    except netlist.NetlistError as error:
        raise SwitchError(str(error)) from None

    # CELLS
    widths = {}
    for switch in _phase(plan):
        widths[netlist.switch_cell(switch.wn_um, switch.wp_um)] = (switch.wn_um, switch.wp_um)
    phase = list(widths)
    for switch in _phase(plan):
        for other, _ in node_terminals(stage, switch.node):
            widths.setdefault(netlist.switch_cell(other.wn_um, other.wp_um), (other.wn_um, other.wp_um))
    if not folder.is_dir():
        raise SwitchError(f"no folder {folder} of extracted cells")
    present = sorted(path.name for path in folder.glob("vga_sw_*.spice"))
    cells = {}
    for name, (wn, wp) in widths.items():
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise SwitchError(f"no {path.name} in {folder} (found {', '.join(present) or 'no switch cell'})")
        cells[name] = load_cell(path, wn, wp)

    # SCHEMATIC CELLS
    schematic_folder = runs / "schematic"
    schematic_folder.mkdir(parents=True, exist_ok=True)
    schematic = {}
    for name in phase:
        path = schematic_folder / f"{name}.spice"
        path.write_text(netlist.switch_subckt(*widths[name]))
        schematic[name] = load_cell(path, *widths[name])

    # STAND-INS
    # Every figure that gates is taken with Magic's terminal resistors
    # shorted, and the cells as signoff extracted them are run beside.
    standin_folder = runs / "terminals_shorted"
    standin_folder.mkdir(parents=True, exist_ok=True)
    standins = {}
    for name in phase:
        path = standin_folder / f"{name}.spice"
        path.write_text(terminals_shorted(cells[name].path.read_text()))
        standins[name] = load_cell(path, *widths[name])

    # RUNS
    extracted = cell_curves(runs / "on_resistance", [cells[name] for name in phase], kit_dir, ngspice, timeout)
    curves = cell_curves(runs / "on_resistance_shorted", list(standins.values()), kit_dir, ngspice, timeout)
    loadings = cell_capacitances(runs / "capacitance", list(cells.values()), kit_dir, ngspice, timeout)
    schematic_curves = cell_curves(runs / "schematic_on_resistance", list(schematic.values()), kit_dir, ngspice,
                                   timeout)
    schematic_loadings = cell_capacitances(runs / "schematic_capacitance", list(schematic.values()), kit_dir,
                                           ngspice, timeout)

    settling = settling_rows(plan, stage, curves, loadings)
    match = match_rows(curves, schematic_curves)
    for row in match:
        drawn = extracted[row["cell"]]
        row["extracted_ohms"] = drawn.peaks[drawn.worst].ohms
        row["extracted_ratio"] = row["extracted_ohms"] / row["schematic_ohms"]
    return {
        "folder": str(folder), "corner": CORNER, "supply_v": SUPPLY_V, "temperatures_c": list(TEMPERATURES_C),
        "cells": {name: {"path": str(cell.path), "wn_um": cell.wn_um, "wp_um": cell.wp_um,
                         **_cell_figures(curves.get(name), loadings[name])} for name, cell in cells.items()},
        "schematic": {name: _cell_figures(schematic_curves[name], schematic_loadings[name]) for name in phase},
        "match": match,
        "settling": settling,
        "passed": all(row["passed"] for row in settling + match),
    }


def drawn_misses(report):
    misses = [f"{row['switch']} on {row['cell']}: R*C of {row['rc_s'] * 1e9:.3f} ns against "
              f"{row['budget_s'] * 1e9:.3f} ns" for row in report["settling"] if not row["passed"]]
    misses += [f"{row['cell']}: drawn peak {row['drawn_ohms']:.0f} ohm against {row['schematic_ohms']:.0f} ohm on the "
               f"schematic, more than {MATCH:.0%} apart" for row in report["match"] if not row["passed"]]
    return misses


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
    head = ["Switch", "Phase", "Count", "C (fF)", "Node", "Junction (fF)", "Budget (ns)", "R max (ohm)", "Wn (um)",
            "Wp (um)"]
    head += [f"R*C at {temperature:g} C (ns)" for temperature in temperatures]
    lines = ["| " + " | ".join(head) + " |", "| --- | --- | ---: | ---: | --- |" + " ---: |" * (len(head) - 5)]
    for switch in switches:
        cells = [switch.name, switch.phase, str(switch.count), f"{switch.capacitance_f * 1e15:.1f}", switch.node,
                 f"{switch.junction_f * 1e15:.1f}", f"{switch.budget_s * 1e9:.3f}", f"{switch.r_max_ohm:.0f}",
                 f"{switch.wn_um:g}", f"{switch.wp_um:g}"]
        cells += [f"{switch.rc_s[temperature] * 1e9:.3f}" for temperature in temperatures]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def _at(point):
    return f"{point['volts']:.2f} V, {point['temperature_c']:g} C"


def drawn_markdown(report):
    lines = ["# Drawn switch cells of vga_fine", "",
             f"The extracted cells were read from {report['folder']} and run at {report['corner']} and "
             f"{report['supply_v']:g} V at {' and '.join(f'{value:g}' for value in report['temperatures_c'])} C. "
             "The on-resistance is the peak over the 1.15 to 2.15 V swing with the switch closed. The capacitance "
             "is the largest that the open switch adds to a terminal node at 1.15, 1.65 and 2.15 V, with the other "
             "terminal at 1.65 V.", "",
             "## Settling", "",
             "| Switch | Cell | Node | Switches on node | R (ohm) | Load (fF) | Junctions (fF) | Sized for (fF) | "
             "R*C (ns) | Budget (ns) | Met |",
             "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for row in report["settling"]:
        lines.append(f"| {row['switch']} | {row['cell']} | {row['node']} | {row['switches_on_node']} | "
                     f"{row['ohms']:.0f} | {row['load_f'] * 1e15:.1f} | {row['junction_f'] * 1e15:.1f} | "
                     f"{row['sized_junction_f'] * 1e15:.1f} | {row['rc_s'] * 1e9:.3f} | {row['budget_s'] * 1e9:.3f} | "
                     f"{'yes' if row['passed'] else 'no'} |")
    lines += ["", "## Drawn against schematic", "",
              "R is taken with Magic's resistors at the transistor terminals shorted, and the worst peak of a drawn "
              f"cell must be within {MATCH:.0%} of its schematic cell's. The cell as signoff extracted it is run "
              "beside and gates nothing, because those resistors hold about one square of diffusion per finger.", "",
              "| Cell | Drawn (ohm) | At | Schematic (ohm) | At | Ratio | Met | As extracted (ohm) | Ratio |",
              "| --- | ---: | --- | ---: | --- | ---: | --- | ---: | ---: |"]
    for row in report["match"]:
        lines.append(f"| {row['cell']} | {row['drawn_ohms']:.1f} | {row['drawn_volts']:.2f} V, "
                     f"{row['drawn_temperature_c']:g} C | {row['schematic_ohms']:.1f} | "
                     f"{row['schematic_volts']:.2f} V, {row['schematic_temperature_c']:g} C | {row['ratio']:.3f} | "
                     f"{'yes' if row['passed'] else 'no'} | {row['extracted_ohms']:.1f} | "
                     f"{row['extracted_ratio']:.3f} |")
    lines += ["", "## Cells", "",
              "| Cell | Form | Wn (um) | Wp (um) | a (fF) | At | b (fF) | At |",
              "| --- | --- | ---: | ---: | ---: | --- | ---: | --- |"]
    for form, table in (("drawn", report["cells"]), ("schematic", report["schematic"])):
        for name, figures in table.items():
            widths = report["cells"][name]
            side = figures["capacitance"]
            lines.append(f"| {name} | {form} | {widths['wn_um']:g} | {widths['wp_um']:g} | "
                         f"{side['a']['farads'] * 1e15:.2f} | {_at(side['a'])} | {side['b']['farads'] * 1e15:.2f} | "
                         f"{_at(side['b'])} |")
    return "\n".join(lines) + "\n"
