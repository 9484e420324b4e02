import argparse
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

BUDGET_S = 180.0
ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="Times the full gm/ID table build of clindb.lut")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--budget", type=float, default=BUDGET_S, help="s")
    args = parser.parse_args()

    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "lut"
        command = [sys.executable, "-m", "clindb.lut", "build", "--out", str(out), "--jobs", str(args.jobs)]
        start = time.perf_counter()
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=1800)
        elapsed = time.perf_counter() - start
        if result.returncode != 0:
            lines = result.stderr.strip().splitlines() or ["no message"]
            print(f"bench_lut: build failed: {lines[-1]}", file=sys.stderr)
            return 1
        index = json.loads((out / "index.json").read_text())
        size = sum(path.stat().st_size for path in out.glob("*.npz"))

    verdict = "within" if elapsed <= args.budget else "over"
    print(f"bench lut: {len(index['tables'])} tables with {args.jobs} jobs in {elapsed:.1f} s "
          f"({size / 1e6:.0f} MB), {verdict} the {args.budget:g} s budget")
    return 0 if elapsed <= args.budget else 1


if __name__ == "__main__":
    raise SystemExit(main())
