from dataclasses import dataclass

import klayout.db as db

# LAYERS
TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
MET3_LABEL = (70, 5)
LI1_LABEL = (67, 5)

# ARRAY GEOMETRY (um)
PITCH = 6.0
UNIT = 4.0
COLUMNS = 4
ROWS = 4
ACTIVE = {(1, 1), (1, 2), (2, 1), (2, 2)}
ARRAY_RING = (-4.0, -4.0, 26.0, 26.0)
OUTER_RING = (-7.0, -7.0, 29.0, 29.0)
MOS_RING = (37.0, 7.0, 47.0, 15.0)
RING_WIDTH = 1.0


@dataclass
class Variant:
    cell: str = "vga_caps"
    missing: tuple = ()  # (column, row) positions left empty
    open_top: tuple = ()  # units without the via3 on their capm
    island_bottom: tuple = ()  # units on a met3 island cut out of the vss plane
    shift: tuple = ()  # ((column, row), dx, dy) in um
    capm: bool = True
    ring: bool = True
    ring_gap: bool = False
    ring_nwell: bool = False
    ring_wired: bool = True
    ring_label: bool = False  # vss label straight on the ring li1
    outer_ring: str = ""  # "", "wired" or "unwired"
    mos: str = ""  # "", "bare" or "ringed"
    mos_right: float = 44.0  # right edge of the diff (um)
    vss_label: bool = True


def box(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(0.001))


def frame(bounds, width):
    left, bottom, right, top = bounds
    return box(left, bottom, right, top) - box(left + width, bottom + width, right - width, top - width)


def square(x, y, side):
    return box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def unit_origin(column, row):
    return column * PITCH, row * PITCH


class Builder:
    def __init__(self, variant):
        self.variant = variant
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(variant.cell)

    def add(self, layer, region, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(region)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # MIM UNITS
    def units(self):
        variant = self.variant
        closed = self.layout.create_cell("mim_unit")
        self.add(CAPM, box(0, 0, UNIT, UNIT), closed)
        self.add(VIA3, square(UNIT / 2, UNIT / 2, 1.0), closed)
        opened = self.layout.create_cell("mim_unit_open")
        self.add(CAPM, box(0, 0, UNIT, UNIT), opened)

        shifts = {variant.shift[0]: variant.shift[1:]} if variant.shift else {}
        for column in range(COLUMNS):
            for row in range(ROWS):
                if (column, row) in variant.missing:
                    continue
                x, y = unit_origin(column, row)
                dx, dy = shifts.get((column, row), (0.0, 0.0))
                x, y = x + dx, y + dy
                cell = opened if (column, row) in variant.open_top else closed
                self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    # PLATES AND STRAPS
    def plates(self):
        variant = self.variant
        plane = box(-1, -1, 23, 23) - box(5, 5, 17, 17)
        strap = box(-7 if variant.outer_ring else -4, 10, -1, 12)
        if variant.mos == "ringed":
            strap += box(23, 10.5, MOS_RING[0] + 1, 11.5)
        for column, row in variant.island_bottom:
            x, y = unit_origin(column, row)
            plane -= box(x - 0.7, y - 0.7, x + UNIT + 0.7, y + UNIT + 0.7)
            plane += box(x - 0.4, y - 0.4, x + UNIT + 0.4, y + UNIT + 0.4)
        self.add(MET3, plane + strap)

        self.add(MET4, box(-1, -1, 23, 23) - box(5, 5, 17, 17))
        self.add(VIA3, square(-0.5, -0.5, 0.6))

        for column, row in ACTIVE:
            x, y = unit_origin(column, row)
            self.add(MET3, box(x - 0.5, y - 0.5, x + UNIT + 0.5, y + UNIT + 0.5))
            self.add(MET4, box(x + 0.5, y + 0.5, x + UNIT - 0.5, y + UNIT - 0.5))

        if variant.vss_label:
            self.label(MET3_LABEL, "vss", -0.5, 11.0)

    # GUARD RINGS
    def guard_ring(self, bounds, stack_at, wired=True, gap=False, nwell=False, label=False):
        tap = frame(bounds, RING_WIDTH)
        if gap:
            right = bounds[2]
            tap -= box(right - RING_WIDTH, 10, right, 11)
        self.add(TAP, tap)
        self.add(PSDM, frame((bounds[0] - 0.5, bounds[1] - 0.5, bounds[2] + 0.5, bounds[3] + 0.5), RING_WIDTH + 1))
        if nwell:
            right = bounds[2]
            self.add(NWELL, box(right - RING_WIDTH - 0.5, 10, right + 0.5, 11))

        self.add(LI1, frame(bounds, RING_WIDTH))
        self.add(MET1, frame(bounds, RING_WIDTH))
        left, bottom, right, top = bounds
        middle = RING_WIDTH / 2
        for x, y in ((left + middle, (bottom + top) / 2), (right - middle, (bottom + top) / 2 - 2),
                     ((left + right) / 2, bottom + middle), ((left + right) / 2, top - middle)):
            self.add(LICON, square(x, y, 0.17))
            self.add(MCON, square(x, y + 0.5, 0.17))

        if wired:
            x, y = stack_at
            self.add(VIA1, square(x, y, 0.26))
            self.add(MET2, square(x, y, 0.8))
            self.add(VIA2, square(x, y, 0.4))
        if label:
            self.label(LI1_LABEL, "vss", bounds[0] + middle, bounds[1] + 2)

    # MOS DEVICE
    def mos(self):
        self.add(DIFF, box(40, 10, self.variant.mos_right, 12))
        self.add(POLY, box(41.8, 9.5, 42.2, 12.5))

    def build(self):
        variant = self.variant
        if variant.capm:
            self.units()
        self.plates()
        if variant.ring:
            self.guard_ring(ARRAY_RING, (-3.5, 11.0), wired=variant.ring_wired, gap=variant.ring_gap,
                            nwell=variant.ring_nwell, label=variant.ring_label)
        if variant.outer_ring:
            self.guard_ring(OUTER_RING, (-6.5, 11.0), wired=variant.outer_ring == "wired")
        if variant.mos:
            self.mos()
        if variant.mos == "ringed":
            self.guard_ring(MOS_RING, (MOS_RING[0] + 0.5, 11.0))
        return self.layout


def write(path, **changes):
    layout = Builder(Variant(**changes)).build()
    layout.write(str(path))
    return path
