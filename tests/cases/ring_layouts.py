from dataclasses import dataclass

import klayout.db as db

from clindb.layout.layers import DRAWN, LABEL, PIN

# LAYERS
NWELL = DRAWN["nwell"]
DIFF = DRAWN["diff"]
TAP = DRAWN["tap"]
POLY = DRAWN["poly"]
LICON = DRAWN["licon"]
LI = DRAWN["li"]
MCON = DRAWN["mcon"]
MET1 = DRAWN["met1"]
VIA1 = DRAWN["via1"]
MET2 = DRAWN["met2"]
VIA2 = DRAWN["via2"]
MET3 = DRAWN["met3"]
VIA3 = DRAWN["via3"]
MET4 = DRAWN["met4"]
HVI = DRAWN["hvi"]
CAPM = DRAWN["capm"]
NSDM = DRAWN["nsdm"]
PSDM = DRAWN["psdm"]
LI_LABEL = (LI[0], LABEL)
MET3_LABEL = (MET3[0], LABEL)
MET3_PIN = (MET3[0], PIN)

# ARRAY GEOMETRY (um)
PITCH = 6.0
UNIT = 4.0
COLUMNS = 4
ROWS = 4
ACTIVE = {(1, 1), (1, 2), (2, 1), (2, 2)}
PLANE = (-1.0, -1.0, 23.0, 23.0)   # vss met3 under the outer units
RING_MARGIN = 2.0                  # plane edge to the hole of the array ring
OUTER_RING = (-7.0, -7.0, 29.0, 29.0)
MOS_RING = (37.0, 7.0, 47.0, 15.0)
CELL_RIGHT = 50.0                  # array ring that also holds a ringed MOS cluster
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
    ring_margin: float = RING_MARGIN
    ring_gap: bool = False
    ring_nwell: bool = False
    ring_wired: bool = True
    ring_label: bool = False  # vss label straight on the ring li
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


def grown(bounds, margin):
    left, bottom, right, top = bounds
    return left - margin, bottom - margin, right + margin, top + margin


def unit_origin(column, row):
    return column * PITCH, row * PITCH


class Drawing:
    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def add(self, layer, region, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(region)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def stack(self, x, y):
        self.add(VIA1, square(x, y, 0.26))
        self.add(MET2, square(x, y, 0.8))
        self.add(VIA2, square(x, y, 0.4))

    def guard_ring(self, bounds, stack_at=None, implant=PSDM, gap=False, nwell=False, label=False):
        tap = frame(bounds, RING_WIDTH)
        if gap:
            right = bounds[2]
            tap -= box(right - RING_WIDTH, 10, right, 11)
        self.add(TAP, tap)
        self.add(implant, frame(grown(bounds, 0.5), RING_WIDTH + 1))
        if nwell:
            right = bounds[2]
            self.add(NWELL, box(right - RING_WIDTH - 0.5, 10, right + 0.5, 11))

        self.add(LI, frame(bounds, RING_WIDTH))
        self.add(MET1, frame(bounds, RING_WIDTH))
        left, bottom, right, top = bounds
        middle = RING_WIDTH / 2
        for x, y in ((left + middle, (bottom + top) / 2), (right - middle, (bottom + top) / 2 - 2),
                     ((left + right) / 2, bottom + middle), ((left + right) / 2, top - middle)):
            self.add(LICON, square(x, y, 0.17))
            self.add(MCON, square(x, y + 0.5, 0.17))

        if stack_at:
            self.stack(*stack_at)
        if label:
            self.label(LI_LABEL, "vss", bounds[0] + middle, bounds[1] + 2)


class Builder(Drawing):
    def __init__(self, variant):
        super().__init__(variant.cell)
        self.variant = variant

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
        plane = box(*PLANE) - box(5, 5, 17, 17)
        strap = box(-7 if variant.outer_ring else -4, 10, -1, 12)
        if variant.mos == "ringed":
            strap += box(23, 10.5, MOS_RING[0] + 1, 11.5)
        for column, row in variant.island_bottom:
            x, y = unit_origin(column, row)
            plane -= box(x - 0.7, y - 0.7, x + UNIT + 0.7, y + UNIT + 0.7)
            plane += box(x - 0.4, y - 0.4, x + UNIT + 0.4, y + UNIT + 0.4)
        self.add(MET3, plane + strap)

        self.add(MET4, box(*PLANE) - box(5, 5, 17, 17))
        self.add(VIA3, square(-0.5, -0.5, 0.6))

        for column, row in ACTIVE:
            x, y = unit_origin(column, row)
            self.add(MET3, box(x - 0.5, y - 0.5, x + UNIT + 0.5, y + UNIT + 0.5))
            self.add(MET4, box(x + 0.5, y + 0.5, x + UNIT - 0.5, y + UNIT - 0.5))

        if variant.vss_label:
            self.label(MET3_LABEL, "vss", -0.5, 11.0)

    # GUARD RINGS
    def array_ring(self):
        left, bottom, right, top = grown(PLANE, self.variant.ring_margin + RING_WIDTH)
        # A ringed cluster sits inside the array ring, which is then the
        # cell's own ring as well.
        if self.variant.mos == "ringed":
            right = CELL_RIGHT
        return left, bottom, right, top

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
            bounds = self.array_ring()
            self.guard_ring(bounds, (bounds[0] + RING_WIDTH / 2, 11.0) if variant.ring_wired else None,
                            gap=variant.ring_gap, nwell=variant.ring_nwell, label=variant.ring_label)
        if variant.outer_ring:
            self.guard_ring(OUTER_RING, (-6.5, 11.0) if variant.outer_ring == "wired" else None)
        if variant.mos:
            self.mos()
        if variant.mos == "ringed":
            self.guard_ring(MOS_RING, (MOS_RING[0] + 0.5, 11.0))
        return self.layout


def write(path, **changes):
    layout = Builder(Variant(**changes)).build()
    layout.write(str(path))
    return path


# OTA GEOMETRY (um)
# Two nmos rows in p-tap rings, two pmos rows in n-tap rings inside one nwell,
# and a 32 um MIM, all inside the outer p-tap ring of the cell.
OTA_CELL = "vga_ota"
OTA_RING = (0.0, 0.0, 90.0, 66.0)
OTA_ROWS = {
    "n1": (4.0, 4.0, 40.0, 14.0),
    "n2": (4.0, 17.0, 40.0, 27.0),
    "p1": (4.0, 32.0, 40.0, 42.0),
    "p2": (4.0, 48.0, 40.0, 58.0),
}
OTA_NWELL = (2.0, 30.0, 43.0, 60.0)
FINGERS = 5
FINGER_PITCH = 6.0
FINGER_LEFT = 8.0                  # diff left edge of the first finger
FINGER_WIDTH = 4.0
DIFF_RISE = 3.0                    # ring bottom to the diff
DIFF_HEIGHT = 4.0
VSS_TRUNK = 45.0                   # centre x of the met3 trunks
VDD_TRUNK = 48.0
TRUNK_WIDTH = 2.0
OTA_CAPM = (54.0, 17.0, 86.0, 49.0)
CAP_PLATE = 0.5                    # met3 around capm
EXTRA_RINGS = {
    "outside": (-3.0, -3.0, 93.0, 69.0),     # around the outer ring
    "inside": (6.0, 5.5, 38.0, 12.5),        # inside the ring of row n1
    "around": (2.5, 2.5, 41.5, 15.5),        # between row n1's ring and the outer ring
}


@dataclass
class OtaVariant:
    outer: bool = True
    outer_wired: bool = True
    outer_right: float = OTA_RING[2]
    unringed: tuple = ()  # rows drawn without their ring
    unwired: tuple = ()  # rows whose ring is not tied to its trunk
    ptap: tuple = ()  # pmos rows whose ring carries psdm instead of nsdm
    out_of_well: tuple = ()  # pmos rows whose ring is cut out of the nwell
    nmos_left: float = FINGER_LEFT  # first finger of row n1
    pmos_left: float = FINGER_LEFT  # first finger of row p1
    nwell_bottom: float = OTA_NWELL[1]
    stripe: tuple = ()  # pmos rows split in two by an n-tap column
    extra_ring: str = ""  # "", or a key of EXTRA_RINGS
    extra_wired: bool = False  # tied to the vss trunk, for the outside ring only
    vss_label: bool = True
    vdd_label: bool = True
    extra_vdd: str = ""  # "", "island" or "vss": a second vdd label and where it sits


class OtaBuilder(Drawing):
    def __init__(self, variant):
        super().__init__(OTA_CELL)
        self.variant = variant

    # DEVICES
    def row_devices(self, name, bounds):
        pmos = name.startswith("p")
        first = {"n1": self.variant.nmos_left, "p1": self.variant.pmos_left}.get(name, FINGER_LEFT)
        bottom = bounds[1] + DIFF_RISE
        for index in range(FINGERS):
            left = FINGER_LEFT + index * FINGER_PITCH
            right = left + FINGER_WIDTH
            gate = left + FINGER_WIDTH / 2
            if index == 0:
                left = first
            self.add(DIFF, box(left, bottom, right, bottom + DIFF_HEIGHT))
            implant = box(left - 0.125, bottom - 0.125, right + 0.125, bottom + DIFF_HEIGHT + 0.125)
            self.add(PSDM if pmos else NSDM, implant)
            self.add(POLY, box(gate - 0.5, bottom - 0.5, gate + 0.5, bottom + DIFF_HEIGHT + 0.5))

    # RINGS
    def row_ring(self, name, bounds):
        variant = self.variant
        if name in variant.unringed:
            return
        pmos = name.startswith("p")
        implant = NSDM if pmos and name not in variant.ptap else PSDM
        self.guard_ring(bounds, implant=implant)
        if name in variant.unwired:
            return
        trunk = VDD_TRUNK if pmos else VSS_TRUNK
        x, y = bounds[2] - RING_WIDTH / 2, (bounds[1] + bounds[3]) / 2
        self.add(VIA1, square(x, y, 0.26))
        self.add(MET2, box(x - 0.4, y - 0.4, trunk + 0.4, y + 0.4))
        self.add(VIA2, square(trunk, y, 0.4))

    def stripe(self, bounds):
        left, right = 24.7, 25.3  # between the third and fourth fingers
        bottom, top = bounds[1] + RING_WIDTH, bounds[3] - RING_WIDTH
        self.add(TAP, box(left, bottom, right, top))
        self.add(LI, box(left, bottom, right, top))
        self.add(NSDM, box(left - 0.125, bottom, right + 0.125, top))
        self.add(LICON, square((left + right) / 2, (bottom + top) / 2, 0.17))

    def nwell(self):
        left, _, right, top = OTA_NWELL
        well = box(left, self.variant.nwell_bottom, right, top)
        for name in self.variant.out_of_well:
            well -= frame(grown(OTA_ROWS[name], 0.5), RING_WIDTH + 1)
        self.add(NWELL, well)

    # TRUNKS AND LABELS
    def trunks(self):
        variant = self.variant
        low = 0.0
        if variant.outer and variant.outer_wired:
            self.stack(VSS_TRUNK, OTA_RING[1] + RING_WIDTH / 2)
        if variant.extra_ring == "outside" and variant.extra_wired:
            low = EXTRA_RINGS["outside"][1]
            self.stack(VSS_TRUNK, low + RING_WIDTH / 2)
        half = TRUNK_WIDTH / 2
        self.add(MET3, box(VSS_TRUNK - half, low, VSS_TRUNK + half, 28.0))
        self.add(MET3, box(VDD_TRUNK - half, 31.0, VDD_TRUNK + half, 57.0))
        if variant.vss_label:
            self.label(MET3_PIN, "vss", VSS_TRUNK, 14.0)
        if variant.vdd_label:
            self.label(MET3_PIN, "vdd", VDD_TRUNK, 44.0)
        if variant.extra_vdd == "island":
            self.add(MET3, box(VDD_TRUNK - half, 60.0, VDD_TRUNK + half, 62.0))
            self.label(MET3_PIN, "vdd", VDD_TRUNK, 61.0)
        elif variant.extra_vdd == "vss":
            self.label(MET3_PIN, "vdd", VSS_TRUNK, 20.0)

    # MIM
    def mim(self):
        self.add(CAPM, box(*OTA_CAPM))
        self.add(MET3, box(*grown(OTA_CAPM, CAP_PLATE)))
        self.add(MET4, box(*grown(OTA_CAPM, -CAP_PLATE)))
        left, bottom, right, top = OTA_CAPM
        for i in range(3):
            for j in range(3):
                x, y = left + (i + 1) * (right - left) / 4, bottom + (j + 1) * (top - bottom) / 4
                self.add(VIA3, square(x, y, 0.2))

    def build(self):
        variant = self.variant
        for name, bounds in OTA_ROWS.items():
            self.row_devices(name, bounds)
            self.row_ring(name, bounds)
            if name in variant.stripe:
                self.stripe(bounds)
        self.nwell()
        self.trunks()
        self.mim()
        if variant.outer:
            self.guard_ring((*OTA_RING[:2], variant.outer_right, OTA_RING[3]))
        if variant.extra_ring:
            self.guard_ring(EXTRA_RINGS[variant.extra_ring])
        self.add(HVI, box(*grown(EXTRA_RINGS["outside"], 1.0)))
        return self.layout


def write_ota(path, **changes):
    layout = OtaBuilder(OtaVariant(**changes)).build()
    layout.write(str(path))
    return path
