import re
import sys
import tempfile
import time
from pathlib import Path

from clindb import codes, netlist, piecewise, sizing
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine")]
SHARE = 0.5                        # of the two-cycle deck that it replaced

bench = (ROOT / "benches" / "codes.sp").read_text()
vcmx = float(re.search(r"^\.param vcm=\S+ vcmx=(\S+)$", bench, re.MULTILINE).group(1))
design = sizing.design_for(specs.load(sizing.RELEASE_SPEC))
table = [row[:4] for row in piecewise.rows(design.plan, design.split)]
reference = codes.reference_deck(table, vcmx, netlist.fine_ports(design.array))

times = {}
for name, text, is_reference in (("one-cycle", bench, False), ("two-cycle", reference, True)):
    with tempfile.TemporaryDirectory(prefix=f"clindb-bench-codes-{name}-") as folder:
        start = time.perf_counter()
        try:
            gains, _ = codes.run_schematic(text, NETLISTS, folder, specs.check_kit("sky130A"),
                                           reference=is_reference)
        except (codes.CodesError, specs.SpecError) as error:
            print(f"bench codes: {name} deck: {error}", file=sys.stderr)
            raise SystemExit(1)
        times[name] = time.perf_counter() - start
    print(f"bench codes: one run of the {name} deck, {len(gains)} codes on the schematic at tt on one core, "
          f"in {times[name]:.1f} s")

share = times["one-cycle"] / times["two-cycle"]
verdict = "within" if share <= SHARE else "over"
print(f"bench codes: the one-cycle deck takes {share:.2f} of the two-cycle deck, {verdict} {SHARE:g}")
raise SystemExit(0 if share <= SHARE else 1)
