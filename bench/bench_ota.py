import sys
import time
from pathlib import Path

from clindb import lut, ota

BUDGET_S = 5.0
TABLES = Path(__file__).resolve().parents[1] / "build" / "lut"

start = time.perf_counter()
try:
    figures, _ = ota.design(TABLES)
except (lut.LutError, ota.OtaError) as error:
    print(f"bench ota: {error}", file=sys.stderr)
    raise SystemExit(1)
elapsed = time.perf_counter() - start
verdict = "within" if elapsed < BUDGET_S else "over"
print(f"bench ota: vga_ota sized from the tables, with every corner, crossing and the faulted case, in "
      f"{elapsed:.2f} s, {verdict} the {BUDGET_S:g} s budget")
raise SystemExit(0 if elapsed < BUDGET_S else 1)
