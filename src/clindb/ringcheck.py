import argparse
import gzip
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# LAYERS
DRAWN = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABELLED = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4"}
LABEL_PURPOSES = (5, 16)  # label and pin text

# Conductors in stacking order, each joined to the next by the via between them.
# The via3 layer is split in two because a via3 over capm lands on the top
# plate and never on the met3 bottom plate beneath it.
STACK = ("ptap", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3_open", "met4")
TOP_PLATE = ("capm", "via3_cap", "met4")

VSS = "vss"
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

    @property
    def passed(self):
        return not self.findings

    def summary(self):
        if self.passed:
            return (f"ring check PASS: {self.cell}, {self.units} units, "
                    f"{self.dummies} dummies, {self.guard_rings} guard rings")
        return f"ring check FAIL: {self.cell}, {len(self.findings)} findings"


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
        self.l2n.extract_netlist()

    def at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id


# GEOMETRY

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


def mos_groups(layout, cell, dbu):
    diff = flat_region(layout, cell, DRAWN["diff"])
    gates = flat_region(layout, cell, DRAWN["poly"]) & diff
    devices = []
    for gate in gates.each():
        gate_region = db.Region(gate)
        devices.append(gate.bbox() + diff.interacting(gate_region).bbox())
    return cluster_boxes(devices, CLUSTER_REACH_UM / dbu)


# CHECK

def um(value, dbu):
    return f"{round(value * dbu, 4):g}"


def where(box, dbu):
    return (f"x {um(box.left, dbu)}..{um(box.right, dbu)} um, "
            f"y {um(box.bottom, dbu)}..{um(box.top, dbu)} um")


def inspect(gds_path, cell_name):
    report = Report(cell_name)
    try:
        run(report, gds_path, cell_name)
    except RingCheckError as error:
        report.findings.append(str(error))
    except Exception as error:
        report.findings.append(f"ring check could not run: {type(error).__name__}: {error}")
    return report


def check(gds_path, cell):
    return inspect(gds_path, cell).findings


def run(report, gds_path, cell_name):
    findings = report.findings
    layout, cell = load(gds_path, cell_name)
    dbu = layout.dbu
    nets = Nets(layout, cell)

    # VSS NET
    vss_labels = [label for label in labels(layout, cell) if label[0].lower() == VSS]
    if not vss_labels:
        findings.append(f"no {VSS} label in {cell_name}")
    vss = set()
    for _, point, source, conductor in vss_labels:
        net = nets.at(conductor, point)
        if net is None:
            findings.append(f"{VSS} label at ({um(point.x, dbu)}, {um(point.y, dbu)}) um on {source} "
                            f"touches no {conductor}")
        else:
            vss.add(net)
    if len(vss) > 1:
        findings.append(f"{VSS} labels sit on {len(vss)} separate nets")

    # UNITS
    capm = flat_region(layout, cell, DRAWN["capm"])
    met3 = flat_region(layout, cell, DRAWN["met3"])
    if capm.is_empty():
        raise RingCheckError(f"no capm shapes in {cell_name}")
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
    else:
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

    # GUARD RINGS
    tap = flat_region(layout, cell, DRAWN["tap"])
    psdm = flat_region(layout, cell, DRAWN["psdm"])
    nwell = flat_region(layout, cell, DRAWN["nwell"])
    loops = [polygon for polygon in ((tap & psdm) - nwell).merged().each() if polygon.holes() > 0]

    groups = [("the array", capm.bbox())]
    groups += [(f"the MOS cluster at {where(box, dbu)}", box) for box in mos_groups(layout, cell, dbu)]

    wired_loops = set()
    for name, box in groups:
        enclosing = []
        for index, loop in enumerate(loops):
            for hole in range(loop.holes()):
                if (db.Region(box) - db.Region(db.Polygon(list(loop.each_point_hole(hole))))).is_empty():
                    enclosing.append(index)
        if not enclosing:
            findings.append(f"no closed guard ring around {name}")
            continue
        wired = [index for index in enclosing if nets.at("ptap", interior_point(loops[index])) in vss]
        if not wired:
            findings.append(f"guard ring around {name} is not wired to {VSS} through metal")
        wired_loops.update(wired)
    report.guard_rings = len(wired_loops)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clindb.ringcheck",
                                     description="Check the dummy ring and guard rings of a MIM capacitor array.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="cell to check")
    options = parser.parse_args(argv)

    report = inspect(options.gds, options.cell)
    for finding in report.findings:
        print(finding)
    print(report.summary())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
