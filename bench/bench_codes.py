import sys
import tempfile
import time
from pathlib import Path

from clindb import codes
from clindb import spec as specs

BUDGET_S = 180.0
ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine")]

bench = (ROOT / "benches" / "codes.sp").read_text()
with tempfile.TemporaryDirectory(prefix="clindb-bench-codes-") as folder:
    start = time.perf_counter()
    try:
        gains, _ = codes.run_schematic(bench, NETLISTS, folder, specs.check_kit("sky130A"))
    except (codes.CodesError, specs.SpecError) as error:
        print(f"bench codes: {error}", file=sys.stderr)
        raise SystemExit(1)
    elapsed = time.perf_counter() - start
verdict = "within" if elapsed < BUDGET_S else "over"
print(f"bench codes: one run of {len(gains)} codes on the schematic at tt on one core in {elapsed:.1f} s, "
      f"{verdict} the {BUDGET_S:g} s budget")
raise SystemExit(0 if elapsed < BUDGET_S else 1)
