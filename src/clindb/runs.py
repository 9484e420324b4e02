import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "vga_fine"
LIMITS = Path("signoff") / f"{DESIGN}.limits.toml"
SIGNOFF = Path("build") / "signoff" / DESIGN
_SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class RunsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str                      # as signoff names its run folders: tt, ss, tt_sample_3
    process: str
    vdd_v: float
    temperature_c: float
    rescap: str | None             # res and cap both high or low, None for typical
    sample: int | None

    def run_options(self):
        """Keyword arguments of spice.run_bench for this corner."""
        return {"corner": self.process, "vdd_v": self.vdd_v, "temperature_c": self.temperature_c,
                "sample": self.sample, "rescap": self.rescap}

    def title(self):
        """The first line signoff writes into its deck of this corner."""
        text = f"* run at {self.process}, {self.vdd_v:g} V, {self.temperature_c:g} C"
        return text + (f", res {self.rescap}, cap {self.rescap}" if self.rescap else "")


def corner(name, root=ROOT):
    """The conditions of a corner of the specification, or of one of its mismatch samples."""
    match = _SAMPLE.match(name)
    base, sample = (match.group(1), int(match.group(2))) if match else (name, None)
    path = Path(root) / LIMITS
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunsError(f"cannot read the corners of {path}: {error}") from None
    for entry in limits.get("corner", []):
        if entry.get("name") == base:
            res, cap = entry.get("res"), entry.get("cap")
            if res != cap:
                raise RunsError(f"corner {base} has res {res} and cap {cap}, and only equal ones are run")
            return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), res, sample)
    raise RunsError(f"{path} has no corner {base}")


def _words(lines):
    return [" ".join(line.split()) for line in lines]


def _blocks(text):
    """(name, cards) of every subcircuit in a netlist, in order."""
    blocks, current = [], None
    for card in _words(spice.cards(text)):
        head = card.split()
        if head[0].lower() == ".subckt":
            current = (head[1], [card])
        elif current is not None:
            current[1].append(card)
            if head[0].lower() == ".ends":
                blocks.append((current[0], tuple(current[1])))
                current = None
    return blocks


def _same_cells(text, netlists, extracted):
    """Whether every cell of the run is one of the netlists' cells, as written or as signoff extracted it.

    signoff extracts the drawn cells in the same run and puts a drawn cell
    that a bench names beside the schematic hierarchy, so a cell may come
    twice.
    """
    allowed, needed = {}, set()
    for path in map(Path, netlists):
        versions = [path] + ([extracted / path.name] if (extracted / path.name).is_file() else [])
        for version in versions:
            for name, cards in _blocks(version.read_text()):
                allowed.setdefault(name, set()).add(cards)
                needed.add(name)
    theirs = _blocks(text)
    return bool(theirs) and {name for name, _ in theirs} == needed and all(
        cards in allowed.get(name, ()) for name, cards in theirs)


def _holds_deck(text, deck_text):
    """Whether the run's deck holds every card of the bench after its title, in order and unbroken."""
    ours = _words(spice.cards(deck_text.partition("\n")[2]))
    ours = [card for card in ours if card.lower() != ".end"]
    theirs = _words(spice.cards(text))
    width = len(ours)
    return any(theirs[start:start + width] == ours for start in range(len(theirs) - width + 1))


def signoff_folder(bench, corner_entry, deck_text, netlists, root=ROOT):
    """The folder of signoff's run of this deck on these netlists at this corner, or None where it made none.

    A run counts only where its deck, its cells and its corner are the ones
    asked for, so a folder left from another tree is never read. A report
    that is there but cannot be read is an error.
    """
    base = Path(root) / SIGNOFF
    report = base / "report.json"
    if not report.is_file():
        return None
    try:
        verdict = json.loads(report.read_text())
        checks = verdict["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunsError(f"{report} cannot be read: {error}") from None
    if verdict.get("name") != DESIGN or "spec" not in checks:
        return None

    folder = base / "spec" / bench / corner_entry.name
    deck, cells = folder / "run.sp", folder / "cells.spice"
    if not (deck.is_file() and cells.is_file() and (folder / "run.log").is_file()):
        return None
    text = deck.read_text()
    first = text.partition("\n")[0].strip()
    if first != corner_entry.title():
        return None
    if not (_same_cells(cells.read_text(), netlists, base / "netlists") and _holds_deck(text, deck_text)):
        return None
    return folder


def log_of(folder):
    """ngspice's output of a signoff run."""
    return (Path(folder) / "run.log").read_text()
