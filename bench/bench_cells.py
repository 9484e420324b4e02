import sys
from pathlib import Path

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
    except (BenchError, OSError) as error:
        print(f"bench cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
