import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layers import DRAWN

SCRIPT = Path(__file__).with_name("mosfets.tcl")
MODELS = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5"}
TIMEOUT_S = 300


class MosfetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mosfet:
    kind: str                      # nfet or pfet
    w: float                       # um
    l: float                       # um

    @property
    def cell(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        return f"clindb_{self.kind}_w{text(self.w)}_l{text(self.l)}"


@dataclass
class Terminals:
    """Places of a generated device in its own cell, in um."""
    diff: db.DBox
    gate: db.DBox                  # met1 pad on the gate contact
    left: db.DBox                  # met1 strip on the left diffusion
    right: db.DBox


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MosfetError("PDK_ROOT is not set, so Magic's sky130A device generators cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MosfetError(f"no Magic start-up file at {path}")
    return path


def generate(devices, folder):
    """Draw each device with Magic's generator in one batch run and return its GDS by device."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    devices = sorted(set(devices), key=lambda device: device.cell)
    listing = folder / "mosfets.txt"
    listing.write_text("".join(f"{device.cell} {MODELS[device.kind]} {device.w:g} {device.l:g}\n"
                               for device in devices))
    for device in devices:
        (folder / f"{device.cell}.gds").unlink(missing_ok=True)

    environment = dict(os.environ, CLINDB_DEVICES=str(listing), CLINDB_GDS=str(folder))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise MosfetError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MosfetError(f"magic did not finish {len(devices)} devices in {TIMEOUT_S} s") from error
    (folder / "mosfets.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MosfetError(f"magic exited with {result.returncode}, see {folder / 'mosfets.log'}")

    paths = {}
    for device in devices:
        path = folder / f"{device.cell}.gds"
        if not path.is_file():
            raise MosfetError(f"magic wrote no {path.name}, see {folder / 'mosfets.log'}")
        paths[device] = path
    return paths


def terminals(layout, cell):
    """Diffusion, gate pad and the two diffusion strips of a one-finger device."""
    def boxes(name):
        index = layout.find_layer(*DRAWN[name])
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

    diffs = boxes("diff")
    if len(diffs) != 1:
        raise MosfetError(f"{cell.name} has {len(diffs)} diffusions, not one")
    diff = diffs[0]

    metal = boxes("met1")
    gates = [box for box in metal if box.bottom >= diff.top]
    strips = sorted((box for box in metal if box.top <= diff.top and box.height() > box.width()),
                    key=lambda box: box.left)
    if len(gates) != 1 or len(strips) != 2:
        raise MosfetError(f"{cell.name} has {len(gates)} gate pads and {len(strips)} diffusion strips "
                          "on met1, not one and two")
    return Terminals(diff, gates[0], strips[0], strips[1])
