from pathlib import Path

from ..cmfb import CELL, COLUMNS, ELEMENTS, ROWS, sites
from .array import STUB_BAND, TOP_INSET, TRACK_XN, TRACK_XP, UNIT, ArrayLayout

TRACK = TRACK_XP[1] - TRACK_XP[0]
STUB = 0.6
BUS = (1.0, 2.0)                   # met4 bus beyond the guard ring, from its edge
CROSSING = (1.0, 2.0)              # csfbn joins under the csfbp track on met3
PIN_DEPTH = 3.0

# TOP-PLATE EXITS
# Column gap of each unit's stub, by (column, row): -1 is the gap left of
# column 0. vcmfb leaves on the outer gaps and joins above the guard ring, and
# the cs feedback nets leave through the inner gaps to pins below it.
GAPS = {
    (0, 0): -1, (0, 1): -1, (3, 0): 3, (3, 1): 3,
    (1, 1): 1, (2, 0): 1,
    (1, 0): 0, (2, 1): 2,
}

# Slot of the track in each gap
SLOTS = {-1: TRACK_XN[0], 0: TRACK_XN[0], 1: TRACK_XP[0], 2: TRACK_XP[0], 3: TRACK_XP[0]}

BOTTOM_NETS = ("outp", "outn", "csoutp", "csoutn")


class CmfbLayout(ArrayLayout):
    def __init__(self):
        self.placed = sites()
        self.start_cell(CELL, COLUMNS, ROWS)

        # The array's dummy ring finds its top row at size, which is the row
        # count of its square grid.
        self.size = ROWS

    def bottom_nets(self):
        return list(BOTTOM_NETS)

    def track_x(self, gap):
        x0, _ = self.origin(gap, 0)
        return x0 + SLOTS[gap]

    # ACTIVE UNITS
    def draw_units(self):
        for column, row, _, _ in self.placed:
            self.unit(column, row)
            self.via2(*self.tab_centre(column, row))
            self.stub(column, row, self.track_x(GAPS[column, row]))

    def stub(self, column, row, track):
        x0, y0 = self.origin(column, row)
        low, high = y0 + STUB_BAND[0], y0 + STUB_BAND[1]
        corner = x0 + TOP_INSET if track < x0 else x0 + UNIT - TOP_INSET - STUB
        self.rect("met4", corner, low, corner + STUB, y0 + TOP_INSET + 0.3)
        self.rect("met4", min(corner, track), low, max(corner + STUB, track + TRACK), high)

    # BOTTOM PLATES
    def assign_slots(self):
        # Every bottom plate leaves to the left on a slot of its own.
        self.slots = {}
        for column, row, element, _ in self.placed:
            self.slots[(row, ELEMENTS[element][1], "left")] = (column, [column])
        self.sides = {net: {"left"} for net in BOTTOM_NETS}

    # TOP PLATES
    def draw_top_plates(self):
        _, y_low, _, y_high = self.ring_box()
        stubs = {}
        for (column, row), gap in GAPS.items():
            stubs.setdefault(gap, []).append(self.origin(column, row)[1])

        # vcmfb over the top
        bus_low, bus_high = y_high + BUS[0], y_high + BUS[1]
        left, right = self.track_x(-1), self.track_x(COLUMNS - 1)
        for gap in (-1, COLUMNS - 1):
            self.rect("met4", self.track_x(gap), min(stubs[gap]) + STUB_BAND[0], self.track_x(gap) + TRACK, bus_high)
        self.rect("met4", left, bus_low, right + TRACK, bus_high)
        self.label("met4_pin", "vcmfb", (left + right + TRACK) / 2, (bus_low + bus_high) / 2)

        # csfbp and csfbn below
        bottom = y_low - PIN_DEPTH
        for gap, end in ((0, bottom), (1, bottom), (2, y_low - CROSSING[1])):
            self.rect("met4", self.track_x(gap), end, self.track_x(gap) + TRACK, max(stubs[gap]) + STUB_BAND[1])

        cross_low, cross_high = y_low - CROSSING[1], y_low - CROSSING[0]
        self.rect("met3", self.track_x(0), cross_low, self.track_x(2) + TRACK, cross_high)
        for gap in (0, 2):
            for y in (cross_low + 0.3, cross_high - 0.3):
                self.via3(self.track_x(gap) + TRACK / 2, y)

        pin_y = bottom + 0.3
        self.label("met4_pin", "csfbp", self.track_x(1) + TRACK / 2, pin_y)
        self.label("met4_pin", "csfbn", self.track_x(0) + TRACK / 2, pin_y)

    def build(self):
        self.draw_units()
        self.draw_dummy_ring()
        self.draw_guard_ring()
        self.tie_guard_ring()
        self.draw_tracks()
        self.draw_buses()
        self.draw_top_plates()
        self.draw_vss_pin()
        for name in self.layers:
            self.merge(name)
        return self


def write(path):
    return CmfbLayout().build().write(Path(path))
