import re
import sys
from pathlib import Path

import numpy

from clindb import spice

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "netlist" / "vga_cells.spice"
EXTRACTED = ROOT / "build" / "extracted"
KINDS = {"x": "devices", "r": "resistors", "c": "capacitors"}


class BenchError(ValueError):
    pass


def counts(text):
    """Devices, resistors, capacitors and nodes of every subcircuit in a netlist."""
    found, current = {}, None
    for card in spice.cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"devices": 0, "resistors": 0, "capacitors": 0, "nodes": set(words[2:])}
            found[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is None:
            raise BenchError(f"card outside a subcircuit: {card[:60]}")
        elif head[0] in KINDS:
            pins = [word for word in words[1:] if "=" not in word]
            current[KINDS[head[0]]] += 1
            current["nodes"].update(pins[:4] if head[0] == "x" and len(pins) > 3 else pins[:2])
        else:
            raise BenchError(f"cannot count the card {card[:60]}")
    return {name: {**row, "nodes": len(row["nodes"])} for name, row in found.items()}


def table(schematic, extracted):
    lines = ["| Cell | Schematic devices | Schematic nodes | Extracted devices | Resistors | Capacitors | "
             "Extracted nodes |", "| --- |" + " ---: |" * 6]
    for name, row in schematic.items():
        if name not in extracted:
            raise BenchError(f"no extracted {name}")
        drawn = extracted[name]
        lines.append(f"| {name} | {row['devices']} | {row['nodes']} | {drawn['devices']} | {drawn['resistors']} | "
                     f"{drawn['capacitors']} | {drawn['nodes']} |")
    return "\n".join(lines)


def terminal_resistance(text, port="a"):
    """Resistance from a port to the terminal of every transistor on it, as (model, w, ohms), in an R C extraction."""
    cards = [card.split() for card in spice.cards(text)]
    resistors = [(words[1], words[2], float(words[3])) for words in cards if words[0][0] in "rR"
                 and words[1].split("__")[0] == port]
    if not resistors:
        raise BenchError(f"no resistor on {port}, so it is not an R C extraction")
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        if ohms <= 0:
            raise BenchError(f"a resistor of {ohms} ohm on {port}")
        i, j = index[first], index[second]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    if port not in index:
        raise BenchError(f"no resistor reaches the port {port}")
    keep = [number for number in range(len(nodes)) if number != index[port]]
    impedance = numpy.linalg.inv(conductance[numpy.ix_(keep, keep)])
    found = []
    for words in cards:
        if words[0][0] not in "xX":
            continue
        width = float(re.search(r"\bw=(\S+)", " ".join(words)).group(1))
        model = next(word for word in words if "fet" in word)
        for net in (words[1], words[3]):
            if net in index and net != port:
                where = keep.index(index[net])
                found.append((model.split("__")[-1], width, float(impedance[where, where])))
    return found


def terminal_table(texts):
    lines = ["| Cell | Device | Finger w (um) | Port a to terminal (ohm) |", "| --- | --- | ---: | ---: |"]
    for name, text in texts.items():
        seen = set()
        for model, width, ohms in terminal_resistance(text):
            key = (model, width)
            if key not in seen:
                seen.add(key)
                lines.append(f"| {name} | {model} | {width:g} | {ohms:.1f} |")
    return "\n".join(lines)


def main(schematic_path=SCHEMATIC, folder=EXTRACTED):
    try:
        schematic = counts(Path(schematic_path).read_text())
        extracted = {}
        for name in schematic:
            path = Path(folder) / f"{name}.spice"
            if not path.is_file():
                raise BenchError(f"no {path}, run make extract first")
            extracted.update(counts(path.read_text()))
        print(table(schematic, extracted))
        texts = {name: (Path(folder) / f"{name}.spice").read_text() for name in schematic if name.startswith("vga_sw_")}
        print()
        print(terminal_table(texts))
    except (BenchError, OSError) as error:
        print(f"bench cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
