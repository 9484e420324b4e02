import subprocess
import sys
import tempfile
import time
from pathlib import Path

from clindb import noise, ota, settle, sizing, spice, stage, switches
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine")]
SWEEPS = ROOT / "tests" / "cases" / "switches"
MODULES = {"settle": settle, "noise": noise}
CYCLES = {("settle", False): settle.cycle_count(2), ("settle", True): settle.cycle_count(2, settle.REFERENCE_WARMUP_CYCLES),
          ("noise", False): noise.WARMUP_CYCLES + noise.MEASURED_CYCLES,
          ("noise", True): noise.REFERENCE_WARMUP_CYCLES + noise.REFERENCE_MEASURED_CYCLES}


class BenchError(ValueError):
    pass


def deck_inputs():
    """The arguments that the stage command gives the settle and noise generators, with the recorded sweeps."""
    design = sizing.design_for(specs.load(sizing.RELEASE_SPEC))
    curves = [switches.read_curve((SWEEPS / name).read_text(), temperature)
              for name, temperature in (("ron_85.txt", 85.0), ("ron_m40.txt", -40.0))]
    reference = switches.Reference(switches.REFERENCE_WN_UM, switches.REFERENCE_WN_UM * switches.PMOS_RATIO,
                                   tuple(curves))
    figures, _ = ota.design(ROOT / "build" / "lut", sizing.budget_figures(design))
    captured = {}
    kept = {name: module.deck for name, module in MODULES.items()}
    for name, module in MODULES.items():
        module.deck = lambda *arguments, name=name: captured.setdefault(name, arguments) and ""
    try:
        stage.benches(design, switches.switch_plan(design, reference, gate_f=stage.pair_gate(figures)[0]), figures,
                      stage.wiring(design, ROOT / "netlist" / "summing.json"))
    finally:
        for name, module in MODULES.items():
            module.deck = kept[name]
    return captured


def timed(name, text, kit_dir, reference):
    with tempfile.TemporaryDirectory(prefix=f"clindb-bench-{name}-") as folder:
        start = time.perf_counter()
        try:
            spice.run_bench(text, name, NETLISTS, folder, kit_dir, BenchError)
        except BenchError as error:
            print(f"bench {name}: {error}", file=sys.stderr)
            raise SystemExit(1)
        elapsed = time.perf_counter() - start
        if reference:
            MODULES[name].read_run(folder, reference=True)
        else:
            post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), folder],
                                  capture_output=True, text=True, timeout=60)
            if post.returncode != 0:
                print(f"bench {name}: {post.stderr.strip()}", file=sys.stderr)
                raise SystemExit(1)
    return elapsed


# LIBRARY ALONE
# spice.run_bench reads the kit through its .lib at tt, which takes seconds of
# every run here. signoff includes the model files of the corner instead.
kit = specs.check_kit("sky130A")
with tempfile.TemporaryDirectory(prefix="clindb-bench-library-") as folder:
    empty = "clindb library load\nvload load 0 1\nrload load 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    start = time.perf_counter()
    spice.run_bench(empty, "library", [], folder, kit, BenchError)
    library = time.perf_counter() - start
print(f"bench hold: the kit's library alone at tt on one core in {library:.1f} s")

# SETTLE AND NOISE AT TT
inputs = deck_inputs()
for name, module in MODULES.items():
    committed = (ROOT / "benches" / f"{name}.sp").read_text()
    if module.deck(*inputs[name]) != committed:
        print(f"bench {name}: benches/{name}.sp is not the deck of this tree", file=sys.stderr)
        raise SystemExit(1)
    for label, text, reference in (("deck", committed, False),
                                   ("reference deck", module.reference_deck(*inputs[name]), True)):
        elapsed = timed(name, text, kit, reference)
        print(f"bench {name}: one run of the {label} ({CYCLES[name, reference]} cycles) on the schematic at tt "
              f"on one core in {elapsed:.1f} s")
