# CI times

We measure the wall time of every step at each landing that adds work to the flow, on 8 cores and on 2 cores (`taskset -c 0,1`), because later machines may have only 2 cores and CI must end within 60 minutes (design review R6).

## vga_caps landing

Both runs are `bash .ci/run` on a fresh clone of commit 39a52c5 (the rerouted array), with an empty HOME, CI=true and a copy of shared/ beside the clone, on the 8-core development machine of 2026-12-22. The 2-core run was the same command under `taskset -c 0,1`. Each figure is the time printed by the `ci:` lines of that run, and the pip installs came from PyPI with no cache.

| step | 8 cores | 2 cores |
|---|---|---|
| venv, pip installs and test suite (180 tests) | 34 s | 32 s |
| sizing report, netlist, layout and ring check | 3 s | 2 s |
| `signoff run signoff/vga_fine.toml` (DRC, LVS, extraction, rebuilt, 4 faults) | 15 s | 18 s |
| total | 52 s | 52 s |

A separate `taskset -c 0,1 signoff run signoff/vga_fine.toml` on an existing build of the first placement took 11.5 s.

Only the array is built at this landing, so no bench runs yet. The plan's estimate of 36 minutes on 8 cores and 88 minutes on 2 cores is dominated by the codes bench and the faults that rerun its rows, and it has to be measured again when those land.

## Sizing landing

Each run is `bash .ci/run` on a fresh clone with an empty HOME, CI=true and a copy of shared/ beside the clone, on the same 8-core machine. The 2-core runs were the same command under `taskset -c 0,1`, each started after the 8-core run of its commit had ended. Commit 6550ab5 adds the sizing tool and rebuilds the array from the searched split, and commit b2c4a9a adds the grid of 144 inputs (issue 9). Other ngspice and test jobs ran on the machine during the runs of 6550ab5.

| step | 6550ab5, 8 cores | 6550ab5, 2 cores | b2c4a9a, 8 cores | b2c4a9a, 2 cores |
|---|---|---|---|---|
| venv, pip installs and test suite | 88 s (305 tests) | 97 s | 109 s (467 tests) | 111 s |
| sizing report, netlist, layout and ring check | 8 s | 8 s | 9 s | 11 s |
| `signoff run signoff/vga_fine.toml` (DRC, LVS, extraction, rebuilt, 4 faults) | 18 s | 21 s | 19 s | 33 s |
| total | 114 s | 126 s | 137 s | 155 s |

The test suite grew from 34 s to about 90 s, mostly because about 190 tests run `clindb size` whole. Its search and its ngspice run of every code are cached within one test process for each code table, so only the first run of each table pays for them.

## OTA landing

Commit ffeb746 adds the lookup tables, the OTA and its loop bench, which signoff runs at tt, ss and ff and on 20 samples, and the short-cascode fault, which reruns that row. Commit 2296500 adds the capacitor on `vbcm` and the kick tests of the replica, which run ngspice transients in the test suite. The runs were made as for the sizing landing. A design review of the OTA ran ngspice on the same machine during the 8-core run of ffeb746, and nothing else ran during the other runs.

| step | ffeb746, 8 cores | ffeb746, 2 cores | 2296500, 8 cores | 2296500, 2 cores |
|---|---|---|---|---|
| venv, pip installs and lookup tables | with the tests | with the tests | 52 s | 99 s |
| test suite | 198 s with the above (517 tests, 2 xfail) | 225 s | 195 s (522 tests, 3 xfail) | 171 s |
| sizing report, netlists, OTA report, layout, ring check and switches | 23 s | 25 s | 22 s | 18 s |
| `signoff run signoff/vga_fine.toml` (DRC, LVS, extraction, rebuilt, loop bench on 23 runs, 5 faults) | 32 s | 38 s | 29 s | 35 s |
| total | 253 s | 288 s | 298 s | 323 s |

The table sweep alone took 56 s on 8 cores and 101 s on 2 cores in `bench/bench_lut.py`, with the compressed tables of the first build. The test suite runs mostly on one core, so 2 cores cost it nothing.

## Stage landing

Commit bffb2e3 adds `vga_fine` on the schematic, the codes bench, which signoff runs at tt, ss and ff and on 20 samples, and the two 4.5 Cu faults, each of which reruns its row on the 20 samples of a patched copy. The test suite now runs the codes bench once at tt. Both runs are `bash .ci/run` on a fresh clone with an empty HOME, CI=true and a copy of shared/ beside the clone. They ran at the same time on the 8-core machine, one under `taskset -c 0,1` and the other under `taskset -c 2-7`, so the second is a 6-core figure, and the two shared the memory bus.

| step | bffb2e3, 6 cores | bffb2e3, 2 cores |
|---|---|---|
| venv, pip installs and lookup tables | 68 s | 115 s |
| test suite (620 tests, 3 xfail) | 288 s | 284 s |
| sizing report, netlists, OTA report, stage, layout, ring check and switches | 30 s | 49 s |
| DRC, LVS, extraction and rebuilt | 20 s | 24 s |
| spec rows (loop and codes benches, 23 runs each) | 433 s | 1076 s |
| 7 faults (the two 4.5 Cu faults rerun 20 codes runs each) | 1686 s | 1649 s |
| total | 2506 s (41.8 min) | 3173 s (52.9 min) |

Commit 7623852 changes only docs, pending rows and a code comment after bffb2e3. Its `bash .ci/run` on a fresh clone, with an empty HOME, CI=true and a copy of shared/ beside the clone, ran alone on all 8 cores and took 2322 s (38.7 min): 78 s for the venv and the tables, 285 s for the test suite, 31 s for the build, 333 s for the spec rows and 1594 s for the faults. It was not run on 2 cores.

One codes run of the schematic at tt takes 85.5 s on one core (`make bench`). signoff runs the runs of each fault one after another, so the fault step lasts about 20 codes runs whatever the number of cores, and it is the longest step on 6 cores as on 2. The 2-core total is 7 minutes under the 60-minute budget. The codes deck's time points were cut before this landing (doc/vga_fine.rst, Simulation accuracy), and a further cut that keeps the rows' accuracy has not been found. A longer step was tried and misjudges the settling at the top codes by up to 0.09 dB.

## Settle and noise landing

Commit c4aa8f0 adds the settle and noise benches, which signoff runs at tt, ss and ff and on 20 samples, the test file that runs both at tt (and the settle bench twice at ss), and the 600 uA tail of the OTA. Both runs are `bash .ci/run` on a fresh clone with an empty HOME, CI=true and a copy of shared/ beside the clone. They ran at the same time on the 8-core machine, one under `taskset -c 2-7` and the other under `taskset -c 0,1`, so the first is a 6-core figure and the two shared the memory bus.

| step | c4aa8f0, 6 cores | c4aa8f0, 2 cores |
|---|---|---|
| venv, pip installs and lookup tables | 53 s | 94 s |
| test suite (817 tests, 3 xfail) | 419 s | 509 s |
| sizing report, netlists, OTA report, stage, layout, ring check and switches | 31 s | 37 s |
| DRC, LVS, extraction and rebuilt | 19 s | about 20 s |
| spec rows (loop, codes, settle and noise benches, 23 runs each, and 3 corner runs of noise) | 1127 s | 2775 s |
| 7 faults (the two 4.5 Cu faults rerun 20 codes runs each) | 2228 s | 1911 s |
| total | 3859 s (64.3 min) | 5327 s (88.8 min) |

The 6-core run is over the 60-minute budget and the 2-core run is far over it. A codes run grew from 85.5 s to about 105 s with the wider OTA, because its devices are split into more parallel instances, and the fault step lasts 20 of them one after another. The next commit runs the codes bench with ngspice's KLU solver, which took a codes run at tt from 109 s to 83 s on the same loaded machine with the same figures within 1e-8 at tt, ss, ff and two samples. The settle and noise decks stall after their operating point with KLU, so they keep the default solver. That commit was timed once more, alone on 8 cores, and its figure is in its CI output, not in this file. It was not timed on 2 cores, so the 2-core total stands in `signoff/pending` with the figure of c4aa8f0.

## Corner rows and the stage-alone settle figure

Commit c261e97 copies the lock with its seven `_pvt` rows, takes the settle figure from the stage's own summing nodes, sizes the park switches like their selectors and adds the time checks and the new noise tests. The test suite now runs the settle bench at tt, ss (twice) and ff and two planted slow copies at tt, side by side, and two static .noise runs of about 5 s each. The spec rows run the same benches as before, because the corner runs were already made for the stretch rows. Both runs are `bash .ci/run` on a fresh clone with an empty HOME, CI=true and a copy of shared/ beside the clone. They started together on the 8-core machine, one under `taskset -c 2-7` and the other under `taskset -c 0,1`, so the first is a 6-core figure. In the last 15 minutes of the 2-core run, after the 6-core run had ended, one run of the hold-bench tests and the one-core benchmarks of the codes, settle and noise benches ran on the other cores.

| step | c261e97, 6 cores | c261e97, 2 cores |
|---|---|---|
| venv, pip installs and lookup tables | 62 s | 87 s |
| test suite (1042 tests, 5 xfail) | 306 s | 398 s |
| sizing report, netlists, OTA report, stage, layout, ring check and switches | 23 s | 23 s |
| DRC, LVS, extraction and rebuilt | 15 s | 21 s |
| spec rows (loop, codes, settle and noise benches, 23 runs each) | 405 s | 1175 s |
| 7 faults (the two 4.5 Cu faults rerun 20 codes runs each) | 950 s | 943 s |
| total | 1747 s (29.1 min) | 2627 s (43.8 min) |

Both runs are well under the 60-minute budget, and the 2-core total of c4aa8f0 (88.8 min) no longer stands. One codes run at tt took 49.4 s on one core in `make bench` on this tree, against the 83 s that the KLU change gave on a loaded machine, so part of the drop is the machine. A settle run took 26.2 s and a noise run 24.5 s (bench/bench_hold.py), both beside the 2-core run.

Commit 0137c90 adds only fast tests and docs to c261e97. Its `bash .ci/run` on a fresh clone, with an empty HOME, CI=true and a copy of shared/ beside the clone, ran alone on all 8 cores and took 1407 s (23.5 min): 31 s for the venv and the tables, 231 s for the test suite (1046 passed, 6 xfail), 20 s for the build, 258 s for the spec rows and 866 s for the faults. It was not run on 2 cores.

## One-cycle codes bench and shorter hold benches

Commit 8f9568d cuts the cost of every bench run. The codes deck takes one cycle a code with the input sign alternating and the offset from ten zero-input cycles, and starts from the phi1 operating point with 8 start cycles in place of 40 warm-up cycles (190 cycles against 384). The settle deck starts from the phi1 operating point with a servo on `vcmfb` (10 cycles against 48), and the noise deck runs 2 warm-up and 25 measured cycles (27 against 140). Each is held to the deck it replaced by a test (doc/benches.rst). `.ci/run` now runs the test suite after `signoff run`, and a test that needs a run that signoff has just made at the same corner reads it from build/signoff, so no deck runs twice at one corner. Commit 9ae489f changes only the two listed settle misses, which now read the schematic run, and docs.

Both CI runs are `bash .ci/run` on a fresh clone with an empty HOME, CI=true and a copy of shared/ beside the clone, each alone on the 8-core machine. The 2-core run is the same command under `taskset -c 0,1`. The 8-core run of 8f9568d ended with one failed test, the strict xfail `test_summing_node_figure_against_the_copy_at_code_0`, which passed there because it read signoff's settle run with the extracted array. 9ae489f points the listed miss back at the schematic run, and the hold tests then passed in that clone.

| step | runs in one CI run | one run at tt, one core | 8f9568d, 8 cores | 9ae489f, 2 cores |
|---|---|---|---|---|
| venv, pip installs and lookup tables | | | 30 s | 62 s |
| sizing report, netlists, OTA report, stage, layout, ring check and switches | | | 19 s | 19 s |
| DRC, LVS, extraction and rebuilt | | | 10 s | 8 s |
| spec rows | loop 23, codes 23, settle 23, noise 23 | loop 0.3 s, codes 22.2 s, settle 5.8 s, noise 4.6 s | 101 s | 374 s |
| 7 faults | short cascode 20 loop runs, each 4.5 Cu fault 20 codes runs one after another, 4 array faults with no bench | as above | 457 s | 456 s |
| test suite (1190 tests, 6 xfail) | two-cycle codes 5, settle reference 3, schematic settle 3, settle at half step 1, planted settle 2, noise reference 3, and short decks of the OTA and sampling network | two-cycle codes 45.3 s, settle reference 21.4 s, noise reference 17.5 s | 199 s | 339 s |
| total | | | 806 s (13.4 min) | 1250 s (20.8 min) |

The one-core times are from `make bench` (bench/bench_codes.py and bench/bench_hold.py) on a clone of 9ae489f, alone on the machine, and the loop time from one run of benches/loop.sp through `clindb.spice.run_bench` on one core. The one-cycle codes deck took 0.49 of the two-cycle deck there (22.2 s against 45.3 s). In a separate series of runs started two at a time on their own cores it took 21.4 to 24.2 s (9 runs) against 52.3 to 54.7 s (3 runs), 0.41 to 0.46. Our own runs now include the corner's model files one by one, as signoff does, because `.lib` takes 3.4 s to find its section in the kit's library.

The 2-core run is within the 30-minute budget. The fault step lasts about 20 codes runs one after another whatever the number of cores, and it is now the longest step on 8 cores. The test suite runs the two-cycle codes deck 5 times to hold the new deck to it, which is 226 s of one core and the largest part of its own runs.

### Projection for the drawn stage

We measured how a codes run grows with the extracted array and with the device count, with the one-cycle deck at tt on one core. Each case ran as `ngspice -b` under `taskset` with signoff's model header, with at most two runs at a time on their own cores, in a scratch folder outside the repository. Node counts are the unique nets of the flattened stage.

| case | MOSFETs | MIM units | other C | nodes | time points | iterations | one run |
|---|---|---|---|---|---|---|---|
| schematic | 218 | 219 | 0 | 106 | 16215 | 57047 | 21.4 to 24.2 s |
| extracted vga_caps, rest schematic | 218 | 298 | 428 | 106 | 16474 | 57225 | 23.3 to 25.2 s |
| every MOSFET split into two of half width | 436 | 219 | 0 | 106 | 15657 | 54782 | 41.4 to 44.5 s |

- The extracted array adds 79 dummy units and 428 wiring capacitors and no node, and cost 0.6 and 1.0 s more than the schematic run started beside it. With it the span reads 0.016 dB less and the INL 0.07 LSB more than on the schematic array at tt.
- Splitting every MOSFET in two leaves the circuit and its figures as they were, within 0.002 LSB in DNL, and takes ngspice from 1216 to 2306 equations. In four pairs of runs each added MOSFET cost 90 to 100 ms of one core per codes run. Two earlier runs of the split case that were not started in pairs took 55 and 61 s, and they are left out.
- Magic extracts one device per finger, so the drawn stage grows with its finger count. The schematic has 218 MOSFETs with 7920 um of width. Drawn with fingers of at most 40, 20, 15 and 10 um they would be 351, 516, 656 and 898 devices, and a codes run would take about 1.6, 2.3, 2.9 and 4.0 times as long, counting 0.095 s a device and 1 s for the extracted array.
- Scaling the bench runs of the two CI runs above (1020 s on 2 cores and about 620 s on 8) by those factors and keeping the rest gives about 31, 43, 53 and 71 minutes on 2 cores and 20, 27, 33 and 44 minutes on 8. The drawn stage therefore fits in 60 minutes on 2 cores with fingers of 15 um or wider, and not with 10 um fingers.

The projection is arithmetic on the measured rate. No drawn switch or OTA has been extracted yet, their parasitic capacitance and resistance will add to it, and the settle deck, which holds the stage and its ideal copy, grows with both.

## Drawn OTA

Commit c15fc28 draws `vga_ota` and lists its layout, so signoff runs DRC, LVS and extraction on it and the loop bench of the ota_gain rows on the extracted OTA. The stage benches still take the OTA from the schematic of `vga_fine`, so their cost does not change. The fault `short_cascode` now rebuilds the netlist and the layout, and the new fault `ota_guard_ring_missing` rebuilds the layouts and runs the ring check.

Both runs are `bash .ci/run` on a fresh clone with an empty HOME, CI=true and a copy of shared/ beside the clone, each alone on the 8-core machine. The 2-core run is the same command under `taskset -c 0,1` on commit 60a89ab, which differs from c15fc28 only in how the OTA generator places its rows (the same layout up to ring contacts moved by one grid step) and in the fault patch that follows it.

| step | c15fc28, 8 cores | 60a89ab, 2 cores |
|---|---|---|
| venv, pip installs and lookup tables | 37 s | 60 s |
| sizing report, netlists, OTA report, stage, both layouts, ring checks and switches | 24 s | 23 s |
| spec rows, with DRC, LVS and extraction of both cells beside them (35, 17 and 17 s on 8 cores; 27, 41 and 40 s on 2) | 127 s | 428 s |
| 8 faults | 459 s | 499 s |
| test suite (1268 tests, 6 xfail) | 220 s | 376 s |
| total | 869 s (14.5 min) | 1386 s (23.1 min) |

- Magic draws the 12 transistor sizes of the OTA in 0.5 s, and the whole OTA layout is built in 1.0 s (one run on the working tree of the review after d9a972f, beside no other job).
- Magic extracts 72 transistors and the MIM from the OTA, two more than the schematic (the dummies of the input pair), because each finger is drawn as one instance of the netlist, 69 to 99 um wide in the signal path. One loop run at tt on one core took 0.55 to 0.57 s on the extracted OTA against 0.48 to 0.50 s on the schematic (three runs each of signoff's deck of the 8-core run, alone on the machine).
- The fault step still lasts about 20 codes runs one after another. The two OTA faults run beside the codes faults, and the step took 459 s on 8 cores against 457 s for 8f9568d.
- Against 9ae489f the 2-core run took 136 s more: 54 s in the spec rows, 43 s in the faults and 37 s in the test suite, which has 78 more tests (the ring check of the OTA and the layout tests build the OTA several times). Both runs are well within the 60-minute budget.

## Cost of a drawn finger count

Magic extracts one device per drawn finger, so once `vga_fine` is drawn the finger rule of its switches and inverters sets the device count of every stage bench. The OTA is drawn at one finger per netlist instance (69 to 99 um) and stays as it is, so only the 150 MOSFETs of the stage itself (2270 um of width, the widest 79.5 um) are split here. A device of width W becomes ceil(W / max) instances of width W / n, each on its own line. We timed three rules: one finger per netlist instance, fingers of at most 40 um and fingers of at most 20 um.

Every case except the schematic takes the extracted vga_caps and vga_ota of build/signoff/vga_fine/netlists, ahead of the stage netlist. With one finger per instance the stage netlist is the committed one, so that case is also the step from the schematic to the extracted cells, and the two split cases are held to its figures.

The runs were made by `bench/bench_fingers.py` on the working tree after 82d35eb, invoked five times as `taskset -c 5,6 env PYTHONPATH=src .venv/bin/python -m bench.bench_fingers`. Each invocation runs benches/codes.sp, settle.sp and noise.sp at tt on one core twice for every case, and each run is started together with a run of the schematic cells on the other core, the two swapping cores for the second pair. That gives ten pairs for every case and deck. Other agents' ngspice and test jobs ran on the other cores during the invocations (load average about 2 to 7), so a single pair scatters by up to 20 %, as the schematic run beside the schematic run shows. The first invocation ran the settle and noise decks of 82d35eb, and the other four the decks that the tree held next, which 77dbf0b commits. These differ only in constants that the decks print (the feedback factor of each settle code and the size of the sampled noise), which move the settle figure and not the run time, so all five invocations are pooled. The codes deck, the netlists and the extracted cells were the same in all five.

| case | MOSFETs | MIM units | other C | nodes | codes | settle | noise |
|---|---|---|---|---|---|---|---|
| schematic | 220 | 219 | 0 | 106 | 23.0 to 32.2 s, 0.97 to 1.17 | 5.2 to 7.6 s, 0.81 to 1.08 | 4.2 to 6.5 s, 0.88 to 1.20 |
| extracted vga_caps and vga_ota, schematic switches (one finger per instance) | 222 | 298 | 524 | 106 | 24.7 to 32.6 s, 0.88 to 1.23 | 5.9 to 8.1 s, 0.97 to 1.33 | 5.2 to 6.9 s, 0.81 to 1.41 |
| fingers of at most 40 um | 243 | 298 | 524 | 106 | 26.4 to 35.7 s, 1.00 to 1.31 | 6.2 to 7.9 s, 0.82 to 1.41 | 5.6 to 8.0 s, 1.05 to 1.46 |
| fingers of at most 20 um | 289 | 298 | 524 | 106 | 32.4 to 40.7 s, 1.02 to 1.52 | 6.9 to 10.2 s, 0.93 to 1.59 | 6.5 to 10.0 s, 1.14 to 1.67 |

Each deck column gives the range of the one-core time over the ten runs and then the range of its ratio to the schematic run started beside it. The schematic runs beside them took 21.6 to 35.1 s (codes), 5.2 to 9.3 s (settle) and 4.2 to 7.5 s (noise). Node counts are the unique nets of the flattened stage, and the MIM units include the 8 of the SC CMFB and the one on `vbcm`.

- The split leaves the circuit as it was. Against one finger per instance, both split cases read the DNL within 0.0013 LSB, the INL within 0.0012 LSB, the span within 0.0002 dB, the settle error within 0.00003 LSB and the hold noise within 0.03 %, and every run passed the bench's limits. The 20 um rule puts fingers of 11.5 to 19.875 um into other width bins of the g5v0d10v5 models than the devices they replace (7 to 15 and 15 to 20 um against 20 um and wider), and the figures still agree. The bench fails when a split run is off by more than 0.01 LSB in DNL, INL or settle error, 0.002 dB in span or 1 % in hold noise.
- The extracted cells themselves move the figures at tt: the INL from 1.5402 to 1.6187 LSB, the DNL from 0.73155 to 0.72659 LSB, the span from 5.9620 to 5.9465 dB, the hold noise from 0.10855 to 0.092076 mV rms and the settle error from 0.20392 to 0.21697 LSB (decks of 82d35eb).
- In the middle of the ten pairs a codes run takes 1.09, 1.18 and 1.40 times the schematic run for the three rules. The 21 and 67 devices that the 40 and 20 um rules add then cost about 0.095 and 0.10 s of one core each, as in the earlier series (90 to 100 ms a device). The earlier projection split the OTA as well (351 and 516 devices at 40 and 20 um), which the drawn OTA does not need.
- The settle deck holds its own ideal copy of the stage with the 150 schematic switches, which no rule splits, so a split adds a smaller share to its run than to a deck that holds the stage alone.

### Projection for the drawn stage on 2 cores

We start from the last 2-core CI (60a89ab under `taskset -c 0,1`): 60 s for the venv and the tables, 23 s for the build, 428 s for the spec rows, 499 s for the faults and 376 s for the test suite, 1386 s in all.

- The spec rows hold 23 runs each of codes, settle and noise, which at the one-core times of 9ae489f (22.2, 5.8 and 4.6 s) take 375 s on 2 cores. We scale each deck by its ratio and keep the other 53 s, which hold the loop runs and what DRC, LVS and extraction add beside them.
- The two 4.5 Cu faults will name the `gain_span_pvt` and `dnl_pvt` rows, so each reruns 3 codes runs (tt, ss and ff) one after another in place of 20. The fault step then lasts 3 codes runs at the ratio of the rule, and we keep the other 55 s of today's 499 s (20 x 22.2 s of one core).
- The venv, the build and the test suite are kept as measured, because the tests read the committed schematic views.

| stage | spec rows | faults | total on 2 cores |
|---|---|---|---|
| schematic, faults on the `_pvt` rows | 428 s | 122 s | 1009 s (16.8 min) |
| one finger per instance | 465 to 530 s | 128 to 137 s | 1052 to 1126 s (17.5 to 18.8 min) |
| fingers of at most 40 um | 490 to 559 s | 134 to 142 s | 1083 to 1160 s (18.0 to 19.3 min) |
| fingers of at most 20 um | 567 to 635 s | 148 to 156 s | 1174 to 1251 s (19.6 to 20.8 min) |

The lower figure of each range takes the middle ratio of the ten pairs of every deck and the upper one its largest ratio. Most of the drop from 23.1 minutes is the shorter fault step. With 20 codes runs in each 4.5 Cu fault, as today, the three rules would give 24.4 to 30.4 minutes. Every rule stays well under the 45-minute limit, even at its largest ratios, so the CI time alone does not choose the rule.

The projection is arithmetic on measured rates: the one-core times of 9ae489f, the 2-core step times of 60a89ab and the ratios of the table above. The ss and ff codes runs of the faults are counted at the tt time. No drawn switch has been extracted yet, and no run here contains the following:

- The wiring capacitance of the switch cells and of the routes from the switches to the array, the OTA and the clock inverters. The 524 wiring capacitors of the extracted array and OTA added no node and cost less than the spread of the pairs, but the stage's routes reach every switch.
- The junction areas and perimeters that Magic writes for every finger. The split leaves them at zero, so the drain and source junctions add no capacitance here.
- Any wiring resistance, which would add nodes. Each node adds an equation to the matrix, where a capacitor between existing nodes adds none.
- Dummy fingers, or the even finger counts that shared diffusion may need, which would raise the device counts above ceil(W / max).
- The layout, DRC, LVS, extraction and ring check of the stage itself, which will add to the spec rows as those of the array and the OTA do (27, 41 and 40 s on 2 cores for both).

## Summing-node extraction and the faults on the `_pvt` rows

Commit 8cb0a5e adds `make extract`, which runs `signoff extract` on the drawn array and OTA and writes the stage netlist and benches once more with the extracted summing-node wiring, the tests of the summing-node model, the runs matching and the charge-transfer reference, and it points the two 4.5 Cu faults at the `gain_span_pvt` and `dnl_pvt` rows. Both runs are `bash .ci/run` on a fresh clone of 8cb0a5e with an empty HOME, CI=true and a copy of shared/ beside the clone, each alone on the 8-core machine after the other had ended. The 2-core run is the same command under `taskset -c 0,1`.

| step | 8cb0a5e, 8 cores | 8cb0a5e, 2 cores |
|---|---|---|
| venv, pip installs and lookup tables | 33 s | 86 s |
| sizing report, netlists, OTA report, stage, both layouts, summing-node extraction, ring checks and switches | 57 s | 58 s |
| spec rows, with DRC, LVS and extraction of both cells beside them | 148 s | 498 s |
| 8 faults | 104 s | 136 s |
| test suite (1334 tests, 14 xfail) | 328 s | 464 s |
| total | 672 s (11.2 min) | 1242 s (20.7 min) |

- The fault step fell from 459 s (c15fc28, 8 cores) and 499 s (60a89ab, 2 cores) to 104 s and 136 s, because each 4.5 Cu fault now reruns 3 codes runs and not 20. A `signoff run` of the working tree at 82d35eb on 8 cores, beside other ngspice jobs, took 537 s for the same step with the 20-sample rows.
- The build step grew by about 34 s, of which `signoff extract` takes 19 s on one core and the second `clindb stage` the rest.
- The test suite grew by 66 tests, and by 108 s on 8 cores, mostly in the charge-transfer runs and the runs-matching cases.

## Switch, inverter and CMFB capacitor cells

Commit 48fc7cf draws 17 switch and inverter cells and the CMFB capacitor cell, lists each one in `signoff/vga_fine.toml` with R and C extraction, extracts every drawn cell in `make extract`, and adds the check of the drawn switch cells to `make switches`. The stage is still simulated on its schematic, so the benches themselves cost what they did. Both runs are `bash .ci/run` on a fresh clone of 48fc7cf with an empty HOME, CI=true and a copy of shared/ beside the clone, each alone on the 8-core machine after the other had ended. The 2-core run is the same command under `taskset -c 0,1`.

| step | 48fc7cf, 8 cores | 48fc7cf, 2 cores |
|---|---|---|
| venv, pip installs and lookup tables | 37 s | 77 s |
| sizing report, netlists, OTA report, stage and cell netlists, all layouts, extraction of every cell, ring checks and the drawn switches | 91 s | 83 s |
| spec rows, DRC, LVS and extraction of 20 cells, 8 faults | 268 s | 610 s |
| test suite (1437 tests, 15 xfail) | 320 s | 405 s |
| total | 716 s (11.9 min) | 1175 s (19.6 min) |

- The build step grew by about 34 s on 8 cores against 8cb0a5e. Most of it is `clindb switches --extracted`, which runs its on-resistance and capacitance decks on one core (43 s in a run of its own). Drawing the 17 transistor cells takes under 2 s.
- In signoff's report the DRC, LVS and extraction of all 20 cells took 69, 34 and 52 s on 8 cores and 76, 141 and 145 s on 2 cores, beside the spec rows.
- The 2-core total is below that of 8cb0a5e (1242 s) because its test suite ran 59 s shorter. The two runs were on different days, so the difference is not a saving of this change.
- No run here holds the drawn stage. Its 267 switch and inverter fingers (against 217 when the finger rule was timed) and the 24 to 292 resistors of each extracted cell are not in any bench yet.
