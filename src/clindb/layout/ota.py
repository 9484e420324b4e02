import math
import re
from dataclasses import dataclass

from .. import spice
from .rows import TRUNK_WIDTH, Instance, LayoutError, Row, RowCell, grid

CELL = "vga_ota"
PORTS = ("inp", "inn", "outp", "outn", "vcmfb", "vbcm", "ibias", "vdd", "vss")

# ROWS
# Pairs are interleaved A B B A, singles follow. The input pair has a dummy at
# each end, with every terminal on vss.
ROWS = (
    ("pair", "nfet", ("inp", "inn"), ()),
    ("cascode_n", "nfet", ("casnp", "casnn"), ()),
    ("tail", "nfet", ("tail",), ("ref", "sinkr", "sinkp", "sinkc", "biasn")),
    ("load", "pfet", ("loadp", "loadn"), ("repl", "refp", "srcn")),
    ("cascode_p", "pfet", ("caspp", "caspn"), ("repc", "biasp")),
)
DUMMIES = {"pair"}
MAX_ROW = 22                       # devices in one row before it folds

# MIM (um)
CAP_CLEAR = 3.0                    # MIM plate to the rows and to the vdd trunk
CAP_PLATE = 0.14                   # met3 around capm
CAP_TOP_INSET = 0.2                # met4 inside capm
CAP_VIA_PITCH = 1.0


@dataclass
class Cap:
    name: str
    top: str
    bottom: str
    w: float
    l: float


# NETLIST

_SIZE = re.compile(r"^(w|l)=([0-9.eE+-]+)$")


def read_netlist(text):
    instances, caps = [], []
    inside = False
    for card in spice.cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != CELL:
                raise LayoutError(f"the netlist holds subcircuit {words[1]}, not {CELL}")
            if tuple(words[2:]) != PORTS:
                raise LayoutError(f"{CELL} has ports {' '.join(words[2:])}, not {' '.join(PORTS)}")
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            raise LayoutError(f"unexpected line in the {CELL} netlist: {card}")
        sizes = {}
        for word in words[1:]:
            match = _SIZE.match(word.lower())
            if match:
                sizes[match.group(1)] = float(match.group(2))
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 3:
            raise LayoutError(f"{words[0]} has no nets and model")
        model = nets.pop()
        if set(sizes) != {"w", "l"}:
            raise LayoutError(f"{words[0]} has no w and l")
        if model.endswith("cap_mim_m3_1") and len(nets) == 2:
            caps.append(Cap(words[0], nets[0], nets[1], sizes["w"], sizes["l"]))
            continue
        kind = next((kind for kind in ("nfet", "pfet") if model == f"sky130_fd_pr__{kind}_g5v0d10v5"), None)
        if kind is None or len(nets) != 4:
            raise LayoutError(f"{words[0]} is a {model} with {len(nets)} nets, which the generator does not draw")
        bulk = "vss" if kind == "nfet" else "vdd"
        if nets[3] != bulk:
            raise LayoutError(f"{words[0]} has its bulk on {nets[3]}, not on {bulk}")
        role = re.sub(r"_\d+$", "", words[0][1:])
        instances.append(Instance(words[0], role, kind, nets[0], nets[1], nets[2], sizes["w"], sizes["l"]))
    if not instances:
        raise LayoutError(f"no transistors in the {CELL} netlist")
    return instances, caps


# ROW PLAN

def interleave(first, second):
    order = []
    for index in range(max(len(first), len(second))):
        pair = [first[index] if index < len(first) else None, second[index] if index < len(second) else None]
        if index % 2:
            pair.reverse()
        order += [device for device in pair if device is not None]
    return order


def fold(devices, limit):
    count = math.ceil(len(devices) / limit)
    size = math.ceil(len(devices) / count)
    return [devices[start:start + size] for start in range(0, len(devices), size)]


def plan_rows(instances):
    by_role = {}
    for instance in instances:
        by_role.setdefault(instance.role, []).append(instance)
    rows, placed = [], set()
    for name, kind, pairs, singles in ROWS:
        groups = [by_role.get(role, []) for role in pairs]
        devices = interleave(*groups) if len(groups) == 2 else [device for group in groups for device in group]
        for role in singles:
            devices += by_role.get(role, [])
        if not devices:
            raise LayoutError(f"row {name} has no devices")
        for device in devices:
            if device.kind != kind:
                raise LayoutError(f"{device.name} is an {device.kind} in the {kind} row {name}")
        placed.update(device.role for device in devices)
        if name in DUMMIES:
            model = devices[0]
            dummy = [Instance(f"dummy_{side}", "dummy", kind, "vss", "vss", "vss", model.w, model.l)
                     for side in ("left", "right")]
            devices = [dummy[0], *devices, dummy[1]]
        parts = fold(devices, MAX_ROW)
        for index, part in enumerate(parts):
            rows.append(Row(name if len(parts) == 1 else f"{name}_{index + 1}", kind, part))
    left = sorted(set(by_role) - placed)
    if left:
        raise LayoutError(f"no row for {', '.join(left)}")
    return rows


# LAYOUT

class OtaLayout(RowCell):
    def __init__(self, netlist_text, device_folder):
        self.instances, self.caps = read_netlist(netlist_text)
        if len(self.caps) != 1 or (self.caps[0].top, self.caps[0].bottom) != ("vbcm", "vdd"):
            raise LayoutError("the generator draws one MIM from vbcm (top) to vdd")
        super().__init__(CELL, PORTS, plan_rows(self.instances), device_folder)

    def draw_extras(self, top):
        return [self.draw_cap(self.trunks["vdd"] + TRUNK_WIDTH / 2 + CAP_CLEAR, top + CAP_CLEAR)]

    # MIM
    def draw_cap(self, x_left, y_bottom):
        cap = self.caps[0]
        x0, y0 = grid(x_left + CAP_PLATE), grid(y_bottom + CAP_PLATE)
        x1, y1 = x0 + cap.w, y0 + cap.l
        self.rect("capm", x0, y0, x1, y1)
        self.rect("met3", x0 - CAP_PLATE, y0 - CAP_PLATE, x1 + CAP_PLATE, y1 + CAP_PLATE)
        self.rect("met4", x0 + CAP_TOP_INSET, y0 + CAP_TOP_INSET, x1 - CAP_TOP_INSET, y1 - CAP_TOP_INSET)
        count = int((cap.w - 2 * CAP_TOP_INSET - 0.6) // CAP_VIA_PITCH) + 1
        start = (cap.w - (count - 1) * CAP_VIA_PITCH) / 2
        for i in range(count):
            for j in range(count):
                cx, cy = grid(x0 + start + i * CAP_VIA_PITCH), grid(y0 + start + j * CAP_VIA_PITCH)
                self.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)

        # bottom plate to the vdd trunk on met3, top plate to the vbcm trunk on met4
        vdd = self.trunks[cap.bottom]
        middle = grid((y0 + y1) / 2)
        self.rect("met3", vdd, middle - 2.0, x0, middle + 2.0)
        self.reach(cap.bottom, middle)
        vbcm = self.trunks[cap.top]
        self.rect("met4", vbcm - 0.3, middle - 0.3, x0 + 2.0, middle + 0.3)
        self.via3(vbcm, middle)
        self.reach(cap.top, middle)
        return x1 + CAP_PLATE, y1 + CAP_PLATE

