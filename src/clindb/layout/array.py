from pathlib import Path

import klayout.db as db

from ..caps import HALVES
from .layers import DRAWN, pin
from .placement import Placement, Site

LAYERS = {name: DRAWN[name] for name in ("tap", "psdm", "licon", "li", "mcon", "met1", "via1", "met2",
                                         "via2", "met3", "via3", "met4", "capm")}
LAYERS.update({f"{metal}_pin": pin(metal) for metal in ("met1", "met3", "met4")})

# UNIT AND PITCH (um)
UNIT = 5.0
PLATE = 0.14                       # met3 enclosure of capm
CLEAR = 1.34                       # capm to unrelated met3
PITCH_X = 9.7
PITCH_Y = 7.2
EXT = (2.2, 2.8, 5.64)             # bottom-plate tab above the plate: x0, x1, top
TAB_VIA_Y = 5.3
TOP_INSET = 0.2                    # met4 top plate inside capm, keeps 0.4 um to the chain strap
STUB_BAND = (-1.0, -0.4)           # summing-node stubs in the row gap below the plate
TRACK_WIDTH = 0.26
TRACK_PITCH = 0.46
TRACK_FIRST = 0.03
TRACK_SLOTS = 10
SHIELD = (UNIT + CLEAR, PITCH_X - CLEAR)
TRACK_XP = (SHIELD[0] + 0.1, SHIELD[0] + 0.7)
TRACK_XN = (SHIELD[1] - 0.7, SHIELD[1] - 0.1)
BAND = 1.0                         # vss met3 band outside the dummy ring
RING_GAP = 1.0
RING_WIDTH = 0.6
BUS_WIDTH = 0.4
BUS_PITCH = 0.9
BUS_GAP = 1.5
CONNECTOR_GAP = 4.5                # below the xn bus, clear of every summing-node wire


class ArrayLayout:
    def __init__(self, array, size=15, cell="vga_caps"):
        self.array = array
        self.placement = Placement(array, size)
        self.size = size
        self.start_cell(cell, size, size)

    def start_cell(self, cell, columns, rows):
        self.columns = columns
        self.rows = rows
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.slots = {}

    def bottom_nets(self):
        return self.array.bottom_nets()

    # DRAWING PRIMITIVES
    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, layer, cx, cy, size, below=None, above=None, enclosure=0.085):
        half = size / 2
        self.rect(layer, cx - half, cy - half, cx + half, cy + half)
        pad = half + enclosure
        for metal in (below, above):
            if metal:
                self.rect(metal, cx - pad, cy - pad, cx + pad, cy + pad)

    def via1(self, cx, cy):
        self.via("via1", cx, cy, 0.15, "met1", "met2")

    def via2(self, cx, cy):
        self.via("via2", cx, cy, 0.2, "met2", "met3")

    def via3(self, cx, cy):
        self.via("via3", cx, cy, 0.2, "met3", "met4", enclosure=0.09)

    def label(self, layer, text, x, y, size=0.5):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.top.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def origin(self, column, row):
        return column * PITCH_X, row * PITCH_Y

    # MIM UNIT
    def unit(self, column, row, tab=True):
        x0, y0 = self.origin(column, row)
        self.rect("capm", x0, y0, x0 + UNIT, y0 + UNIT)
        self.rect("met3", x0 - PLATE, y0 - PLATE, x0 + UNIT + PLATE, y0 + UNIT + PLATE)
        if tab:
            self.rect("met3", x0 + EXT[0], y0 + UNIT, x0 + EXT[1], y0 + EXT[2])
        self.rect("met4", x0 + TOP_INSET, y0 + TOP_INSET, x0 + UNIT - TOP_INSET, y0 + UNIT - TOP_INSET)
        count = 11
        step = 0.4
        start = (UNIT - (count - 1) * step) / 2
        for i in range(count):
            for j in range(count):
                self.rect("via3", x0 + start + i * step - 0.1, y0 + start + j * step - 0.1,
                          x0 + start + i * step + 0.1, y0 + start + j * step + 0.1)

    def tab_centre(self, column, row):
        x0, y0 = self.origin(column, row)
        return x0 + (EXT[0] + EXT[1]) / 2, y0 + TAB_VIA_Y + 0.1

    # ACTIVE UNITS
    def draw_units(self):
        for site, unit in self.placement.sites.items():
            self.unit(site.column, site.row)
            x0, y0 = self.origin(site.column, site.row)
            tx, ty = self.tab_centre(site.column, site.row)

            if unit.position == 0:
                self.stub(site, unit.half)
            else:
                below = Site(site.column, site.row - 1)
                if self.placement.sites.get(below) is None or self.placement.sites[below].bottom != unit.top:
                    raise RuntimeError(f"chain {unit.name} is not stacked")

            if unit.position == unit.chain - 1:
                self.via2(tx, ty)
            else:
                self.via3(tx, ty)
                self.rect("met4", x0 + EXT[0], ty - 0.19, x0 + EXT[1], y0 + PITCH_Y + TOP_INSET + 0.3)

    def stub(self, site, half):
        x0, y0 = self.origin(site.column, site.row)
        low, high = y0 + STUB_BAND[0], y0 + STUB_BAND[1]
        if half == "p":
            self.rect("met4", x0 + UNIT - TOP_INSET - 0.6, low, x0 + UNIT - TOP_INSET, y0 + TOP_INSET + 0.3)
            self.rect("met4", x0 + UNIT - TOP_INSET - 0.6, low, x0 + TRACK_XP[1], high)
        else:
            self.rect("met4", x0 + TOP_INSET, low, x0 + TOP_INSET + 0.6, y0 + TOP_INSET + 0.3)
            self.rect("met4", x0 - PITCH_X + TRACK_XN[0], low, x0 + TOP_INSET + 0.6, high)

    # SPARE SITES
    def draw_spares(self):
        for site in self.placement.spares():
            self.unit(site.column, site.row, tab=False)
            x0, y0 = self.origin(site.column, site.row)
            self.rect("met3", x0 + UNIT, y0 + 1.0, x0 + SHIELD[0] + 0.5, y0 + 4.0)
            self.via3(x0 + UNIT + 0.6, y0 + 2.5)
            self.rect("met4", x0 + UNIT - 1.0, y0 + 2.0, x0 + UNIT + 0.69, y0 + 3.0)

    # DUMMY RING
    def ring_sites(self):
        sites = []
        for column in range(-1, self.columns + 1):
            sites += [(column, -1), (column, self.rows)]
        for row in range(0, self.rows):
            sites += [(-1, row), (self.columns, row)]
        return sites

    def draw_dummy_ring(self):
        last = self.size
        for column, row in self.ring_sites():
            self.unit(column, row, tab=False)
            x0, y0 = self.origin(column, row)
            if row == -1:
                cx, cy = x0 + UNIT / 2, y0 - 0.6
            elif row == last:
                cx, cy = x0 + UNIT / 2, y0 + UNIT + 0.6
            elif column == -1:
                cx, cy = x0 - 0.6, y0 + UNIT / 2
            else:
                cx, cy = x0 + UNIT + 0.6, y0 + UNIT / 2
            self.via3(cx, cy)
            self.rect("met4", min(cx - 0.3, x0 + UNIT / 2 - 0.3), min(cy - 0.3, y0 + UNIT / 2 - 0.3),
                      max(cx + 0.3, x0 + UNIT / 2 + 0.3), max(cy + 0.3, y0 + UNIT / 2 + 0.3))
        self.draw_vss_plane()

    def plane_box(self):
        x_low, y_low = self.origin(-1, -1)
        x_high, y_high = self.origin(self.columns, self.rows)
        return (x_low - PLATE - BAND, y_low - PLATE - BAND,
                x_high + UNIT + PLATE + BAND, y_high + UNIT + PLATE + BAND)

    def draw_vss_plane(self):
        x_low, y_low, x_high, y_high = self.plane_box()
        _, y_bottom = self.origin(0, -1)
        _, y_top = self.origin(0, self.rows)
        x_left, _ = self.origin(-1, 0)
        x_right, _ = self.origin(self.columns, 0)
        self.rect("met3", x_low, y_low, x_high, y_bottom + UNIT + PLATE)
        self.rect("met3", x_low, y_top - PLATE, x_high, y_high)
        self.rect("met3", x_low, y_low, x_left + UNIT + PLATE, y_high)
        self.rect("met3", x_right - PLATE, y_low, x_high, y_high)

        # channel shields
        for column in range(-1, self.columns):
            x0, _ = self.origin(column, 0)
            self.rect("met3", x0 + SHIELD[0], y_bottom, x0 + SHIELD[1], y_top + UNIT)

    # GUARD RING
    def ring_box(self):
        x_low, y_low, x_high, y_high = self.plane_box()
        return (x_low - RING_GAP - RING_WIDTH, y_low - RING_GAP - RING_WIDTH,
                x_high + RING_GAP + RING_WIDTH, y_high + RING_GAP + RING_WIDTH)

    def draw_guard_ring(self):
        outer = self.ring_box()
        w = RING_WIDTH
        sides = [
            (outer[0], outer[1], outer[2], outer[1] + w),
            (outer[0], outer[3] - w, outer[2], outer[3]),
            (outer[0], outer[1], outer[0] + w, outer[3]),
            (outer[2] - w, outer[1], outer[2], outer[3]),
        ]
        for side in sides:
            self.rect("tap", *side)
            self.rect("li", *side)
            self.rect("met1", *side)
            self.rect("psdm", side[0] - 0.13, side[1] - 0.13, side[2] + 0.13, side[3] + 0.13)
        self.contacts(outer)

    def contacts(self, outer):
        w = RING_WIDTH
        for layer, size, pitch in (("licon", 0.17, 0.51), ("mcon", 0.17, 0.5)):
            for x0, y0, x1, y1, horizontal in (
                (outer[0] + w, outer[1], outer[2] - w, outer[1] + w, True),
                (outer[0] + w, outer[3] - w, outer[2] - w, outer[3], True),
                (outer[0], outer[1], outer[0] + w, outer[3], False),
                (outer[2] - w, outer[1], outer[2], outer[3], False),
            ):
                length = (x1 - x0) if horizontal else (y1 - y0)
                count = int((length - 0.4) // pitch)
                start = (length - (count - 1) * pitch) / 2
                for i in range(count):
                    if horizontal:
                        cx, cy = x0 + start + i * pitch, (y0 + y1) / 2
                    else:
                        cx, cy = (x0 + x1) / 2, y0 + start + i * pitch
                    self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def tie_guard_ring(self):
        outer = self.ring_box()
        plane = self.plane_box()
        w = RING_WIDTH
        for x_ring, x_plane in ((outer[0], plane[0]), (outer[2] - w, plane[2])):
            for y_ring, y_plane in ((outer[1], plane[1]), (outer[3] - w, plane[3])):
                cx, cy = x_ring + w / 2, y_ring + w / 2
                self.rect("met3", min(x_ring, x_plane), min(y_ring, y_plane),
                          max(x_ring + w, x_plane), max(y_ring + w, y_plane))
                self.rect("met3", min(cx, x_plane - 1.0), min(cy, y_plane - 1.0),
                          max(cx, x_plane + 1.0), max(cy, y_plane + 1.0))
                self.via1(cx, cy)
                self.via2(cx, cy)

    # BOTTOM-PLATE ROUTING
    def assign_slots(self):
        """Tracks of each row, each leaving to the side where no floating chain plate lies above it."""
        self.slots = {}
        for row in range(self.size):
            groups = {}
            for column in range(self.size):
                site = Site(column, row)
                unit = self.placement.sites.get(site)
                if unit and unit.position == unit.chain - 1:
                    side = self.placement.exit_side(site)
                    groups.setdefault((unit.bottom, side), []).append(column)

            lefts = sorted((key for key in groups if key[1] == "left"), key=lambda k: -max(groups[k]))
            rights = sorted((key for key in groups if key[1] == "right"), key=lambda k: min(groups[k]))
            slots = [[key, None] for key in lefts]
            for key in rights:
                for slot in slots:
                    if slot[1] is None and (slot[0] is None or max(groups[slot[0]]) < min(groups[key])):
                        slot[1] = key
                        break
                else:
                    slots.append([None, key])
            if len(slots) > TRACK_SLOTS:
                raise RuntimeError(f"row {row} needs {len(slots)} bottom-plate tracks")
            for index, slot in enumerate(slots):
                for key in slot:
                    if key is not None:
                        self.slots[(row, *key)] = (index, groups[key])
        self.sides = {}
        for (_, net, side) in self.slots:
            self.sides.setdefault(net, set()).add(side)

    def side_nets(self, side):
        return [n for n in self.bottom_nets() if side in self.sides.get(n, ())]

    def bus_x(self, net, side):
        outer = self.ring_box()
        index = self.side_nets(side).index(net)
        if side == "left":
            return outer[0] - BUS_GAP - index * BUS_PITCH
        return outer[2] + BUS_GAP + index * BUS_PITCH

    def track_y(self, row, slot):
        _, y0 = self.origin(0, row)
        return y0 + TRACK_FIRST + slot * TRACK_PITCH + TRACK_WIDTH / 2

    def draw_tracks(self):
        self.assign_slots()
        for (row, net, side), (slot, columns) in self.slots.items():
            y = self.track_y(row, slot)
            bus = self.bus_x(net, side)
            jogs = [self.tab_centre(c, row)[0] for c in columns]
            far = max(jogs) if side == "left" else min(jogs)
            self.rect("met2", bus, y - TRACK_WIDTH / 2, far, y + TRACK_WIDTH / 2)
            self.via2(bus, y)
            for column in columns:
                tx, ty = self.tab_centre(column, row)
                self.via1(tx, ty - 0.45)
                self.rect("met1", tx - 0.07, y, tx + 0.07, ty - 0.45)
                self.rect("met2", tx - 0.185, ty - 0.535, tx + 0.185, ty + 0.185)
                self.via1(tx, y)

    def connector_y(self, net):
        _, y_low, _, _ = self.ring_box()
        both = [n for n in self.bottom_nets() if len(self.sides.get(n, ())) == 2]
        return y_low - CONNECTOR_GAP - both.index(net) * BUS_PITCH

    def draw_buses(self):
        _, y_bottom, _, _ = self.ring_box()
        for net in self.bottom_nets():
            sides = self.sides.get(net, set())
            if not sides:
                raise RuntimeError(f"{net} has no unit")
            low = self.connector_y(net) - 0.2 if len(sides) == 2 else y_bottom
            for side in sorted(sides):
                x = self.bus_x(net, side)
                top = max(self.track_y(row, slot) for (row, n, s), (slot, _) in self.slots.items()
                          if n == net and s == side) + 0.3
                self.rect("met3", x - BUS_WIDTH / 2, low, x + BUS_WIDTH / 2, top)
            if len(sides) == 2:
                y = self.connector_y(net)
                left, right = self.bus_x(net, "left"), self.bus_x(net, "right")
                self.rect("met2", left - 0.185, y - 0.2, right + 0.185, y + 0.2)
                self.via2(left, y)
                self.via2(right, y)
            side = "left" if "left" in sides else "right"
            self.label("met3_pin", net, self.bus_x(net, side), y_bottom + 0.4, size=BUS_WIDTH)

    # SUMMING NODES
    def draw_summing(self):
        x_low, y_low, x_high, y_high = self.ring_box()
        _, y_bottom = self.origin(0, -1)
        _, y_top = self.origin(0, self.size)
        top_bus = (y_high + 1.0, y_high + 2.0)
        bottom_bus = (y_low - 2.0, y_low - 1.0)
        for column in range(0, self.size):
            x0, _ = self.origin(column, 0)
            self.rect("met4", x0 + TRACK_XP[0], y_bottom + UNIT / 2, x0 + TRACK_XP[1], top_bus[1])
        for column in range(-1, self.size - 1):
            x0, _ = self.origin(column, 0)
            self.rect("met4", x0 + TRACK_XN[0], bottom_bus[0], x0 + TRACK_XN[1], y_top + UNIT / 2)
        x_first, _ = self.origin(0, 0)
        x_last, _ = self.origin(self.size - 1, 0)
        self.rect("met4", x_first + TRACK_XP[0], top_bus[0], x_last + TRACK_XP[1], top_bus[1])
        x_first, _ = self.origin(-1, 0)
        x_last, _ = self.origin(self.size - 2, 0)
        self.rect("met4", x_first + TRACK_XN[0], bottom_bus[0], x_last + TRACK_XN[1], bottom_bus[1])
        self.label("met4_pin", "xn", (x_first + x_last) / 2 + TRACK_XN[0], sum(bottom_bus) / 2)
        x_first, _ = self.origin(0, 0)
        x_last, _ = self.origin(self.size - 1, 0)
        self.label("met4_pin", "xp", (x_first + x_last) / 2 + TRACK_XP[0], sum(top_bus) / 2)

    def draw_vss_pin(self):
        x_low, y_low, x_high, y_high = self.plane_box()
        self.label("met3_pin", "vss", (x_low + x_high) / 2, y_low + BAND / 2)

    def build(self):
        self.draw_units()
        self.draw_spares()
        self.draw_dummy_ring()
        self.draw_guard_ring()
        self.tie_guard_ring()
        self.draw_tracks()
        self.draw_buses()
        self.draw_summing()
        self.draw_vss_pin()
        for name in self.layers:
            self.merge(name)
        return self

    def merge(self, name):
        if name.endswith("_pin") or name.startswith("via") or name in ("licon", "mcon", "capm"):
            return
        region = db.Region(self.top.shapes(self.layers[name]))
        self.top.shapes(self.layers[name]).clear()
        self.top.shapes(self.layers[name]).insert(region.merged())

    def bbox(self):
        box = self.top.dbbox()
        return box.width(), box.height()

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
