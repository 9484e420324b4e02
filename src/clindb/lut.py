import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import re
import shutil
import sys
import zipfile
from concurrent.futures.process import BrokenProcessPool
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import spice

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
CORNERS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
    "ss_85": ("ss", 85),
    "ff_m40": ("ff", -40),
    "ff_85": ("ff", 85),
}
WIDTH_UM = 10.0
KIT = "sky130A"
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
DEFAULT_OUT = Path("build") / "lut"
INDEX = "index.json"
TIMEOUT_S = 600.0

# Stored quantities in SI units. Every voltage is a magnitude, so the pfet
# table reads like the nfet one (Vsg, Vsd, Vbs).
UNITS = {
    "id": "A",
    "gm": "S",
    "gds": "S",
    "gmbs": "S",
    "cgg": "F",
    "cgs": "F",
    "cgd": "F",
    "cdd": "F",
    "vth": "V",
    "vdsat": "V",
    "gm_id": "1/V",
}
QUANTITIES = tuple(UNITS)
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "vth", "vdsat")
AXES = ("l", "vgs", "vds", "vsb")
AXIS_UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V"}

# The nfet has its source at ground, so the gate and drain sources are
# positive and the bulk source sits between ground and the bulk. Every pfet
# source is turned round so that all sweeps run from 0 to a positive value.
POLARITY = {"nfet": {"g": 1, "d": 1, "b": -1}, "pfet": {"g": -1, "d": -1, "b": 1}}

_TROUBLE = re.compile(r"error|warning|fatal|abort|singular|not found|no such|cannot|can't|too small|nan\b",
                      re.IGNORECASE)
_VECTOR = re.compile(r"^(?:[iv]\()?@m\.x(\d+)\.m(\w+)\[(\w+)\]\)?$")
_VERSION = re.compile(r"^Command:\s*ngspice-(\S+?),?\s")


class LutError(ValueError):
    pass


def _one_line(text):
    return " ".join(str(text).split())


# GRID

@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)  # um
    vgs_step: float = 0.03
    vgs_stop: float = 3.63
    vds_step: float = 0.121
    vds_stop: float = 3.63
    vsb_step: float = 0.1
    vsb_stop: float = 2.2

    def steps(self, name):
        step, stop = getattr(self, f"{name}_step"), getattr(self, f"{name}_stop")
        if not (math.isfinite(step) and math.isfinite(stop)) or step <= 0 or stop <= 0:
            raise LutError(f"{name} grid needs a positive step and stop, got {step:g} and {stop:g}")
        count = stop / step
        if abs(count - round(count)) > 1e-9 * max(1.0, count):
            raise LutError(f"{name} stop of {stop:g} V is not a whole number of {step:g} V steps")
        return round(count)

    def axis(self, name):
        if name == "l":
            lengths = np.array([float(value) for value in self.lengths])
            if lengths.size < 2 or np.any(lengths <= 0) or np.any(np.diff(lengths) <= 0):
                raise LutError(f"lengths must rise from above 0 um with at least two, got {list(self.lengths)}")
            return lengths
        stop = getattr(self, f"{name}_stop")
        return np.round(np.linspace(0.0, stop, self.steps(name) + 1), 12)

    def axes(self):
        return {name: self.axis(name) for name in AXES}

    def describe(self):
        return {key: list(value) if isinstance(value, tuple) else value for key, value in asdict(self).items()}


# Checked against a 10 mV by 36 mV sweep at Vsb between the grid lines,
# linear interpolation keeps gm/ID within 1.6 % (1 % for 99 % of points) from
# 2 to 20 1/V in saturation at the table lengths. Between two lengths the
# error reaches 5 to 15 % near L = 0.6 um, so lengths should be picked from
# the table.
GRID = Grid()


def corner_name(corner):
    if isinstance(corner, str):
        if corner not in CORNERS:
            raise LutError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
        return corner
    for name, known in CORNERS.items():
        try:
            if tuple(corner) == known:
                return name
        except TypeError:
            break
    raise LutError(f"unknown corner {corner!r}, expected one of {', '.join(map(str, CORNERS.values()))}")


def device_name(device):
    if device not in DEVICES:
        raise LutError(f"unknown device {device!r}, expected nfet or pfet")
    return device


def table_file(device, corner):
    return f"{device}_{corner}.npz"


def kit_folder(kit=None):
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LutError("PDK_ROOT is not set")
        kit = Path(root) / KIT
    kit = Path(kit)
    if not (kit / LIBRARY).is_file():
        raise LutError(f"model library {kit / LIBRARY} not found")
    return kit.resolve()


# DECK

def _name(device, index, quantity):
    return f"@m.x{index}.m{DEVICES[device]}[{quantity}]"


def raw_file(index):
    return f"vsb_{index:02d}.raw"


def deck(device, corner, grid, kit):
    lib, temp = CORNERS[corner]
    model = DEVICES[device]
    sign = POLARITY[device]
    axes = grid.axes()
    vgs, vds = grid.steps("vgs"), grid.steps("vds")

    def source(name, node):
        return f"v{name} {node} 0 0" if sign[name] > 0 else f"v{name} 0 {node} 0"

    lines = [f"clindb lut {model} {lib} {temp} C",
             f".lib {kit / LIBRARY} {lib}",
             f".temp {temp}",
             "",
             "* SOURCES",
             source("g", "g"),
             source("d", "d"),
             source("b", "b"),
             "",
             "* DEVICES, ONE PER LENGTH"]
    lines += [f"x{index} d g 0 b {model} w={WIDTH_UM:g} l={length:g}" for index, length in enumerate(axes["l"])]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save g d b"]
    for index in range(len(axes["l"])):
        lines.append("save " + " ".join(_name(device, index, quantity) for quantity in SAVED))

    for index, vsb in enumerate(axes["vsb"]):
        lines += [f"alter vb dc = {vsb:.12g}",
                  f"dc vg 0 {grid.vgs_stop:.12g} {grid.vgs_stop / vgs:.12g} "
                  f"vd 0 {grid.vds_stop:.12g} {grid.vds_stop / vds:.12g}",
                  f"write {raw_file(index)}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RAW FILES

def read_raw(path):
    """Every vector of a real ngspice binary raw file, by name, with the ngspice version."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LutError(f"cannot read {path}: {error.strerror}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise LutError(f"{path} is not a binary raw file")
    try:
        lines = head.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise LutError(f"{path} has a garbled header") from None

    fields, names, version = {}, [], None
    rows = iter(lines)
    for line in rows:
        key, _, value = line.partition(":")
        if key == "Variables":
            break
        fields[key] = value.strip()
        match = _VERSION.match(line)
        if match:
            version = match.group(1)
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise LutError(f"{path} lacks its variable or point count") from None
    if fields.get("Flags") != "real":
        raise LutError(f"{path} holds {fields.get('Flags')!r} data, expected real")
    for index, line in enumerate(rows):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise LutError(f"unparsed variable line in {path}: {line.strip()}")
        names.append(parts[1])
    if len(names) != count:
        raise LutError(f"{path} names {len(names)} variables, its header says {count}")
    if len(body) != count * points * 8:
        raise LutError(f"{path} holds {len(body)} bytes, expected {count * points * 8} for {points} points")
    if version is None:
        raise LutError(f"{path} does not name the ngspice version")

    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}, version


def _columns(vectors, device, lengths, path):
    found = {}
    for name, values in vectors.items():
        if name in ("v(g)", "v(d)", "v(b)", "v(v-sweep)"):
            continue
        match = _VECTOR.match(name)
        if match is None or match.group(2) != DEVICES[device] or match.group(3) not in SAVED:
            raise LutError(f"unexpected vector {name} in {path}")
        found[(int(match.group(1)), match.group(3))] = values
    for index in range(lengths):
        for quantity in SAVED:
            if (index, quantity) not in found:
                raise LutError(f"{path} lacks {_name(device, index, quantity)}")
    if len(found) != lengths * len(SAVED):
        raise LutError(f"{path} holds vectors of devices that are not in the deck")
    return found


def _sweep(vectors, name, expected, path):
    if name not in vectors:
        raise LutError(f"{path} lacks {name}")
    if not np.allclose(vectors[name], expected, rtol=0, atol=1e-9):
        raise LutError(f"{path} swept {name} away from the grid")


# BUILD

def _convert(saved):
    """Table quantities from the BSIM4 instance values of one device."""
    # BSIM4 reports the intrinsic charge matrix, where cgs and cgd are
    # negative and the overlap charge is left out. The tables hold physical
    # capacitances: cgs = cgso - cgs, cgd = cgdo - cgd, cgg = cgg + cgso +
    # cgdo + cgbo and cdd = cdd + cgdo. The drain junction is left out
    # because ad and pd are zero here and come from the layout.
    return {
        "id": saved["id"],
        "gm": saved["gm"],
        "gds": saved["gds"],
        "gmbs": saved["gmbs"],
        "cgg": saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"],
        "cgs": saved["cgso"] - saved["cgs"],
        "cgd": saved["cgdo"] - saved["cgd"],
        "cdd": saved["cdd"] + saved["cgdo"],
        "vth": saved["vth"],
        "vdsat": saved["vdsat"],
    }


def _gm_id(gm, current):
    # gm/ID gets its own table because it interpolates far better in Vgs
    # than gm and id taken apart. At Vds = 0 both are zero, so the column
    # takes the limit from the first Vds step.
    ratio = np.full(gm.shape, np.nan)
    inner = current[:, :, 1:, :] > 0
    ratio[:, :, 1:, :][inner] = gm[:, :, 1:, :][inner] / current[:, :, 1:, :][inner]
    ratio[:, :, 0, :] = ratio[:, :, 1, :]
    return ratio


def run(device, corner, grid, folder, target, kit, ngspice="ngspice", timeout=TIMEOUT_S):
    """One ngspice run over every length and Vsb of one device and corner, saved as one table."""
    axes = grid.axes()
    sign = POLARITY[device]
    folder = Path(folder)
    log = spice.run_batch(deck(device, corner, grid, kit), "lut.cir", folder, LutError, ngspice, timeout, "lut.log",
                          where=f" on {device} {corner}")
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if _TROUBLE.search(line):
            raise LutError(f"ngspice reports on line {number} of {log}: {line.strip()}")

    shape = (len(axes["l"]), len(axes["vgs"]), len(axes["vds"]), len(axes["vsb"]))
    saved = {quantity: np.empty(shape) for quantity in SAVED}
    gate, drain = np.meshgrid(axes["vgs"], axes["vds"], indexing="xy")
    versions = set()
    for slot, vsb in enumerate(axes["vsb"]):
        path = folder / raw_file(slot)
        vectors, version = read_raw(path)
        versions.add(version)
        points = len(next(iter(vectors.values())))
        if points != gate.size:
            raise LutError(f"{path} holds {points} points, expected {gate.size}")
        _sweep(vectors, "v(g)", sign["g"] * gate.ravel(), path)
        _sweep(vectors, "v(d)", sign["d"] * drain.ravel(), path)
        _sweep(vectors, "v(b)", np.full(gate.size, sign["b"] * vsb), path)
        columns = _columns(vectors, device, shape[0], path)
        for (index, quantity), values in columns.items():
            # Vgs runs fastest in the sweep, so each block of rows is one Vds.
            saved[quantity][index, :, :, slot] = values.reshape(shape[2], shape[1]).T
    if len(versions) != 1:
        raise LutError(f"raw files of {device} {corner} come from ngspice {sorted(versions)}")

    for quantity, values in saved.items():
        bad = np.argwhere(~np.isfinite(values))
        if bad.size:
            raise LutError(f"{quantity} of {device} {corner} is not finite at {_where(axes, bad[0])}")
    negative = np.argwhere(saved["id"][:, :, 1:, :] < 0)
    if negative.size:
        raise LutError(f"id of {device} {corner} is negative at {_where(axes, negative[0] + [0, 0, 1, 0])}")

    values = _convert(saved)
    values["gm_id"] = _gm_id(values["gm"], values["id"])
    bad = np.argwhere(~np.isfinite(values["gm_id"]))
    if bad.size:
        raise LutError(f"gm/ID of {device} {corner} is undefined at {_where(axes, bad[0])}")

    lib, temp = CORNERS[corner]
    target = Path(target)
    with open(target, "wb") as handle:
        np.savez(handle, device=DEVICES[device], corner=corner, lib=lib, temp_c=float(temp),
                 w_um=WIDTH_UM, **{f"axis_{name}": axes[name] for name in AXES},
                 **{name: value.astype(np.float32) for name, value in values.items()})
    for slot in range(len(axes["vsb"])):
        (folder / raw_file(slot)).unlink()
    return {"device": device, "corner": corner, "file": target.name, "version": versions.pop(),
            "sha256": _digest(target)}


def _where(axes, index):
    return ", ".join(f"{name} = {axes[name][position]:g} {AXIS_UNITS[name]}"
                     for name, position in zip(AXES, index))


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _tasks(devices, corners):
    return [(device_name(device), corner_name(corner)) for device in devices for corner in corners]


def build(out=DEFAULT_OUT, jobs=None, grid=GRID, devices=tuple(DEVICES), corners=tuple(CORNERS), kit=None,
          ngspice="ngspice", progress=sys.stderr):
    """Tables of every device and corner under out, one ngspice worker per run."""
    tasks = _tasks(devices, corners)
    if not tasks:
        raise LutError("no device and corner to build")
    grid.axes()
    kit = kit_folder(kit)
    if shutil.which(ngspice) is None:
        raise LutError(f"{ngspice} not found on PATH")
    limit = os.cpu_count() or 1
    jobs = limit if jobs is None else jobs
    if not 1 <= jobs <= limit:
        raise LutError(f"jobs must lie between 1 and {limit}, got {jobs}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / INDEX).unlink(missing_ok=True)
    runs = out / "runs"

    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        pending = [pool.submit(run, device, corner, grid, runs / f"{device}_{corner}",
                               out / table_file(device, corner), kit, ngspice)
                   for device, corner in tasks]
        try:
            for future in concurrent.futures.as_completed(pending):
                results.append(future.result())
                if progress is not None:
                    print(f"lut: {len(results)} of {len(tasks)} runs done", file=progress, flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    versions = {result["version"] for result in results}
    if len(versions) != 1:
        raise LutError(f"runs come from ngspice {sorted(versions)}")
    index = {
        "kit": str(kit),
        "ngspice": versions.pop(),
        "w_um": WIDTH_UM,
        "grid": grid.describe(),
        "units": {**UNITS, "id_per_w": "A/um"},
        "tables": {f"{result['device']}/{result['corner']}": {
            "file": result["file"], "model": DEVICES[result["device"]], "lib": CORNERS[result["corner"]][0],
            "temp_c": CORNERS[result["corner"]][1], "sha256": result["sha256"]}
            for result in sorted(results, key=lambda item: (item["device"], item["corner"]))},
    }
    (out / INDEX).write_text(json.dumps(index, indent=2) + "\n")
    return index


# LOOKUP

class Table:
    def __init__(self, device, corner, axes, values, temp_c):
        self.device = device
        self.corner = corner
        self.temp_c = temp_c
        self.axes = axes
        self.w_um = WIDTH_UM
        grid = tuple(axes[name] for name in AXES)
        self._interpolators = {name: RegularGridInterpolator(grid, values[name], method="linear",
                                                             bounds_error=False, fill_value=np.nan)
                               for name in QUANTITIES}

    def _points(self, l, vgs, vds, vsb):
        try:
            coordinates = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, vgs, vds, vsb)))
        except (TypeError, ValueError):
            raise LutError("lookup needs numbers for l, vgs, vds and vsb") from None
        for name, values in zip(AXES, coordinates):
            axis = self.axes[name]
            outside = ~((values >= axis[0]) & (values <= axis[-1]))
            if np.any(outside):
                value = values[outside].flat[0]
                raise LutError(f"{name} = {value:g} {AXIS_UNITS[name]} is outside the {self.device} "
                               f"{self.corner} table ({axis[0]:g} to {axis[-1]:g} {AXIS_UNITS[name]})")
        return np.stack(coordinates, axis=-1)

    def at(self, l, vgs, vds, vsb):
        """Every quantity at L in um and Vgs, Vds, Vsb in V (magnitudes for the pfet), for W = 10 um."""
        points = self._points(l, vgs, vds, vsb)
        shape = points.shape[:-1]
        flat = points.reshape(-1, len(AXES))
        result = {name: interpolator(flat).reshape(shape) for name, interpolator in self._interpolators.items()}
        result["id_per_w"] = result["id"] / self.w_um
        if not shape:
            return {name: float(value) for name, value in result.items()}
        return result

    def vgs_for(self, l, vds, vsb, gm_id=None, id_per_w=None):
        """Vgs in V that gives gm/ID in 1/V or ID/W in A/um, from the interpolated table."""
        if (gm_id is None) == (id_per_w is None):
            raise LutError("vgs_for needs exactly one target, gm_id or id_per_w")
        vgs = self.axes["vgs"]
        points = self._points(np.full(vgs.shape, l), vgs, np.full(vgs.shape, vds), np.full(vgs.shape, vsb))
        if gm_id is not None:
            name, target, unit, sign = "gm/ID", float(gm_id), "1/V", -1.0
            values = -self._interpolators["gm_id"](points)
        else:
            name, target, unit, sign = "ID/W", float(id_per_w), "A/um", 1.0
            values = self._interpolators["id"](points) / self.w_um
        if not math.isfinite(target):
            raise LutError(f"{name} target must be finite, got {target}")
        where = f"L = {l:g} um, Vds = {vds:g} V, Vsb = {vsb:g} V"

        # Both targets are searched on the branch that rises without a break
        # up to the top of the Vgs axis, with gm/ID negated. For gm/ID this
        # is moderate and strong inversion, up to the weak inversion peak.
        start = len(values) - 1
        while start > 0 and values[start - 1] < values[start]:
            start -= 1
        if start == len(values) - 1:
            raise LutError(f"{name} does not change with Vgs at {where}")
        goal = sign * target
        if not values[start] <= goal <= values[-1]:
            ends = sorted((sign * values[start], sign * values[-1]))
            raise LutError(f"{name} of {target:g} {unit} is out of reach at {where}, "
                           f"the table spans {ends[0]:g} to {ends[1]:g} {unit}")

        # Within one Vgs cell the interpolation is linear in Vgs, so the root
        # in the cell that brackets the target is exact.
        cell = start + int(np.searchsorted(values[start:], goal, side="left")) - 1
        cell = min(max(cell, start), len(values) - 2)
        fraction = (goal - values[cell]) / (values[cell + 1] - values[cell])
        return float(vgs[cell] + fraction * (vgs[cell + 1] - vgs[cell]))


def _read_index(folder):
    path = Path(folder) / INDEX
    try:
        index = json.loads(path.read_text())
    except FileNotFoundError:
        raise LutError(f"table index {path} not found, run python -m clindb.lut build") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LutError(f"cannot read table index {path}: {_one_line(error)}") from None
    if not isinstance(index, dict) or not isinstance(index.get("tables"), dict) or "grid" not in index:
        raise LutError(f"table index {path} is garbled")
    return index, path


def _index_axes(index, path):
    try:
        data = dict(index["grid"])
        data["lengths"] = tuple(float(value) for value in data["lengths"])
        return Grid(**data).axes()
    except (TypeError, ValueError, KeyError):
        raise LutError(f"grid in table index {path} is garbled") from None


def load(folder, device, corner):
    """The table of one device ("nfet" or "pfet") and corner (name or (lib, temperature in C))."""
    device, corner = device_name(device), corner_name(corner)
    index, index_path = _read_index(folder)
    entry = index["tables"].get(f"{device}/{corner}")
    if not isinstance(entry, dict) or "file" not in entry or "sha256" not in entry:
        raise LutError(f"table index {index_path} has no {device} {corner} table")
    path = Path(folder) / entry["file"]
    if not path.is_file():
        raise LutError(f"table {path} not found")
    if _digest(path) != entry["sha256"]:
        raise LutError(f"table {path} does not match its index {index_path}")
    axes = _index_axes(index, index_path)

    try:
        with np.load(path, allow_pickle=False) as archive:
            stored = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"cannot read table {path}: {_one_line(error)}") from None
    for name in ("device", "corner", *(f"axis_{axis}" for axis in AXES), *QUANTITIES):
        if name not in stored:
            raise LutError(f"table {path} lacks {name}")
    if str(stored["device"]) != DEVICES[device] or str(stored["corner"]) != corner:
        raise LutError(f"table {path} holds {stored['device']} {stored['corner']}, not {device} {corner}")
    for name in AXES:
        if not np.array_equal(stored[f"axis_{name}"], axes[name]):
            raise LutError(f"{name} axis of table {path} does not match its index {index_path}")
    shape = tuple(len(axes[name]) for name in AXES)
    values = {}
    for name in QUANTITIES:
        value = np.asarray(stored[name], dtype=float)
        if value.shape != shape:
            raise LutError(f"{name} in table {path} has shape {value.shape}, expected {shape}")
        if not np.all(np.isfinite(value)):
            raise LutError(f"{name} in table {path} is not finite everywhere")
        values[name] = value
    return Table(device, corner, axes, values, CORNERS[corner][1])


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"lut: error: {_one_line(message)}\n")


def main(argv=None):
    parser = _Parser(prog="python -m clindb.lut", description="gm/ID tables of the SKY130 5 V devices")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="sweep every device and corner in ngspice")
    command.add_argument("--out", type=Path, default=DEFAULT_OUT)
    command.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, all cores by default")
    args = parser.parse_args(argv)

    try:
        index = build(args.out, jobs=args.jobs)
    except (LutError, OSError, BrokenProcessPool) as error:
        print(f"lut: error: {_one_line(error)}", file=sys.stderr)
        return 1
    print(f"lut: {len(index['tables'])} tables in {args.out}, ngspice {index['ngspice']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
