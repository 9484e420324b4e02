import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import caps, piecewise, settle, spice
from .codes import VCM_V

CELL = "vga_caps"
CODES = (0, 171)
SUMMING = {"p": "xp", "n": "xn"}
GROUND = "vss"
OPPOSITE = {"p": "n", "n": "p"}

# PLATE ROLES
CA = "ca"                          # own input in phi1, own output in phi2
CX = "cx"                          # own input in phi1, opposite output in phi2
PARKED = "vcm"                     # on vcm in both phases

# BENCH
INPUT_V = 0.5                      # differential, sampled in phi1
AMPLIFIER_GAIN = 1e9
# A bare VCVS of this gain behind a switch of 1 ohm closes a loop of
# zeptoseconds that the solver cannot step, so the amplifier has one pole.
AMPLIFIER_GBW_HZ = 10e9
AMPLIFIER_GM_S = 1e-2
SWITCH_RON = 1.0
# With roff and rshunt both at 1e15 ohm the operating point of the array without
# its wiring comes out meaningless (a summing node at -32 V), so roff is 1e12.
SWITCH_ROFF = 1e12
CLOCK_V = 1.0                      # the clocks drive only the ideal switches
PHASE_PS = 10000
GAP_PS = 500                       # between phi1 and phi2
EARLY_PS = 500                     # phi1e falls this long ahead of phi1
EDGE_PS = 50
INPUT_READ_PS = PHASE_PS - EARLY_PS - 500
OUTPUT_READ_PS = 2 * PHASE_PS + GAP_PS - 500
STOP_PS = 2 * PHASE_PS + GAP_PS
MAX_STEP_PS = 100
GRID_PS = 10
# The floating plates of the chains have no DC path, and the operating point
# needs one. Through 1e15 ohm a 1 fF plate loses 1e-8 of its charge in the hold.
# Gear damps the loop, which trapezoidal steps of 100 ps leave ringing at 2.7e-7 V
# on the summing nodes at code 171.
OPTIONS = "method=gear rshunt=1e15"
GAINS = "transfer_gains.txt"
SUMMING_LIMIT_V = 1e-7             # summed offset of both summing nodes from vcmx at both readings
MIM_CORNERS = {None: "nom", "high": "high", "low": "low"}

_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnu]?)$", re.IGNORECASE)
_PORT = re.compile(r"^(\w+?)([pn])$")


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    top: str
    bottom: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Wire:
    name: str
    a: str
    b: str
    farads: float


@dataclass(frozen=True)
class Network:
    ports: tuple
    units: tuple                   # MIM instances, as drawn or extracted
    wires: tuple                   # plain capacitors, the extracted wiring

    def without_wiring(self):
        return Network(self.ports, self.units, ())


# NETWORK

def _value(text, card):
    match = _VALUE.match(text)
    if match is None:
        raise TransferError(f"cannot read the value {text!r} of {card!r} in {CELL}")
    value = float(match.group(1)) * _SCALE[match.group(2).lower()]
    if not (math.isfinite(value) and value > 0):
        raise TransferError(f"{card!r} in {CELL} has a value of {value!r}, not a positive number")
    return value


def _unit(words, card):
    if len(words) < 4 or words[3].lower() != caps.MIM_SUBCKT:
        raise TransferError(f"{CELL} holds {card!r}, which is not a {caps.MIM_SUBCKT} unit")
    sizes = {}
    for word in words[4:]:
        name, equals, value = word.partition("=")
        if not equals or name.lower() not in ("w", "l") or name.lower() in sizes:
            raise TransferError(f"cannot read the parameter {word!r} of {card!r} in {CELL}")
        sizes[name.lower()] = _value(value, card)
    if set(sizes) != {"w", "l"}:
        raise TransferError(f"{card!r} in {CELL} does not give both w and l")
    return Unit(words[0], words[1], words[2], sizes["w"], sizes["l"])


def read_network(text):
    """The MIM units and wiring capacitors of the first vga_caps in a netlist, as ngspice would take it."""
    try:
        cards = spice.cards(text)
    except ValueError as error:
        raise TransferError(f"cannot read the netlist: {error}") from None
    start = next((index for index, card in enumerate(cards)
                  if card.split()[0].lower() == ".subckt" and card.split()[1:2] == [CELL]), None)
    if start is None:
        raise TransferError(f"the netlist holds no subcircuit {CELL}")
    ports = tuple(cards[start].split()[2:])
    if not {*SUMMING.values(), GROUND} <= set(ports) or len(set(ports)) != len(ports):
        raise TransferError(f"{CELL} has the ports {' '.join(ports)}, without one each of xp, xn and vss")

    units, wires = [], []
    for card in cards[start + 1:]:
        words = card.split()
        head = words[0].lower()
        if head == ".ends":
            break
        if head[0] == "x":
            units.append(_unit(words, card))
        elif head[0] == "c" and len(words) == 4:
            wires.append(Wire(words[0], words[1], words[2], _value(words[3], card)))
        else:
            raise TransferError(f"{CELL} holds {card!r}, which is neither a MIM unit nor a capacitor")
    else:
        raise TransferError(f"{CELL} has no .ends")
    if not units:
        raise TransferError(f"{CELL} holds no MIM unit")
    return Network(ports, tuple(units), tuple(wires))


# CODES

def plates(plan, split, codes=CODES):
    """Role of every element's bottom plate at each code, from the code table."""
    table = {row[0]: row for row in piecewise.rows(plan, split)}
    names = list(plan.weights())
    found = {}
    for code in codes:
        if code not in table:
            raise TransferError(f"code {code} is not in the code table")
        _, bits, sel1, sel2, _, _ = table[code]
        roles = {name: CX if bit else PARKED for name, bit in zip(names, bits)}
        selected = {"ca0": True, "ca1": sel1, "ca2": sel2}
        for part, weight in split.parts().items():
            if weight:
                roles[part] = CA if selected[part] else PARKED
        found[code] = roles
    return found


def port_roles(network, roles):
    """(half, role) of every bottom-plate port of the network at one code."""
    found = {}
    for port in network.ports:
        if port in (*SUMMING.values(), GROUND):
            continue
        match = _PORT.match(port)
        if match is None or match.group(1) not in roles:
            raise TransferError(f"port {port} of {CELL} is no element of the code table")
        found[port] = (match.group(2), roles[match.group(1)])
    for element, role in roles.items():
        if role != PARKED and any(f"{element}{half}" not in found for half in OPPOSITE):
            raise TransferError(f"{element} is selected, and {CELL} has no port {element}p and {element}n")
    return found


# CHARGE EQUATION

def capacitances(network, corner):
    """Capacitance matrix of every net of the network, units at the MIM corner and wiring as written."""
    nets = list(network.ports)
    index = {net: position for position, net in enumerate(nets)}
    elements = [(unit.top, unit.bottom, corner.capacitance(unit.width_um, unit.length_um)) for unit in network.units]
    elements += [(wire.a, wire.b, wire.farads) for wire in network.wires]
    for a, b, _ in elements:
        for net in (a, b):
            if net not in index:
                index[net] = len(nets)
                nets.append(net)
    matrix = np.zeros((len(nets), len(nets)))
    for a, b, value in elements:
        if a == b:
            continue
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    return nets, matrix


def charge_gains(network, selections, corner):
    """Differential gain of every code from the charge balance of both summing nodes, as a ratio.

    The summing nodes sit on virtual ground in both phases, and every inner
    node of a chain keeps its charge, so the plates move the summing nodes
    through the Schur complement of the inner nodes.
    """
    nets, matrix = capacitances(network, corner)
    driven = [net for net in network.ports if net not in SUMMING.values()]
    floating = [position for position, net in enumerate(nets) if net not in network.ports]
    ports = [nets.index(net) for net in driven]
    rows = [nets.index(SUMMING[half]) for half in OPPOSITE]

    effective = matrix[np.ix_(rows, ports)]
    if floating:
        inner = matrix[np.ix_(floating, floating)]
        if np.linalg.matrix_rank(inner) < len(floating):
            raise TransferError(f"some inner nets of {CELL} have no capacitance to a port")
        effective = effective - matrix[np.ix_(rows, floating)] @ np.linalg.solve(inner, matrix[np.ix_(floating, ports)])

    gains = {}
    inputs = {"p": INPUT_V / 2, "n": -INPUT_V / 2}
    for code, roles in selections.items():
        plate_roles = port_roles(network, roles)
        # port steps from phi1 to phi2
        outputs = np.zeros((len(driven), 2))
        constant = np.zeros(len(driven))
        for position, net in enumerate(driven):
            if net == GROUND:
                continue
            half, role = plate_roles[net]
            if role == PARKED:
                continue
            target = half if role == CA else OPPOSITE[half]
            outputs[position, list(OPPOSITE).index(target)] = 1.0
            constant[position] = -inputs[half]
        system = effective @ outputs
        if abs(np.linalg.det(system)) <= 1e-12 * np.abs(system).max() ** 2:
            raise TransferError(f"the charge balance of code {code} has no single solution")
        out_p, out_n = np.linalg.solve(system, -effective @ constant)
        gains[code] = float((out_p - out_n) / INPUT_V)
    return gains


# BENCH

def _pwl(name, points):
    pairs = " ".join(f"{time}p {value:g}" for time, value in points)
    return f"v{name} {name} 0 pwl({pairs})"


def _clock(name, rise_ps=None, fall_ps=None):
    points = [(0, CLOCK_V if rise_ps is None else 0.0)]
    if rise_ps is not None:
        points += [(rise_ps, 0.0), (rise_ps + EDGE_PS, CLOCK_V)]
    if fall_ps is not None:
        points += [(fall_ps, CLOCK_V), (fall_ps + EDGE_PS, 0.0)]
    return _pwl(name, points)


def _subcircuit(network):
    lines = [f".subckt {CELL} " + " ".join(network.ports)]
    lines += [f"{unit.name} {unit.top} {unit.bottom} {caps.MIM_SUBCKT} w={unit.width_um:g} l={unit.length_um:g}"
              for unit in network.units]
    lines += [f"{wire.name} {wire.a} {wire.b} {wire.farads!r}" for wire in network.wires]
    return lines + [f".ends {CELL}"]


def _stage(network, code, roles):
    """One copy of the array at a code, with its phase switches and its ideal amplifier."""
    plate_roles = port_roles(network, roles)
    local = {half: {"x": f"x{half}_{code}", "out": f"out{half}_{code}", CA: f"ca{half}_{code}",
                    CX: f"cx{half}_{code}", "int": f"int{half}_{code}"} for half in OPPOSITE}
    nodes = []
    for port in network.ports:
        if port == GROUND:
            nodes.append("0")
        elif port in SUMMING.values():
            nodes.append(local[port[1]]["x"])
        else:
            half, role = plate_roles[port]
            nodes.append("vcm" if role == PARKED else local[half][role])
    # A static select is a wire, which is what an ideal closed switch is.
    lines = [f"* CODE {code}", f"xarray_{code} " + " ".join(nodes) + f" {CELL}"]
    for half, node in local.items():
        other = local[OPPOSITE[half]]
        lines += [
            f"sca_in{half}_{code} in{half} {node[CA]} phi1 0 ideal",
            f"sca_fb{half}_{code} {node[CA]} {node['out']} phi2 0 ideal",
            f"scx_in{half}_{code} in{half} {node[CX]} phi1 0 ideal",
            f"scx_fb{half}_{code} {node[CX]} {other['out']} phi2 0 ideal",
            f"ssum{half}_{code} {node['x']} vcmx phi1e 0 ideal",
            f"g{half}_{code} 0 {node['int']} vcmx {node['x']} {AMPLIFIER_GM_S:g}",
            f"r{half}_{code} {node['int']} 0 {AMPLIFIER_GAIN / AMPLIFIER_GM_S:g}",
            f"c{half}_{code} {node['int']} 0 {AMPLIFIER_GM_S / (2 * math.pi * AMPLIFIER_GBW_HZ):.6g}",
            # The amplifier is held at zero in phi1, so both outputs sit on vcm as the shorted outputs do.
            f"sreset{half}_{code} {node['int']} 0 phi1 0 ideal",
            f"e{half}_{code} {node['out']} vcm {node['int']} 0 1",
        ]
    return lines


def deck(network, selections, vcm_v=VCM_V, vcmx_v=1.35, title="clindb charge-transfer bench of vga_caps"):
    """Deck of the network at each code with ideal switches and amplifiers, one phi1 and one phi2."""
    if not selections:
        raise TransferError("the transfer bench needs at least one code")
    lines = [
        f"{title}, codes {' and '.join(str(code) for code in selections)}",
        f".param vcm={vcm_v:g} vcmx={vcmx_v:g}",
        f".options {OPTIONS}",
        "",
        "* SOURCES",
        "vvcm vcm 0 {vcm}",
        "vvcmx vcmx 0 {vcmx}",
        f"vinp inp 0 {{vcm+{INPUT_V / 2:g}}}",
        f"vinn inn 0 {{vcm-{INPUT_V / 2:g}}}",
        "",
        "* CLOCKS",
        _clock("phi1", fall_ps=PHASE_PS),
        _clock("phi1e", fall_ps=PHASE_PS - EARLY_PS),
        _clock("phi2", rise_ps=PHASE_PS + GAP_PS),
        f".model ideal sw vt={CLOCK_V / 2:g} vh=0 ron={SWITCH_RON:g} roff={SWITCH_ROFF:g}",
        "",
    ]
    for code, roles in selections.items():
        lines += _stage(network, code, roles) + [""]
    lines += ["* ARRAY", *_subcircuit(network), ""]

    names = [f"{kind}_code{code}" for code in selections for kind in ("gain", "summing")]
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {GRID_PS}p {STOP_PS}p 0 {MAX_STEP_PS}p",
        "let vid = v(inp) - v(inn)",
    ]
    vectors = ["vid"]
    for code in selections:
        lines += [f"let vod_{code} = v(outp_{code}) - v(outn_{code})",
                  f"let dxp_{code} = v(xp_{code}) - v(vcmx)",
                  f"let dxn_{code} = v(xn_{code}) - v(vcmx)"]
        vectors += [f"vod_{code}", f"dxp_{code}", f"dxn_{code}"]
    # meas keeps only the seven digits it prints, so the samples are read off a fixed grid.
    lines.append("linearize " + " ".join(vectors))
    sampled, held = INPUT_READ_PS // GRID_PS, OUTPUT_READ_PS // GRID_PS
    for code in selections:
        offsets = [f"abs({name}_{code}[{index}])" for index in (sampled, held) for name in ("dxp", "dxn")]
        lines += [f"let gain_code{code} = vod_{code}[{held}] / vid[{sampled}]",
                  f"let summing_code{code} = " + " + ".join(offsets)]
    lines += [f"print {' '.join(names)}", f"print {' '.join(names)} > {GAINS}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_gains(text, codes):
    """Gain of every code from the file the deck wrote, in the order of the codes.

    A summing node that strays from vcmx means that the run is not the
    charge transfer it stands for, so it fails.
    """
    records = spice.read_records(text, TransferError, "transfer gains")
    names = [name for _, name, _ in records]
    expected = [f"{kind}_code{code}" for code in codes for kind in ("gain", "summing")]
    if names != expected:
        raise TransferError(f"the transfer gains hold {', '.join(names)}, expected {', '.join(expected)}")
    values = {name: value for _, name, value in records}
    gains = {}
    for code in codes:
        gain, summing = values[f"gain_code{code}"], values[f"summing_code{code}"]
        if not (math.isfinite(gain) and gain > 0):
            raise TransferError(f"gain_code{code} is {gain!r}, not a positive number")
        if not summing <= SUMMING_LIMIT_V:
            raise TransferError(f"the summing nodes of code {code} stray {summing!r} V from vcmx, "
                                f"more than {SUMMING_LIMIT_V:g} V")
        gains[code] = gain
    return gains


def simulated_gains(network, selections, folder, kit_dir, **options):
    """Run the deck through spice.run_bench at a corner (runs.Corner.run_options) and read its gains."""
    spice.run_bench(deck(network, selections), "transfer", [], folder, kit_dir, TransferError, **options)
    path = Path(folder) / GAINS
    if not path.is_file():
        raise TransferError(f"{path} not found, so the transfer deck wrote no gains")
    return read_gains(path.read_text(), list(selections))


def mim_corner(model, rescap=None):
    """The MIM corner of the kit's model that a corner's res and cap setting selects."""
    if rescap not in MIM_CORNERS:
        raise TransferError(f"res and cap must be high or low, not {rescap!r}")
    return model.corners[MIM_CORNERS[rescap]]


# SETTLE SAMPLES

def output_errors(cycles, gains):
    """Output less the reference gain times the input at every measured code, in LSB of the settle bench.

    Each code is read from its last +Vin and -Vin cycles, differential and
    halved as settle.code_errors reads them.
    """
    errors = {}
    for code in dict.fromkeys(cycle.code for cycle in cycles):
        if code not in gains:
            raise TransferError(f"the settle samples measure code {code}, which the reference has no gain for")
        block = [cycle for cycle in cycles if cycle.code == code]
        if len(block) < settle.MEASURED_CYCLES:
            raise TransferError(f"the settle samples hold {len(block)} cycle of code {code}, "
                                f"fewer than {settle.MEASURED_CYCLES}")
        plus, minus = block[-settle.MEASURED_CYCLES:]
        if not plus.input_v > 0 > minus.input_v:
            raise TransferError(f"cycles {plus.cycle} and {minus.cycle} (code {code}) do not take +Vin and then -Vin")
        output = (plus.output_v - minus.output_v) / 2
        input_v = (plus.input_v - minus.input_v) / 2
        errors[code] = (output - gains[code] * input_v) / settle.LSB_V
    if not errors:
        raise TransferError("the settle samples hold no cycle")
    return errors
