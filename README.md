# clindb

clindb sizes, generates and verifies the linear-in-dB switched-capacitor VGA on SKY130. A binary-weighted Cx sits against a reference Ca, and the stage gain (Ca + Cx)/(Ca − Cx) approximates e^(2x) with x = Cx/Ca. From a gain span, a step in dB, a differential swing and a sample rate, the tool works out the Cx array with its series-connected fractional units, the piecewise split of Ca found by a search, the kT/C, matching and chain-parasitic bounds and the OTA's gain and settling budgets. It checks its gain equation against one ngspice run of every code, and writes the SPICE netlist and the GDS of the block.

Release 1 is `vga_fine` (0 to 6 dB in 0.035 dB steps, 8 MS/s, 3.3 V). This revision has the sizing tool (doc/sizing.rst), builds the capacitor array `vga_caps` from its result (doc/vga_caps.rst), sizes the telescopic OTA `vga_ota` from gm/ID tables and draws it, holding its gain row on the extracted OTA (doc/vga_ota.rst), and netlists the whole stage `vga_fine` with its switches, clock inverters and SC CMFB, holding the gain span, monotonic, DNL and INL rows on the schematic through the codes bench and the settling, noise and power rows through the settle and noise benches, each row on the 20 mismatch samples and its `_pvt` row at tt, ss and ff (doc/vga_fine.rst, doc/benches.rst). The settling rows hold with the array extracted and the OTA and cells as netlisted. The settle and noise decks take the summing-node capacitance of the extracted array and OTA. The stage's switch, inverter and CMFB capacitor cells are drawn, each clean in DRC and LVS and extracted with R and C, and the phase switches are held to their settling budgets on the extracted cells (doc/vga_fine.rst, Drawn cells). The stage layout is still open, and `signoff/pending` lists it.

`clindb size` reads a TOML file (`--spec`, default `specs/vga_fine.toml`) or the flags `--span`, `--step`, `--swing` and `--rate`, with a 3.3 V supply unless `--supply` is given. It writes report.md, report.json and codes.csv to build/size, or ends with one line on stderr and writes nothing.

The span over the step rounds to N steps, and the weighted array realises N = 2 to 255. It is built from b0 to b6 in binary steps of Cu/8 and, from N = 128 on, the termination b7 of (N − 127)/8 Cu. Every span gives a ratio x = (G − 1)/(G + 1) between 0 and 1 and Ca = Cx(N)/x, so x sets no limit of its own. Ca is drawn in steps of Cu/8, though, so the search must still find a split within 0.05 dB of the span with every step at least 0.25 LSB, which fails for some short arrays with a wide span (for example 9 dB in 45 steps). The kT/C, mismatch, chain and settling bounds must hold as well. An input outside any of these limits ends the command with one line that names the limit. The digit array of the 8-bit case (`cx_array = "digits"` in a TOML file) takes 8 or 64 steps.

## Quick start

On a fresh machine with the tools below, run from the clone:

```
make setup all      # venv, sizing report, lookup tables, netlists, OTA report, layouts, summing-node extraction, ring check, switches
make setup test     # venv, lookup tables when missing, and the test suite
```

Every flow target sets up a missing `.venv` first, so `make layout` alone also works on a fresh clone. `make setup` makes a virtual environment in `.venv` and installs numpy, scipy, klayout and pytest from PyPI, at the versions pinned in the Makefile because the searched split follows scipy's random stream. Every package the requirements name is served, so none is replaced. The requirements allow scipy or optuna for the search, and scipy is used.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the sign-off command: the kit's DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the specification table |
| Magic, netgen, KLayout | called by `signoff`; Magic also draws the transistors of the OTA and of the switch and inverter cells (`make layout`), and KLayout renders the cell pictures (`clindb picture`) |
| ngspice | called by `signoff`, by `clindb size` for the equation check and by the tests |
| SKY130 PDK at `$PDK_ROOT/sky130A` | models, Magic tech file, DRC decks |
| Python 3.11, make, patch | the tool, the flow and the fault patches |

## Sign-off

`make signoff` (or `signoff run signoff/vga_fine.toml` after a build) runs every check on what was just built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which is the one list of what is not met yet, and no release is cut while it holds a row. The limits in `signoff/vga_fine.limits.toml` are a byte copy of the locked specification and are never edited.

## Make targets

| target | result |
|---|---|
| `size` | build/size/report.md, report.json and codes.csv from `specs/vga_fine.toml` |
| `lut` | the gm/ID tables of the 5 V devices in build/lut (about a minute on 8 cores; `netlist` and `test` build them when missing) |
| `netlist` | build/netlist/vga_caps.spice, vga_ota.spice and vga_fine.spice, the netlist of every switch, inverter and CMFB capacitor cell beside them (and all of them in vga_cells.spice), the OTA report in build/ota, and build/benches/loop.sp, codes.sp, settle.sp and noise.sp (the committed copies in netlist/ and benches/ must equal them) |
| `layout` | build/gds/vga_caps.gds, vga_ota.gds, vga_cmfb.gds and the GDS of every switch and inverter cell, with their sizes printed; the OTA and the cells are drawn from their netlists in build/netlist, and their transistors by Magic's device generators in build/gds/devices and build/gds/cell_devices |
| `extract` | `signoff extract` of every drawn cell into build/extracted, the view of their summing-node wiring in build/netlist/summing.json (`clindb summing`, committed as netlist/summing.json), and the stage netlist and benches again, so that the settle and noise decks take the extracted summing-node capacitance; `netlist` alone takes the sizing's model of it |
| `check` | the ring check on every built GDS file (the dummy rings of the array and of vga_cmfb, the guard rings of every cell) |
| `switches` | build/switches/report.md, every switch sized at its on-resistance peak with the loading of the drawn cells, and build/switches/extracted.md, the phase switches held to their settling budgets on the extracted cells (after `extract`) |
| `signoff` | netlist, layout, extract and `signoff run signoff/vga_fine.toml` |
| `test` | the test suite |
| `bench` | `clindb size` end to end on one core, the layout generator, the OTA sizing from built tables, the full table sweep, and one run of the codes, settle and noise decks and of the longer decks they replaced, on the schematic at tt on one core |

CI runs `.ci/run`, which installs what it needs, builds everything from source, runs `signoff run` whole, runs the test suite and prints `signoff/pending`. The tests run after signoff, so a test that needs a bench run that signoff has just made at the same corner reads it from build/signoff instead of simulating the deck again, and runs the deck itself only where there is none.

## Files

| folder | contents |
|---|---|
| src/clindb | the package (spec, caps, piecewise, linearity, chains, summing, budgets, equation, sizing, report, spice, lut, ota, switches, netlist, stage, codes, settle, noise, transfer, runs, layout, ringcheck, cli) |
| benches | testbenches that `signoff` runs, generated with their cell where they carry its bias, and the post-processing of the codes, settle and noise benches (codes.py, settle.py and noise.py, run by the machine's python3 with NumPy) |
| specs | input files of the sizing tool |
| netlist | generated netlists, committed with their generator |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | the test suite, its own inputs in tests/cases and the fault patches in tests/faults |
| doc | design notes, the design review table and CI times |
