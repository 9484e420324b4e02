import argparse
import os
import sys
import time
from pathlib import Path

from clindb import budgets, caps


def best_time(function, repeats):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        function()
        times.append(time.perf_counter() - start)
    return min(times)


def main():
    parser = argparse.ArgumentParser(description="Times the capacitor arithmetic of clindb size")
    parser.add_argument("--repeats", type=int, default=20)
    args = parser.parse_args()

    root = os.environ.get("PDK_ROOT")
    if not root:
        print("bench_size: PDK_ROOT is not set", file=sys.stderr)
        return 2
    kit = Path(root) / "sky130A"
    try:
        model = caps.read_mim_model(kit)
    except caps.KitError as error:
        print(f"bench_size: {error}", file=sys.stderr)
        return 2
    sigma = model.unit_sigma(5.0, 5.0)
    unit = model.corners["nom"].capacitance(5.0, 5.0)

    # CASES
    cases = {
        "vga_fine": (lambda: caps.CodePlan(6.0, 0.035), 64),
        "esscirc_8bit": (lambda: caps.DigitPlan(6.0, 0.094), 24),
    }

    def full(make, ca):
        plan = make()
        plan.table()
        plan.ca_realisable()
        errors = caps.carry_errors(plan, ca, sigma)
        caps.worst_carry(errors)
        budgets.ktc_bound(ca * unit, float(plan.cx_max) * unit, 2.0)

    print(f"{'case':<14} {'step':<14} {'best of ' + str(args.repeats):>12}")
    print(f"{'kit model':<14} {'read':<14} {best_time(lambda: caps.read_mim_model(kit), args.repeats) * 1e3:9.3f} ms")
    for name, (make, ca) in cases.items():
        plan = make()
        rows = [
            ("code table", lambda: make().table()),
            ("carries", lambda: caps.carry_errors(plan, ca, sigma)),
            ("all arithmetic", lambda: full(make, ca)),
        ]
        for label, function in rows:
            print(f"{name:<14} {label:<14} {best_time(function, args.repeats) * 1e3:9.3f} ms")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
