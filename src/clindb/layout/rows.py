from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layers import DRAWN, PIN
from .mosfets import Mosfet, generate, terminals

GRID = 0.005
TAP_REACH = 14.0                   # p-diffusion to the nearest n-tap, under the 15 um of rule LU.3

# GEOMETRY (um)
DEVICE_GAP = 0.6                   # diffusion to diffusion in a row
RING_WIDTH = 0.6
RING_CLEAR = 1.0                   # ring tap to the nearest diffusion across the row
IMPLANT_ENCLOSURE = 0.13           # psdm or nsdm around the ring tap
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.9
CHANNEL_CLEAR = 0.8                # ring to the nearest track, and track to the devices
ROW_GAP = 1.2                      # between the rings of two rows
WELL_ENCLOSURE = 1.0               # nwell around the n-tap rings
WELL_CLEAR = 3.0                   # nwell to the nmos rings
TRUNK_WIDTH = 1.0
TRUNK_PITCH = 2.2
TRUNK_CLEAR = 2.0                  # last trunk to the row rings
OUTER_CLEAR = 3.0                  # outer ring to everything inside it
HVI_ENCLOSURE = 1.0
STRIPE_WIDTH = 0.6                 # n-tap column between pmos devices
STRIPE_CLEAR = 0.6                 # stripe to diffusion
JOG_WIDTH = 0.23
LABEL_SIZE = 0.6


class LayoutError(RuntimeError):
    pass


def grid(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass
class Instance:
    name: str
    role: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def mosfet(self):
        return Mosfet(self.kind, self.w, self.l)


@dataclass
class Row:
    name: str
    kind: str
    devices: list
    x: list = field(default_factory=list)          # diffusion left edge of each device
    stripes: list = field(default_factory=list)    # left edge of each n-tap column
    y: float = 0.0                                  # diffusion bottom of every device
    bottom_nets: list = field(default_factory=list)
    top_nets: list = field(default_factory=list)
    inner: tuple = ()                               # hole of the ring
    outer: tuple = ()


class RowCell:
    """Rows of one-finger transistors, each row in its own tap ring, met3 trunks at the left and an outer p-tap ring."""

    def __init__(self, cell, ports, rows, device_folder):
        self.ports = tuple(ports)
        self.rows = rows
        self.device_folder = Path(device_folder)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.layers = {name: self.layout.layer(*number) for name, number in DRAWN.items()}
        self.pins = {name: self.layout.layer(DRAWN[name][0], PIN) for name in ("met3",)}
        self.cells = {}
        self.terminals = {}
        self.trunks = {}
        self.spans = {}
        self.device_paths = None               # Magic's GDS of each device, where drawn beforehand

    # PRIMITIVES
    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(box)

    def via(self, layer, cx, cy, size, below, above, enclosure):
        half = size / 2
        self.rect(layer, cx - half, cy - half, cx + half, cy + half)
        pad = half + enclosure
        for metal in (below, above):
            self.rect(metal, cx - pad, cy - pad, cx + pad, cy + pad)

    def via1(self, cx, cy):
        self.via("via1", cx, cy, 0.15, "met1", "met2", 0.085)

    def via2(self, cx, cy):
        self.via("via2", cx, cy, 0.2, "met2", "met3", 0.085)

    def via3(self, cx, cy):
        self.via("via3", cx, cy, 0.2, "met3", "met4", 0.09)

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    # DEVICES
    def load_devices(self):
        mosfets = {instance.mosfet for row in self.rows for instance in row.devices}
        paths = self.device_paths
        if paths is None or not mosfets <= set(paths):
            paths = generate(mosfets, self.device_folder)
        for mosfet in sorted(mosfets, key=lambda device: device.cell):
            path = paths[mosfet]
            source = db.Layout()
            source.read(str(path))
            if source.cell(mosfet.cell) is None:
                raise LayoutError(f"{path} holds no cell {mosfet.cell}")
            self.terminals[mosfet] = terminals(source, source.cell(mosfet.cell))
            target = self.layout.create_cell(mosfet.cell)
            target.copy_tree(source.cell(mosfet.cell))
            self.cells[mosfet] = target

    # ROW GEOMETRY
    def measure(self, row):
        # Tall pmos devices are far from the ring, so n-tap columns split the
        # row wherever a diffusion would end more than TAP_REACH from a tap.
        x = 0.0
        tap = -RING_CLEAR
        row.x, row.stripes = [], []
        for instance in row.devices:
            width = self.terminals[instance.mosfet].diff.width()
            if row.kind == "pfet" and x + width - tap > TAP_REACH and row.x:
                stripe = x - DEVICE_GAP + STRIPE_CLEAR
                row.stripes.append(grid(stripe))
                tap = stripe + STRIPE_WIDTH
                x = tap + STRIPE_CLEAR
            row.x.append(grid(x))
            x += width + DEVICE_GAP
        for instance in row.devices:
            for net in (instance.drain, instance.source):
                if net not in row.bottom_nets:
                    row.bottom_nets.append(net)
            if instance.gate not in row.top_nets:
                row.top_nets.append(instance.gate)

    def gate_top(self, row):
        return max(self.terminals[instance.mosfet].gate.top - self.terminals[instance.mosfet].diff.bottom
                   for instance in row.devices)

    def height(self, row):
        below = 2 * CHANNEL_CLEAR + len(row.bottom_nets) * TRACK_PITCH
        above = self.gate_top(row) + 2 * CHANNEL_CLEAR + len(row.top_nets) * TRACK_PITCH
        return below, above

    def bottom_track(self, row, net):
        index = row.bottom_nets.index(net)
        return row.y - CHANNEL_CLEAR - TRACK_PITCH / 2 - index * TRACK_PITCH

    def top_track(self, row, net):
        index = row.top_nets.index(net)
        return row.y + self.gate_top(row) + CHANNEL_CLEAR + TRACK_PITCH / 2 + index * TRACK_PITCH

    def place_rows(self, x_left, y_bottom):
        y = y_bottom
        previous = None
        for row in self.rows:
            self.measure(row)
            below, above = self.height(row)
            if previous is not None and previous.kind != row.kind:
                y += WELL_CLEAR + WELL_ENCLOSURE
            row.y = grid(y + RING_WIDTH + below)
            last = row.devices[-1]
            width = row.x[-1] + self.terminals[last.mosfet].diff.width()
            inner = (x_left, row.y - below, x_left + RING_CLEAR * 2 + width, row.y + above)
            row.x = [grid(x_left + RING_CLEAR + x) for x in row.x]
            row.stripes = [grid(x_left + RING_CLEAR + x) for x in row.stripes]
            row.inner = tuple(grid(value) for value in inner)
            row.outer = (row.inner[0] - RING_WIDTH, row.inner[1] - RING_WIDTH,
                         row.inner[2] + RING_WIDTH, row.inner[3] + RING_WIDTH)
            y = row.outer[3] + ROW_GAP
            previous = row

    # DRAWING A ROW
    def draw_row(self, row):
        implants = ("nsdm", "hvntm") if row.kind == "nfet" else ("psdm",)
        fills = [{name: db.DBox() for name in implants}]
        stripes = list(row.stripes)
        for instance, x in zip(row.devices, row.x):
            if stripes and x > stripes[0]:
                stripes.pop(0)
                fills.append({name: db.DBox() for name in implants})
            mosfet = instance.mosfet
            pins = self.terminals[mosfet]
            shift = db.DVector(grid(x - pins.diff.left), grid(row.y - pins.diff.bottom))
            self.top.insert(db.DCellInstArray(self.cells[mosfet].cell_index(), db.DTrans(shift)))
            for name in implants:
                index = self.layout.find_layer(*DRAWN[name])
                region = db.Region(self.cells[mosfet].begin_shapes_rec(index))
                if not region.is_empty():
                    fills[-1][name] += region.bbox().to_dtype(self.layout.dbu).moved(shift)

            # drain and source leave downwards, the gate upwards
            for strip, net in ((pins.left, instance.drain), (pins.right, instance.source)):
                cx = grid(strip.center().x + shift.x)
                y = self.bottom_track(row, net)
                self.rect("met1", cx - JOG_WIDTH / 2, y, cx + JOG_WIDTH / 2, strip.bottom + shift.y + 0.1)
                self.via1(cx, y)
            cx = grid(pins.gate.center().x + shift.x)
            y = self.top_track(row, instance.gate)
            self.rect("met1", cx - JOG_WIDTH / 2, pins.gate.top + shift.y - 0.1, cx + JOG_WIDTH / 2, y)
            self.via1(cx, y)

        for segment in fills:
            for name, box in segment.items():
                if not box.empty():
                    self.rect(name, box.left, box.bottom, box.right, box.top)
        for x in row.stripes:
            self.stripe(x, row.inner[1], row.inner[3])

        last = row.x[-1] + self.terminals[row.devices[-1].mosfet].diff.width()
        for net in row.bottom_nets:
            self.track(net, self.bottom_track(row, net), last)
        for net in row.top_nets:
            self.track(net, self.top_track(row, net), last)

        supply = "vss" if row.kind == "nfet" else "vdd"
        self.ring(row.outer, "psdm" if row.kind == "nfet" else "nsdm")
        for y in (row.outer[1] + RING_WIDTH / 2, row.outer[3] - RING_WIDTH / 2):
            self.tie(supply, row.outer[0] + RING_WIDTH / 2, y)

    def track(self, net, y, right):
        x = self.trunks[net]
        self.rect("met2", x - 0.25, y - TRACK_WIDTH / 2, right + 0.25, y + TRACK_WIDTH / 2)
        self.via2(x, y)
        self.reach(net, y)

    def tie(self, net, x, y):
        self.via1(x, y)
        self.rect("met2", self.trunks[net] - 0.25, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
        self.via2(self.trunks[net], y)
        self.reach(net, y)

    # RINGS
    def ring(self, outer, implant):
        x0, y0, x1, y1 = outer
        w = RING_WIDTH
        sides = ((x0, y0, x1, y0 + w, True), (x0, y1 - w, x1, y1, True),
                 (x0, y0 + w, x0 + w, y1 - w, False), (x1 - w, y0 + w, x1, y1 - w, False))
        for left, bottom, right, top, horizontal in sides:
            for layer in ("tap", "li", "met1"):
                self.rect(layer, left, bottom, right, top)
            self.rect(implant, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
                      right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
            for layer, pitch in (("licon", 0.51), ("mcon", 0.5)):
                length = (right - left) if horizontal else (top - bottom)
                count = int((length - 0.4) // pitch)
                start = (length - (count - 1) * pitch) / 2
                for index in range(count):
                    if horizontal:
                        cx, cy = left + start + index * pitch, (bottom + top) / 2
                    else:
                        cx, cy = (left + right) / 2, bottom + start + index * pitch
                    self.rect(layer, grid(cx) - 0.085, grid(cy) - 0.085, grid(cx) + 0.085, grid(cy) + 0.085)

    def stripe(self, x, bottom, top):
        self.rect("tap", x, bottom, x + STRIPE_WIDTH, top)
        self.rect("li", x, bottom, x + STRIPE_WIDTH, top)
        self.rect("nsdm", x - IMPLANT_ENCLOSURE, bottom, x + STRIPE_WIDTH + IMPLANT_ENCLOSURE, top)
        count = int((top - bottom - 0.4) // 0.51)
        start = (top - bottom - (count - 1) * 0.51) / 2
        cx = grid(x + STRIPE_WIDTH / 2)
        for index in range(count):
            cy = grid(bottom + start + index * 0.51)
            self.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


    # BUILD
    def draw_extras(self, top):
        """Anything drawn above the rows, as (right, top) of each part."""
        return []

    def build(self):
        self.load_devices()
        nets = []
        for row in self.rows:
            for instance in row.devices:
                for net in (instance.drain, instance.gate, instance.source):
                    if net not in nets:
                        nets.append(net)
        for net in ("vdd", "vss"):
            if net not in nets:
                nets.append(net)
        order = [net for net in self.ports if net not in ("vss", "vdd")]
        order += [net for net in nets if net not in self.ports] + ["vss", "vdd"]
        x_first = OUTER_CLEAR + RING_WIDTH + TRUNK_WIDTH / 2
        self.trunks = {net: grid(x_first + index * TRUNK_PITCH) for index, net in enumerate(order)}
        x_rows = grid(self.trunks["vdd"] + TRUNK_WIDTH / 2 + TRUNK_CLEAR + RING_WIDTH)

        self.place_rows(x_rows, OUTER_CLEAR + RING_WIDTH)
        for row in self.rows:
            self.draw_row(row)

        # one nwell over every pmos row, each row's part grown from its ring
        wells = [(row.outer[0] - WELL_ENCLOSURE, row.outer[1] - WELL_ENCLOSURE,
                  row.outer[2] + WELL_ENCLOSURE, row.outer[3] + WELL_ENCLOSURE)
                 for row in self.rows if row.kind == "pfet"]
        for well in wells:
            self.rect("nwell", *well)
        top = max([row.outer[3] for row in self.rows] + [well[3] for well in wells])
        extras = self.draw_extras(top)

        # trunks, labelled at their upper end where they are ports
        self.reach("vss", RING_WIDTH / 2)
        for net, x in self.trunks.items():
            if net not in self.spans:
                raise LayoutError(f"net {net} has no track")
            low, high = self.spans[net]
            if net in self.ports:
                high += 2.0
            self.rect("met3", x - TRUNK_WIDTH / 2, low - 0.5, x + TRUNK_WIDTH / 2, high + 0.5)
            if net in self.ports:
                self.label(net, x, high)

        x_right = max([row.outer[2] for row in self.rows] + [right for right, _ in extras]
                      + [well[2] for well in wells])
        outer = (0.0, 0.0, grid(x_right + OUTER_CLEAR + RING_WIDTH),
                 grid(max([top] + [height for _, height in extras]) + OUTER_CLEAR + RING_WIDTH))
        self.draw_outer_ring(outer)
        self.rect("hvi", outer[0] - HVI_ENCLOSURE, outer[1] - HVI_ENCLOSURE,
                  outer[2] + HVI_ENCLOSURE, outer[3] + HVI_ENCLOSURE)
        self.merge()
        return self

    def draw_outer_ring(self, outer):
        self.ring(outer, "psdm")
        x, y = self.trunks["vss"], outer[1] + RING_WIDTH / 2
        self.via1(x, y)
        self.via2(x, y)

    def label(self, net, x, y):
        half = LABEL_SIZE / 2
        self.top.shapes(self.pins["met3"]).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.pins["met3"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def merge(self):
        for name, index in self.layers.items():
            if name in ("licon", "mcon", "via1", "via2", "via3", "capm"):
                continue
            shapes = self.top.shapes(index)
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)

    def device_count(self):
        return sum(len(row.devices) for row in self.rows)

    def size(self):
        box = self.top.dbbox()
        return box.width(), box.height()

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
