import json
import re
from dataclasses import dataclass
from pathlib import Path

from .caps import KitError
from .chains import _NUMBER, _default_statements
from .layout import array as drawn

NODES = ("xp", "xn")
OTA_INPUTS = {"xp": "inn", "xn": "inp"}  # vga_fine drives the pair's inn from xp
VIEW_VERSION = 1

# The OTA's gate wiring on each input, held against the drawn OTA by a test
OTA_INPUT_WIRING_F = 50e-15

# The stage route from the array's summing-node bus to the pair's gates is
# not drawn yet. It is taken as this length of met4 track over a met3 shield,
# about the array's height and half the OTA's height.
ROUTE_UM = 300.0

# COEFFICIENTS OF THE SUMMING-NODE METAL
# Magic's own fringe shielding and halo lower the perimeter terms, so these
# products overstate the wiring, which keeps beta on the safe side.
COEFFICIENTS = {
    "area": ("defaultareacap", ("allm4", "metal4")),                          # aF/um^2 to substrate
    "perimeter": ("defaultperimeter", ("allm4", "metal4")),                   # aF/um to substrate
    "overlap": ("defaultoverlap", ("allm4", "metal4", "allm3", "metal3")),    # aF/um^2 onto met3
    "side_overlap": ("defaultsideoverlap", ("allm4", "metal4", "allm3", "metal3")),  # aF/um onto met3
    "sidewall": ("defaultsidewall", ("allm4", "metal4")),                     # aF/um at its own spacing
}


class SummingError(ValueError):
    pass


@dataclass(frozen=True)
class Metal4:
    area: float                    # aF/um^2
    perimeter: float               # aF/um
    overlap: float                 # aF/um^2
    side_overlap: float            # aF/um
    sidewall: float                # aF/um
    sidewall_um: float             # spacing of the sidewall figure
    source: str


def read_coefficients(path):
    """met4 coefficients of the ngspice extract style of a Magic tech file, default variant."""
    statements = _default_statements(path)
    values = {}
    for name, (keyword, head) in COEFFICIENTS.items():
        lines = [words for words in statements if words[0] == keyword and tuple(words[1:1 + len(head)]) == head]
        if len(lines) != 1:
            raise KitError(f"expected one '{keyword} {' '.join(head)}' line in {path}, found {len(lines)}")
        rest = lines[0][1 + len(head):]
        count = 2 if keyword == "defaultsidewall" else 1
        if len(rest) != count or not all(_NUMBER.match(word) and float(word) > 0 for word in rest):
            raise KitError(f"unparsed {keyword} line in {path}: {' '.join(lines[0])}")
        values[name] = float(rest[0])
        if count == 2:
            values["sidewall_um"] = float(rest[1])
    return Metal4(**values, source=str(path))


# DRAWN ARRAY

def track_lengths(size):
    """Length of one summing-node track over the met3 shield, and the run beside the other node's track."""
    pitch, unit = drawn.PITCH_Y, drawn.UNIT
    bottom, top = -pitch, size * pitch
    plane_top = top + unit + drawn.PLATE + drawn.BAND
    over_shield = plane_top - (bottom + unit / 2)
    beside = (top + unit / 2) - (bottom + unit / 2)
    return over_shield, beside


def array_wiring(array, coefficients, size=15):
    """Wiring capacitance of one summing node of the drawn array, in F, by part.

    Every part is taken from the generator's geometry. The top plate of each
    unit on the node lies over its own bottom plate outside the MIM, the
    stubs run over the field, and the channel tracks over the vss shield.
    """
    c = coefficients
    branches = sum(len(element.branches) for element in array.elements)
    side = drawn.UNIT - 2 * drawn.TOP_INSET
    top_plate = side * side * c.overlap + 4 * side * c.side_overlap

    # stub, past the top plate: a 0.6 um drop and a run in the row gap to the track
    width = 0.6
    drop = drawn.TOP_INSET - drawn.STUB_BAND[0]
    run = drawn.TRACK_XP[0] - (drawn.UNIT - drawn.TOP_INSET)
    stub = (drop + run) * width * c.area + 2 * (drop + run) * c.perimeter

    track_width = drawn.TRACK_XP[1] - drawn.TRACK_XP[0]
    over_shield, beside = track_lengths(size)
    per_um = track_width * c.overlap + 2 * c.side_overlap
    tracks = size * over_shield * per_um

    # The sidewall figure is taken at its own spacing for the wider gap too.
    gap = drawn.TRACK_XN[0] - drawn.TRACK_XP[1]
    if gap < c.sidewall_um:
        raise SummingError(f"the summing-node tracks are {gap:.3f} um apart, closer than the kit's "
                           f"{c.sidewall_um:g} um sidewall spacing")
    coupling = (size - 1) * beside * c.sidewall

    bus_length = (size - 1) * drawn.PITCH_X + track_width
    bus = bus_length * 1.0 * c.area + 2 * bus_length * c.perimeter
    parts = {"top_plates": branches * top_plate, "stubs": branches * stub, "tracks": tracks, "bus": bus,
             "other_node": coupling}
    return {name: value * 1e-18 for name, value in parts.items()}


def route_wiring(coefficients, length_um=ROUTE_UM):
    c = coefficients
    width = drawn.TRACK_XP[1] - drawn.TRACK_XP[0]
    return length_um * (width * c.overlap + 2 * c.side_overlap) * 1e-18


@dataclass(frozen=True)
class Node:
    """Wiring capacitance of one summing node, in F, without the MIM units and the pair's gate."""
    ground: float                  # to every net but the other summing node
    other_node: float              # to the other summing node
    source: str                    # model or extracted

    @property
    def total(self):
        return self.ground + self.other_node

    @property
    def differential(self):
        """The load of the node in the differential half circuit, where the other node moves the other way."""
        return self.ground + 2 * self.other_node


def model(array, coefficients, size=15):
    parts = array_wiring(array, coefficients, size)
    other = parts.pop("other_node")
    ground = sum(parts.values()) + OTA_INPUT_WIRING_F + route_wiring(coefficients)
    return Node(ground, other, "model")


# EXTRACTED CELLS

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value_of(text):
    match = _VALUE.match(text)
    if not match or match.group(2).lower() not in _SCALE:
        raise SummingError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def subcircuit(text, cell):
    """(ports, cards) of one subcircuit of a netlist."""
    lines, inside, ports, cards = [], False, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if inside and lines:
                lines[-1] += " " + " ".join(words)[1:]
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or ports is not None:
                raise SummingError(f"{cell} is defined twice")
            inside = True
            lines = [line]
            continue
        if inside:
            if head == ".ends":
                inside = False
                ports, cards = lines[0].split()[2:], lines[1:]
                continue
            lines.append(line)
    if ports is None:
        raise SummingError(f"the netlist holds no complete subcircuit {cell}")
    return ports, cards


def wiring_to(text, cell, net):
    """Capacitance of every capacitor card of a cell on one net, by the net at its other end."""
    ports, lines = subcircuit(text, cell)
    if net not in ports:
        raise SummingError(f"{net} is no port of {cell}")
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise SummingError(f"unparsed capacitor card in {cell}: {line.strip()}")
        first, second, value = words[1], words[2], value_of(words[3])
        if first == second:
            continue
        if net in (first, second):
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    return found


def extracted(caps_text, ota_text):
    """Both summing nodes from the extracted vga_caps and vga_ota, each with the OTA input it drives."""
    nodes = {}
    for node in NODES:
        array = wiring_to(caps_text, "vga_caps", node)
        ota = wiring_to(ota_text, "vga_ota", OTA_INPUTS[node])
        other = [name for name in NODES if name != node][0]
        other_node = array.pop(other, 0.0)
        ota_other = ota.pop(OTA_INPUTS[other], 0.0)
        nodes[node] = {"array": array, "ota": ota, "other_node_f": other_node + ota_other,
                       "ground_f": sum(array.values()) + sum(ota.values())}
    return nodes


# VIEW

def view(nodes, sources):
    """The committed view of the extracted summing nodes."""
    rows = {}
    for node in NODES:
        row = nodes[node]
        rows[node] = {"ground_ff": round(row["ground_f"] * 1e15, 3),
                      "other_node_ff": round(row["other_node_f"] * 1e15, 3),
                      "array_ff": round(sum(row["array"].values()) * 1e15, 3),
                      "ota_input_ff": round(sum(row["ota"].values()) * 1e15, 3)}
    return {"version": VIEW_VERSION, "generator": "clindb summing", "cells": sources, "nodes": rows}


def write_view(path, nodes, sources):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(view(nodes, sources), indent=2) + "\n")
    return path


def read_view(path):
    """The extracted summing nodes of a view as Node, the worse of the two halves."""
    try:
        data = json.loads(Path(path).read_text())
        if data.get("version") != VIEW_VERSION:
            raise SummingError(f"{path} is not a view of version {VIEW_VERSION}")
        rows = [data["nodes"][node] for node in NODES]
        pairs = [(float(row["ground_ff"]), float(row["other_node_ff"])) for row in rows]
    except OSError as error:
        raise SummingError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SummingError(f"{path} cannot be read: {error}") from None
    for ground, other in pairs:
        if not (ground > 0 and other >= 0):
            raise SummingError(f"{path} gives a summing node of {ground} fF and {other} fF")
    ground, other = max(pairs, key=lambda pair: pair[0] + 2 * pair[1])
    return Node(ground * 1e-15, other * 1e-15, "extracted")

