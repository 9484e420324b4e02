import math
import re
from pathlib import Path

from .. import spice
from .mosfets import generate
from .rows import Instance, LayoutError, Row, RowCell

SWITCH_PORTS = ("a", "b", "on", "off", "vdd", "vss")
INVERTER_PORTS = ("in", "out", "vdd", "vss")
CELL_PREFIXES = ("vga_sw_", "vga_inv_")
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}

# A run of the codes bench grows faster than its device count, so no finger
# is drawn wider than this (doc/vga_fine.rst, Finger rule of the drawn switches).
FINGER_UM = 20.0
WIDTH_GRID_UM = 0.005
MAX_FINGERS = 64

_SIZE = re.compile(r"^(w|l)=([0-9.eE+-]+)$")


def fingers(width_um, widest=FINGER_UM):
    """Count and width of the equal fingers of a device, each on the drawing grid."""
    if not (math.isfinite(width_um) and width_um > 0):
        raise LayoutError(f"a device width must be above 0 um, got {width_um}")
    count = max(1, math.ceil(width_um / widest - 1e-9))
    while count <= MAX_FINGERS:
        steps = width_um / count / WIDTH_GRID_UM
        if abs(steps - round(steps)) < 1e-6:
            return count, round(round(steps) * WIDTH_GRID_UM, 4)
        count += 1
    raise LayoutError(f"{width_um:g} um cannot be split into equal fingers on the {WIDTH_GRID_UM:g} um grid")


# CELL NETLISTS

def read_cell(text):
    """Name, ports and (kind, drain, gate, source, w, l) of each transistor of one cell's subcircuit."""
    name, ports, devices = None, None, []
    for card in spice.cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise LayoutError(f"the netlist holds a second subcircuit, {words[1]}")
            name, ports = words[1], tuple(words[2:])
            continue
        if head == ".ends":
            continue
        if name is None or not head.startswith("x"):
            raise LayoutError(f"unexpected line in a cell netlist: {card}")
        nets = [word for word in words[1:] if "=" not in word]
        sizes = {}
        for word in words[1:]:
            match = _SIZE.match(word.lower())
            if match:
                sizes[match.group(1)] = float(match.group(2))
        if len(nets) != 5 or nets[4] not in MODELS or set(sizes) != {"w", "l"}:
            raise LayoutError(f"{words[0]} is not a g5v0d10v5 transistor with w and l")
        kind = MODELS[nets[4]]
        bulk = "vss" if kind == "nfet" else "vdd"
        if nets[3] != bulk:
            raise LayoutError(f"{words[0]} has its bulk on {nets[3]}, not on {bulk}")
        devices.append((kind, nets[0], nets[1], nets[2], sizes["w"], sizes["l"]))
    if name is None or not devices:
        raise LayoutError("no cell subcircuit with transistors in the netlist")
    return name, ports, devices


def stage_cells(text):
    """Names of the switch and inverter cells that the netlist of vga_fine instantiates, in order."""
    names = []
    for card in spice.cards(text):
        words = card.split()
        if words[0].lower().startswith("x") and words[-1].startswith(CELL_PREFIXES) and words[-1] not in names:
            names.append(words[-1])
    if not names:
        raise LayoutError("the netlist instantiates no switch or inverter cell")
    return names


def plan_rows(devices):
    """One NMOS and one PMOS row, each device split into equal fingers."""
    rows = []
    for kind in ("nfet", "pfet"):
        fingers_of_kind = []
        for index, (_, drain, gate, source, width, length) in enumerate(d for d in devices if d[0] == kind):
            count, finger = fingers(width)
            fingers_of_kind += [Instance(f"{kind}{index}_{number}", kind, kind, drain, gate, source, finger, length)
                                for number in range(count)]
        if not fingers_of_kind:
            raise LayoutError(f"the cell has no {kind}")
        rows.append(Row(kind, kind, fingers_of_kind))
    return rows


class CellLayout(RowCell):
    """A switch or inverter cell from its schematic."""

    def __init__(self, netlist_text, device_folder):
        name, ports, devices = read_cell(netlist_text)
        if ports not in (SWITCH_PORTS, INVERTER_PORTS):
            raise LayoutError(f"{name} has ports {' '.join(ports)}, which is neither a switch nor an inverter")
        self.devices = devices
        super().__init__(name, ports, plan_rows(devices), device_folder)


def draw(netlists, device_folder, gds_folder):
    """GDS of every cell, its Magic devices drawn in one batch; returns (name, path, layout) of each."""
    cells = [CellLayout(Path(path).read_text(), device_folder) for path in netlists]
    paths = generate({device.mosfet for cell in cells for row in cell.rows for device in row.devices}, device_folder)
    drawn = []
    for cell in cells:
        cell.device_paths = paths
        cell.build()
        path = cell.write(Path(gds_folder) / f"{cell.top.name}.gds")
        drawn.append((cell.top.name, path, cell))
    return drawn
