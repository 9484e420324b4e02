import math
import os
import re
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from clindb import codes, linearity, noise, settle, spice
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine", "vga_cells")]
EXTRACTED = ROOT / "build" / "signoff" / "vga_fine" / "netlists"
RULES = {"one finger per instance": None, "fingers of at most 40 um": 40.0, "fingers of at most 20 um": 20.0}
REFERENCE = "one finger per instance"
DECKS = ("codes", "settle", "noise")
PAIRS = 2                          # of every case and deck
LIMITS = {"codes": (("dnl_lsb", 0.01), ("inl_lsb", 0.01), ("span_db", 0.002)),
          "settle": (("error_lsb", 0.01),),
          "noise": (("hold_mv_rms", None),)}
NOISE_SHARE = 0.01                 # of the hold part, which the .noise analysis gives without draws
MOSFET = re.compile(r"^(x\S+)((?: \S+){4} sky130_fd_pr__[np]fet_\S+) w=(\S+)( .*)$", re.IGNORECASE)


class BenchError(ValueError):
    pass


def split(text, widest):
    lines = []
    for line in text.splitlines():
        match = MOSFET.match(line)
        if match is None:
            if re.search(r"__[np]fet_", line):
                raise BenchError(f"cannot read the MOSFET line {line!r} of vga_fine")
            lines.append(line)
            continue
        name, body, width, rest = match.group(1), match.group(2), float(match.group(3)), match.group(4)
        count = math.ceil(width / widest)
        if count == 1:
            lines.append(line)
        else:
            lines += [f"{name}_f{index}{body} w={width / count:.9g}{rest}" for index in range(1, count + 1)]
    return "\n".join(lines) + "\n"


def flat_counts(paths, top="vga_fine"):
    # The first definition of a cell wins, as in ngspice.
    cells, body = {}, []
    for path in paths:
        for card in spice.cards(Path(path).read_text()):
            words = card.lower().split()
            if words[0] == ".subckt":
                name, ports, body = words[1], words[2:], []
            elif words[0] == ".ends":
                cells.setdefault(name, (ports, body))
            else:
                body.append(words)

    counts = {"mosfet": 0, "mim": 0, "capacitor": 0}
    nets = set()

    def walk(cell, outer, prefix):
        ports, body = cells[cell]
        local = dict(zip(ports, outer))
        for words in body:
            pins = [word for word in words[1:] if "=" not in word]
            model = pins[-1]
            if words[0].startswith("x") and model in cells:
                walk(model, [local.get(pin, prefix + pin) for pin in pins[:-1]], f"{prefix}{words[0]}.")
                continue
            if words[0].startswith("c"):
                kind, pins = "capacitor", pins[:2]
            elif words[0].startswith("x") and re.search(r"__[np]fet_", model):
                kind, pins = "mosfet", pins[:4]
            elif words[0].startswith("x") and "cap_mim" in model:
                kind, pins = "mim", pins[:2]
            else:
                raise BenchError(f"cannot count the card {' '.join(words)!r} of {cell}")
            counts[kind] += 1
            nets.update(local.get(pin, prefix + pin) for pin in pins)

    if top not in cells:
        raise BenchError(f"no {top} in {', '.join(str(path) for path in paths)}")
    walk(top, cells[top][0], "")
    return counts, len(nets)


def run(deck, cells, folder, core, start):
    # Linux sets the affinity of the calling thread only, and ngspice inherits it.
    os.sched_setaffinity(0, {core})
    start.wait()
    began = time.perf_counter()
    if deck == "codes":
        gains, _ = codes.run_schematic(DECK_TEXTS[deck], cells, folder, KIT)
        return time.perf_counter() - began, codes.figures(gains)
    spice.run_bench(DECK_TEXTS[deck], deck, cells, folder, KIT, BenchError)
    elapsed = time.perf_counter() - began
    return elapsed, {"settle": settle, "noise": noise}[deck].read_run(folder)


def disagreement(deck, figures, reference):
    found = []
    for name, limit in LIMITS[deck]:
        if limit is None:
            off, limit = abs(figures[name] / reference[name] - 1), NOISE_SHARE
        else:
            off = abs(figures[name] - reference[name])
        if not off <= limit:
            found.append(f"{name} {figures[name]:.5g} against {reference[name]:.5g}")
    return found


def main():
    global KIT, DECK_TEXTS

    # EXTRACTED CELLS
    extracted = [EXTRACTED / f"{cell}.spice" for cell in ("vga_caps", "vga_ota")]
    for path in extracted:
        if not path.is_file() or f".subckt {path.stem} " not in path.read_text():
            print(f"bench fingers: no extracted {path.stem} in {EXTRACTED.relative_to(ROOT)}, run signoff first",
                  file=sys.stderr)
            return 1

    cores = sorted(os.sched_getaffinity(0))[:2]
    if len(cores) < 2:
        print("bench fingers: a pair needs two cores, and only one is allowed", file=sys.stderr)
        return 1
    try:
        KIT = specs.check_kit("sky130A")
    except specs.SpecError as error:
        print(f"bench fingers: {error}", file=sys.stderr)
        return 1
    DECK_TEXTS = {deck: (ROOT / "benches" / f"{deck}.sp").read_text() for deck in DECKS}
    FAILURES = (BenchError, codes.CodesError, settle.SettleError, noise.NoiseError, linearity.LinearityError,
                specs.SpecError)

    with tempfile.TemporaryDirectory(prefix="clindb-bench-fingers-") as scratch:
        scratch = Path(scratch)

        # CASES
        stage = SCHEMATIC[2:]
        cases = {"schematic": SCHEMATIC}
        try:
            for rule, widest in RULES.items():
                paths = stage
                if widest is not None:
                    paths = [scratch / f"vga_fine_{widest:g}um.spice"]
                    paths[0].write_text(split("".join(path.read_text() for path in stage), widest))
                cases[rule] = [*extracted, *paths]
            counted = {case: flat_counts(cells) for case, cells in cases.items()}
        except BenchError as error:
            print(f"bench fingers: {error}", file=sys.stderr)
            return 1
        for case, (counts, nodes) in counted.items():
            print(f"bench fingers: {case}: {counts['mosfet']} MOSFETs, {counts['mim']} MIM units, "
                  f"{counts['capacitor']} other capacitors, {nodes} nodes")

        # PAIRS
        results = {}
        with ThreadPoolExecutor(2) as pool:
            for repeat in range(1, PAIRS + 1):
                near, far = cores if repeat % 2 else cores[::-1]
                for deck in DECKS:
                    for number, (case, cells) in enumerate(cases.items()):
                        start = threading.Barrier(2)
                        folders = [scratch / f"{deck}_{number}_{repeat}_{side}" for side in ("case", "schematic")]
                        jobs = [pool.submit(run, deck, cells, folders[0], near, start),
                                pool.submit(run, deck, SCHEMATIC, folders[1], far, start)]
                        try:
                            (elapsed, figures), (beside, _) = (job.result() for job in jobs)
                        except FAILURES as error:
                            print(f"bench fingers: {deck}, {case}: {error}", file=sys.stderr)
                            return 1
                        results.setdefault((deck, case), []).append((elapsed, beside, figures))
                        print(f"bench fingers: {deck}, {case}, pair {repeat}: {elapsed:.1f} s on core {near} against "
                              f"{beside:.1f} s for the schematic on core {far}, {elapsed / beside:.2f} times")

    # RANGES AND AGREEMENT
    failed = False
    for (deck, case), runs in results.items():
        times = [elapsed for elapsed, _, _ in runs]
        ratios = [elapsed / beside for elapsed, beside, _ in runs]
        print(f"bench fingers: {deck}, {case}: {min(times):.1f} to {max(times):.1f} s, "
              f"{min(ratios):.2f} to {max(ratios):.2f} times the schematic beside it")
    for (deck, case), runs in results.items():
        shown = ", ".join(f"{name} {runs[0][2][name]:.5g}" for name, _ in LIMITS[deck])
        if case == "schematic":
            print(f"bench fingers: {deck}, {case}: {shown}")
            continue
        reference = results[deck, REFERENCE][0][2]
        found = [item for _, _, figures in runs for item in disagreement(deck, figures, reference)]
        if found:
            failed = True
            print(f"bench fingers: {deck}, {case}: disagrees with {REFERENCE}: {'; '.join(found)}")
        else:
            print(f"bench fingers: {deck}, {case}: {shown}, agrees with {REFERENCE}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
