import tempfile
import time
from pathlib import Path

from clindb.sizing import release_array
from clindb.layout.array import ArrayLayout

BUDGET_S = 60.0

array = release_array()
start = time.process_time()
with tempfile.TemporaryDirectory() as folder:
    ArrayLayout(array).build().write(Path(folder) / "vga_caps.gds")
elapsed = time.process_time() - start
verdict = "within" if elapsed < BUDGET_S else "over"
print(f"bench layout: vga_caps built and written in {elapsed:.2f} s of CPU, {verdict} the {BUDGET_S:.0f} s budget")
