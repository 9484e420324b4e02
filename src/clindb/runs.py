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


def _instances(cards):
    """(depth, instance, cell) of every subcircuit instance outside a .control block, depth 0 at the top."""
    depth, control = 0, False
    for card in cards:
        head = card.split()
        keyword = head[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword in (".subckt", ".ends"):
            depth += 1 if keyword == ".subckt" else -1
        elif keyword.startswith("x"):
            yield depth, head[0], next(word for word in reversed(head) if "=" not in word)


def _versions(paths):
    versions = {}
    for path in paths:
        for name, cards in _blocks(path.read_text()):
            versions.setdefault(name, set()).add(cards)
    return versions


def _renamed(cards, instances):
    """The cards as signoff writes them where these instances are of a flat cell, xdut.x1.n as xdut.x1_n."""
    if not instances:
        return cards
    pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, sorted(instances))) + r")\.([\w.]+)")
    return [pattern.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), card)
            for card in cards]


def _cells_difference(text, deck_cards, netlists, extracted):
    """Why the run's cells are not those of this deck, or None, and the names of the cells given flat.

    A cell may come as our schematic or as signoff's extraction, and the
    settle run holds vga_caps both ways. The run must hold exactly the cells
    that the deck instantiates and, in turn, the cells it was given.
    """
    schematic = _versions(map(Path, netlists))
    drawn = _versions(path for path in (extracted / Path(netlist).name for netlist in netlists) if path.is_file())
    supplied = _blocks(text)
    if not supplied:
        return "cells.spice holds no subcircuit", set()
    for name, cards in supplied:
        if cards not in schematic.get(name, set()) | drawn.get(name, set()):
            return f"cells.spice holds a {name} that is neither our schematic nor signoff's extraction", set()

    known = set(schematic) | set(drawn)
    needed, waiting = set(), {cell for _, _, cell in _instances(deck_cards)} & known
    while waiting:
        name = waiting.pop()
        needed.add(name)
        for block, cards in supplied:
            if block == name:
                waiting |= ({cell for _, _, cell in _instances(cards)} & known) - needed
    held = {name for name, _ in supplied}
    if held != needed:
        return f"cells.spice holds {sorted(held)} where the deck needs {sorted(needed)}", set()
    return None, {name for name, cards in supplied if cards in drawn.get(name, set())}


def _deck_difference(text, deck_cards):
    """Why the run's deck does not hold every card of ours, in order and unbroken, or None."""
    theirs = _words(spice.cards(text))
    width = len(deck_cards)
    starts = [start for start, card in enumerate(theirs) if card == deck_cards[0]]
    if any(theirs[start:start + width] == deck_cards for start in starts):
        return None
    if not starts:
        return f"run.sp has no card '{deck_cards[0][:80]}'"
    window = theirs[starts[0]:starts[0] + width] + [""] * width
    ours, written = next((ours, written) for ours, written in zip(deck_cards, window) if ours != written)
    return f"the deck has '{ours[:80]}' where run.sp has '{written[:80]}'"


def _difference(folder, corner_entry, deck_text, netlists, extracted):
    """Why the run in folder is not signoff's run of this deck at this corner, or None."""
    files = [folder / name for name in ("run.sp", "cells.spice", "run.log")]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        return f"{folder} has no {' or '.join(missing)}"
    text = files[0].read_text()
    if text.partition("\n")[0].strip() != corner_entry.title():
        return f"run.sp does not begin with '{corner_entry.title()}'"

    ours = [card for card in _words(spice.cards(deck_text.partition("\n")[2])) if card.lower() != ".end"]
    if not ours:
        return "the deck holds no card"
    reason, flat = _cells_difference(files[1].read_text(), ours, netlists, extracted)
    if reason is not None:
        return reason
    top = {instance for depth, instance, cell in _instances(ours) if depth == 0 and cell in flat}
    return _deck_difference(text, _renamed(ours, top))


def signoff_folder(bench, corner_entry, deck_text, netlists, root=ROOT):
    """The folder of signoff's run of this deck at this corner, or None where signoff ran no spec check.

    A run counts only where its deck, its cells and its corner are the ones
    asked for, and a drawn cell only as signoff extracted it in its netlists
    folder, so a folder left from another tree is never read. Where the
    report holds the spec check, a missing or different run is an error and
    is never replaced by a run of our own.
    """
    base = Path(root) / SIGNOFF
    report = base / "report.json"
    if not report.is_file():
        return None
    try:
        verdict = json.loads(report.read_text())
        checks, name = verdict["checks"], verdict["name"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunsError(f"{report} cannot be read: {error}") from None
    if name != DESIGN or not isinstance(checks, dict):
        raise RunsError(f"{report} cannot be read: it is not a report on {DESIGN}")
    if "spec" not in checks:
        return None

    folder = base / "spec" / bench / corner_entry.name
    reason = _difference(folder, corner_entry, deck_text, netlists, base / "netlists")
    if reason is not None:
        raise RunsError(f"No run of signoff's matches the {bench} deck at {corner_entry.name}: {reason}. "
                        "Run signoff again on this tree (make signoff).")
    return folder


def log_of(folder):
    """ngspice's output of a signoff run."""
    return (Path(folder) / "run.log").read_text()
