import subprocess
import sys
import tempfile
import time
from pathlib import Path

from clindb import spice
from clindb import spec as specs

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "netlist" / f"{cell}.spice" for cell in ("vga_caps", "vga_ota", "vga_fine")]


class BenchError(ValueError):
    pass


# SETTLE AND NOISE AT TT
for name in ("settle", "noise"):
    bench = (ROOT / "benches" / f"{name}.sp").read_text()
    with tempfile.TemporaryDirectory(prefix=f"clindb-bench-{name}-") as folder:
        start = time.perf_counter()
        try:
            spice.run_bench(bench, name, NETLISTS, folder, specs.check_kit("sky130A"), BenchError)
        except (BenchError, specs.SpecError) as error:
            print(f"bench {name}: {error}", file=sys.stderr)
            raise SystemExit(1)
        elapsed = time.perf_counter() - start
        post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), folder], capture_output=True,
                              text=True, timeout=60)
    if post.returncode != 0:
        print(f"bench {name}: {post.stderr.strip()}", file=sys.stderr)
        raise SystemExit(1)
    print(f"bench {name}: one run on the schematic at tt on one core in {elapsed:.1f} s")
