import argparse
import gzip
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layout.layers import DRAWN, LABEL, METALS, PIN

LABELLED = {DRAWN[metal][0]: metal for metal in METALS}
LABEL_PURPOSES = (LABEL, PIN)

# Conductors in stacking order, each joined to the next by the via between them.
# Both kinds of tap land on licon. The via3 layer is split in two because a
# via3 over capm lands on the top plate and never on the met3 bottom plate
# beneath it.
TAPS = ("ptap", "ntap")
STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3_open", "met4")
TOP_PLATE = ("capm", "via3_cap", "met4")

VSS = "vss"
VDD = "vdd"
SUPPLY = {"p-tap": VSS, "n-tap": VDD}
CLUSTER_REACH_UM = 10.0
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class RingCheckError(Exception):
    pass


@dataclass
class Report:
    cell: str
    findings: list = field(default_factory=list)
    units: int = 0
    dummies: int = 0
    guard_rings: int = 0
    clusters: int = 0
    array: bool = False

    @property
    def passed(self):
        return not self.findings

    def summary(self):
        if not self.passed:
            return f"ring check FAIL: {self.cell}, {len(self.findings)} findings"
        if self.array:
            return (f"ring check PASS: {self.cell}, {self.units} units, "
                    f"{self.dummies} dummies, {self.guard_rings} guard rings")
        return f"ring check PASS: {self.cell}, {self.clusters} MOS clusters, {self.guard_rings} guard rings"


# INPUT

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"no GDS file at {path}")

    with path.open("rb") as stream:
        head = stream.read(4)
    if head[:2] == GZIP_MAGIC:
        with gzip.open(path, "rb") as stream:
            head = stream.read(4)
    if head != GDS_HEADER:
        raise RingCheckError(f"{path} is not a GDS stream (it does not open with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path} could not be read: {error}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        raise RingCheckError(f"no cell {cell_name} in {path}")

    # Flatten our own copy so that every net and label lives in the top circuit
    # and probe_net never returns a net of a subcircuit.
    cell.flatten(True)
    return layout, cell


def flat_region(layout, cell, gds):
    return db.Region(cell.begin_shapes_rec(layout.layer(*gds))).merged()


def labels(layout, cell):
    found = []
    for number, conductor in LABELLED.items():
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.append((text.string.strip(), db.Point(text.trans.disp), f"{number}/{purpose}", conductor))
    return found


# CONNECTIVITY

class Nets:
    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*gds), name) for name, gds in DRAWN.items()}
        layers = self.layers

        derived = {
            "ptap": (layers["tap"] & layers["psdm"]) - layers["nwell"],
            "ntap": (layers["tap"] & layers["nsdm"]) & layers["nwell"],
            "via3_cap": layers["via3"] & layers["capm"],
            "via3_open": layers["via3"] - layers["capm"],
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            layers[name] = region

        for chain in (STACK, TOP_PLATE):
            for name in chain:
                self.l2n.connect(layers[name])
            for lower, upper in zip(chain, chain[1:]):
                self.l2n.connect(layers[lower], layers[upper])
        for tap in TAPS:
            self.l2n.connect(layers[tap])
            self.l2n.connect(layers[tap], layers[STACK[0]])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id


# GEOMETRY

@dataclass(eq=False)
class Loop:
    kind: str                      # p-tap, n-tap, or tap for any closed tap shape
    polygon: db.Polygon
    wired: bool = False
    reported: bool = False


@dataclass(eq=False)
class Ring:
    loop: Loop
    hole: db.Polygon


@dataclass
class Device:
    box: db.Box
    pmos: bool


@dataclass
class Cluster:
    box: db.Box
    pmos: bool
    ring: Ring


def interior_point(polygon):
    # The bounding-box centre of a horizontal trapezoid always lies inside it.
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


def box_gap(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def cluster_boxes(boxes, reach):
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i in range(len(boxes)):
        for j in range(i + 1, len(boxes)):
            if box_gap(boxes[i], boxes[j]) <= reach:
                parent[root(i)] = root(j)

    merged = {}
    for index, box in enumerate(boxes):
        key = root(index)
        merged[key] = merged[key] + box if key in merged else db.Box(box)
    return sorted(merged.values(), key=lambda box: (box.left, box.bottom, box.right, box.top))


def grid_axis(doubled_centres):
    values = sorted(set(doubled_centres))
    steps = {after - before for before, after in zip(values, values[1:])}
    if len(steps) > 1:
        return None, [step / 2 for step in sorted(steps)]
    pitch = steps.pop() if steps else 1
    return (values[0], pitch, len(values)), []


def loops_of(region, kind):
    closed = [polygon for polygon in region.merged().each() if polygon.holes() > 0]
    closed.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return [Loop(kind, polygon) for polygon in closed]


def rings_of(loops):
    return [Ring(loop, db.Polygon(list(loop.polygon.each_point_hole(index))))
            for loop in loops for index in range(loop.polygon.holes())]


def contains(hole, region):
    return region.bbox().inside(hole.bbox()) and (region - db.Region(hole)).is_empty()


def innermost(rings, region):
    around = [ring for ring in rings if contains(ring.hole, region)]
    return min(around, key=lambda ring: ring.hole.area(), default=None)


def mos_devices(layout, cell, findings):
    diff = flat_region(layout, cell, DRAWN["diff"])
    nwell = flat_region(layout, cell, DRAWN["nwell"])
    gates = flat_region(layout, cell, DRAWN["poly"]) & diff
    devices = []
    for gate in gates.each():
        gate_region = db.Region(gate)
        box = gate.bbox() + diff.interacting(gate_region).bbox()
        if (gate_region & nwell).is_empty():
            devices.append(Device(box, False))
        elif (gate_region - nwell).is_empty():
            devices.append(Device(box, True))
        else:
            findings.append(f"the MOS gate at {where(gate.bbox(), layout.dbu)} lies partly inside the nwell")
    return devices


def mos_clusters(devices, rings, reach):
    # Devices are grouped by the ring hole they sit in before the reach is
    # applied, so that two rows never join across the ring between them.
    groups = {}
    for device in devices:
        ring = innermost(rings, db.Region(device.box))
        groups.setdefault((ring, device.pmos), []).append(device.box)
    clusters = [Cluster(box, pmos, ring) for (ring, pmos), boxes in groups.items()
                for box in cluster_boxes(boxes, reach)]
    return sorted(clusters, key=lambda cluster: (cluster.box.left, cluster.box.bottom))


def capacitors(capm, met3):
    # Straps and ring ties merge with the bottom plate into one met3 polygon,
    # so only met3 wide enough to hold a square as wide as the narrowest capm
    # is taken as plate.
    if capm.is_empty():
        return db.Region()
    side = min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in capm.each())
    touching = met3.interacting(capm)
    plates = (touching.sized(-(side // 2)).sized(side // 2) & touching).interacting(capm)
    return (capm + plates).merged()


# CHECK

def um(value, dbu):
    return f"{round(value * dbu, 4):g}"


def where(box, dbu):
    return (f"x {um(box.left, dbu)}..{um(box.right, dbu)} um, "
            f"y {um(box.bottom, dbu)}..{um(box.top, dbu)} um")


def inspect(gds_path, cell_name, array=False):
    report = Report(cell_name, array=array)
    try:
        run(report, gds_path, cell_name, array)
    except RingCheckError as error:
        report.findings.append(str(error))
    except Exception as error:
        report.findings.append(f"ring check could not run: {type(error).__name__}: {error}")
    return report


def check(gds_path, cell, array=False):
    return inspect(gds_path, cell, array).findings


def supply_net(name, found, nets, dbu, findings):
    marked = [label for label in found if label[0].lower() == name]
    ids = set()
    for _, point, source, conductor in marked:
        net = nets.at(conductor, point)
        if net is None:
            findings.append(f"{name} label at ({um(point.x, dbu)}, {um(point.y, dbu)}) um on {source} "
                            f"touches no {conductor}")
        else:
            ids.add(net)
    if len(ids) > 1:
        findings.append(f"{name} labels sit on {len(ids)} separate nets")
    return marked, ids


def check_array(report, capm, met3, nets, vss, dbu):
    findings = report.findings
    units = []
    for polygon in capm.each():
        if polygon.is_box():
            units.append(polygon.bbox())
        else:
            findings.append(f"capm shape at {where(polygon.bbox(), dbu)} is not a rectangle")
    report.units = len(units)

    # GRID AND DUMMY RING
    columns, column_steps = grid_axis([box.left + box.right for box in units])
    rows, row_steps = grid_axis([box.bottom + box.top for box in units])
    if columns is None or rows is None:
        steps = ", ".join(um(step, dbu) for step in column_steps + row_steps)
        findings.append(f"capm centres do not form a regular grid (unequal pitches {steps} um)")
        return

    positions = {}
    for box in units:
        column = (box.left + box.right - columns[0]) // columns[1]
        row = (box.bottom + box.top - rows[0]) // rows[1]
        positions[column, row] = box
        if not (db.Region(box) - met3).is_empty():
            findings.append(f"unit at (column {column}, row {row}) has no met3 plate under all of its capm")

    last_column, last_row = columns[2] - 1, rows[2] - 1
    dummies = 0
    for row in range(rows[2]):
        for column in range(columns[2]):
            if column not in (0, last_column) and row not in (0, last_row):
                continue
            box = positions.get((column, row))
            if box is None:
                findings.append(f"dummy ring: no unit at position (column {column}, row {row})")
                continue
            off = [plate for plate, layer in (("top", "capm"), ("bottom", "met3"))
                   if nets.at(layer, box.center()) not in vss]
            for plate in off:
                findings.append(f"dummy at (column {column}, row {row}): {plate} plate is not on {VSS}")
            if not off:
                dummies += 1
    report.dummies = dummies


def tap_loops(layout, cell, nets, vss, vdd):
    tap = flat_region(layout, cell, DRAWN["tap"])
    nwell = flat_region(layout, cell, DRAWN["nwell"])
    loops = loops_of((tap & flat_region(layout, cell, DRAWN["psdm"])) - nwell, "p-tap")
    loops += loops_of((tap & flat_region(layout, cell, DRAWN["nsdm"])) & nwell, "n-tap")
    for loop in loops:
        layer, net = ("ptap", vss) if loop.kind == "p-tap" else ("ntap", vdd)
        loop.wired = nets.at(layer, interior_point(loop.polygon)) in net
    return loops, loops_of(tap, "tap")


def inside_of(tap_ring, ring):
    return (tap_ring.hole.area() < ring.hole.area()
            and (db.Region(tap_ring.loop.polygon) & db.Region(ring.loop.polygon)).is_empty())


def cluster_finding(cluster, any_tap, dbu):
    # Returns the finding, or None, and the loop that is the cluster's own ring.
    name = f"the MOS cluster at {where(cluster.box, dbu)}"
    needed = "n-tap" if cluster.pmos else "p-tap"
    ring = cluster.ring

    # A closed tap shape inside the cluster's ring that is not a ring itself
    # has the wrong implant or lies on the wrong side of the nwell edge.
    nearest = innermost(any_tap, db.Region(cluster.box))
    if nearest is not None and (ring is None or inside_of(nearest, ring)):
        side = "inside" if cluster.pmos else "outside"
        return (f"the tap ring at {where(nearest.loop.polygon.bbox(), dbu)} around {name} "
                f"is not a closed {needed} ring {side} the nwell"), None
    if ring is None:
        return f"no closed guard ring around {name}", None

    place = where(ring.loop.polygon.bbox(), dbu)
    if any(contains(ring.hole, db.Region(other.loop.polygon)) for other in any_tap):
        return f"no closed guard ring around {name} apart from the ring at {place}, which holds other rings", None
    if ring.loop.kind != needed:
        ring.loop.reported = True
        kind = "PMOS" if cluster.pmos else "NMOS"
        article = "an" if needed == "n-tap" else "a"
        return (f"{name} is {kind} but sits in the {ring.loop.kind} ring at {place}, "
                f"where {article} {needed} ring is needed"), ring.loop
    if not ring.loop.wired:
        ring.loop.reported = True
        return f"guard ring around {name} is not wired to {SUPPLY[needed]} through metal", ring.loop
    return None, ring.loop


def cell_ring_finding(cell_name, p_rings, enclosed, row_loops, dbu):
    candidates = []
    for ring in p_rings:
        held = enclosed.dup()
        for loop in row_loops:
            if loop is not ring.loop:
                held.insert(loop.polygon)
        if contains(ring.hole, held):
            candidates.append(ring)

    if not candidates:
        span = enclosed.bbox()
        for loop in row_loops:
            span += loop.polygon.bbox()
        return (f"no closed guard ring around the whole of {cell_name}, "
                f"whose rings, devices and capacitors span {where(span, dbu)}")
    if any(ring.loop.wired for ring in candidates):
        return None
    reported = all(ring.loop.reported for ring in candidates)
    for ring in candidates:
        ring.loop.reported = True
    return None if reported else f"guard ring around the whole of {cell_name} is not wired to {VSS} through metal"


def run(report, gds_path, cell_name, array):
    findings = report.findings
    layout, cell = load(gds_path, cell_name)
    dbu = layout.dbu
    nets = Nets(layout, cell)
    found = labels(layout, cell)

    # SUPPLY NETS
    vss_labels, vss = supply_net(VSS, found, nets, dbu, findings)
    if not vss_labels:
        findings.append(f"no {VSS} label in {cell_name}")
    vdd_labels, vdd = supply_net(VDD, found, nets, dbu, findings)
    if vss & vdd:
        findings.append(f"{VSS} and {VDD} labels sit on one net")

    # DEVICES AND CAPACITORS
    devices = mos_devices(layout, cell, findings)
    if not vdd_labels and any(device.pmos for device in devices):
        findings.append(f"no {VDD} label in {cell_name}, which holds PMOS devices")
    capm = flat_region(layout, cell, DRAWN["capm"])
    met3 = flat_region(layout, cell, DRAWN["met3"])
    if capm.is_empty():
        if array:
            raise RingCheckError(f"no capm shapes in {cell_name}")
        if not devices:
            raise RingCheckError(f"no MOS devices and no capm shapes in {cell_name}")
    plates = capacitors(capm, met3)

    loops, any_loop = tap_loops(layout, cell, nets, vss, vdd)
    rings = rings_of(loops)
    p_rings = [ring for ring in rings if ring.loop.kind == "p-tap"]

    # The cell's own ring must hold all of these. Whatever already has a
    # finding for lying outside every ring is left out, so that one fault
    # gives one finding.
    enclosed = db.Region()
    row_loops = []

    # ARRAY
    if array:
        check_array(report, capm, met3, nets, vss, dbu)
        around = [ring for ring in p_rings if contains(ring.hole, db.Region(plates.bbox()))]
        if not around:
            findings.append("no closed guard ring around the array")
        else:
            enclosed += plates
            if not any(ring.loop.wired for ring in around):
                findings.append(f"guard ring around the array is not wired to {VSS} through metal")
                for ring in around:
                    ring.loop.reported = True
    else:
        enclosed += plates

    # MOS CLUSTERS
    clusters = mos_clusters(devices, rings, CLUSTER_REACH_UM / dbu)
    report.clusters = len(clusters)
    any_tap = rings_of(any_loop)
    for cluster in clusters:
        finding, own = cluster_finding(cluster, any_tap, dbu)
        if finding:
            findings.append(finding)
        if cluster.ring is not None:
            enclosed.insert(cluster.box)
        if own is not None:
            row_loops.append(own)

    # CELL RING
    if not enclosed.is_empty():
        finding = cell_ring_finding(cell_name, p_rings, enclosed, row_loops, dbu)
        if finding:
            findings.append(finding)

    # FLOATING RINGS
    for loop in loops:
        if not loop.wired and not loop.reported:
            findings.append(f"{loop.kind} ring at {where(loop.polygon.bbox(), dbu)} "
                            f"is not wired to {SUPPLY[loop.kind]} through metal")
    report.guard_rings = sum(1 for ring in rings if ring.loop.wired)


# COMMAND LINE

def main(argv=None):
    description = "Check the guard rings of a cell, and the dummy ring of a MIM array."
    parser = argparse.ArgumentParser(prog="python -m clindb.ringcheck", description=description)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--array", action="store_true",
                        help="the cell is a MIM array: check its unit grid, dummy ring and the ring around it")
    options = parser.parse_args(argv)

    report = inspect(options.gds, options.cell, options.array)
    for finding in report.findings:
        print(finding)
    print(report.summary())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
