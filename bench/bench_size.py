import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

BUDGET_S = 5.0
ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="Times clindb size end to end on one core")
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--core", type=int, default=0)
    args = parser.parse_args()

    if shutil.which("taskset") is None:
        print("bench_size: taskset not found, so one core cannot be chosen", file=sys.stderr)
        return 2
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    times = []
    for index in range(args.repeats):
        with tempfile.TemporaryDirectory() as folder:
            command = ["taskset", "-c", str(args.core), sys.executable, "-m", "clindb", "size",
                       "--spec", str(ROOT / "specs" / "vga_fine.toml"), "--out", str(Path(folder) / "size")]
            start = time.perf_counter()
            result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=600)
            times.append(time.perf_counter() - start)
        if result.returncode != 0:
            print(f"bench_size: clindb size failed: {result.stderr.strip()}", file=sys.stderr)
            return 1
    best = min(times)
    verdict = "within" if best < BUDGET_S else "over"
    print(f"bench size: clindb size of vga_fine on core {args.core} in {best:.2f} s (best of {args.repeats}, "
          f"worst {max(times):.2f} s), {verdict} the {BUDGET_S:g} s budget")
    return 0 if best < BUDGET_S else 1


if __name__ == "__main__":
    raise SystemExit(main())
