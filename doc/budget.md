# Time budget

CI must end within 60 minutes on two cores. Each bench is counted as its runs
times its measured minutes, and the whole CI run is timed on a fresh clone.

## Whole CI

Each run is made on a fresh clone with a copy of `shared/` beside it, an empty
HOME, only PATH, PDK_ROOT and a TMPDIR of its own set:

    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true TMPDIR=... bash -c 'time taskset -c 0,1 bash .ci/run'

| commit | what it added | six cores | two cores |
|---|---|---|---|
| 4487cb1 | the comparator on the schematic | 15 min 22 s | 26 min 29 s |
| 9acf979 | SG13G2's multiplier on the schematic, its signoff run after SKY130's (100 us pump runs) | 38 min 3 s | 63 min 52 s |
| 55799a9, fecc313 | the comparator laid out, its benches on signoff's extraction, the matching check and the guard-ring fault | 33 min 44 s (55799a9) | 65 min 15 s (fecc313) |
| 04ca2f0 | the front end laid out whole (its DRC, LVS, extraction and LEF) and the noload bench; SG13G2's signoff beside SKY130's, its pump run 30 us | | 64 min 55 s |
| 1007579 | the front end's joins from its schematic, the resistor chains merged in its extraction, the wakeup bench outside signoff's run | 58 min 3 s (four cores, 4 to 7) | 74 min 2 s (beside the four-core run) |
| 6c4f527, 517098a | the lock's offset and mismatch rows at each corner (120 offset samples, 120 wake samples, and 120 offset samples in the pair-eighth fault) | 37 min 46 s (517098a, four cores, 2 to 5) | 57 min 17 s (6c4f527, beside the four-core run) |

Every run passed and ended `SIGNOFF OPEN` on both kits. The runs of 9acf979
and later were not made on a quiet machine: two CI runs went at once on cores
of their own, and builds, simulations and tests of the next issue ran on the
remaining cores, so the times are upper bounds of what each commit needs.
The two-core run of 6c4f527 ended 2 min 43 s inside the 60 minutes, and the
four before it were over by 4 to 14 minutes, so the budget is not held with
any margin and stays listed in `signoff/pending` (`discus:budget:ci-two-cores`).

The two-core run of fecc313 spent its time so (CPU-minutes, from the run
folders): the three extracted pump runs of 230 us took 27, the diode short's
stand-in one more such run, the comparator's offset samples 6.9 and its wake
runs 1.9; DRC took 1333 s of wall time; SG13G2's signoff ran after SKY130's
for 15 min with its 100 us pump runs. Commit 04ca2f0 runs SG13G2's build and
signoff beside SKY130's and its pump for 30 us, which reads the same figures
(doc/attempts_sg13g2.md), and adds the front end's DRC, LVS, extraction and
LEF, which repeat the multiplier's arrays: on two cores its build took 7 min
(the front end's LEF and extraction some 4 of it) and DRC of the three cells
2208 s, and SKY130's signoff run 54 min.

DRC did not get faster with the compact floorplan. The first layout's 553 s
(eight cores) and 717 s (two cores) were timed alone. Most of the deck's time
goes to the via3 rules over the MIM units' contact cuts, some 4.1 million,
whose count a floorplan does not change: the kit's DRC deck on attempt 0's
flattened GDS took 79.0 s on the first layout and 79.5 s on the compact one
(one run each, on a shared machine). Fewer cuts a unit would be a change of
the design's capacitors, and is not made here. The front end holds the same
arrays, so its DRC costs as much again.

## Benches

| bench | netlist | runs | minutes a run | CPU-minutes |
|---|---|---|---|---|
| `pump` | merged extraction of `dickson` with the well junctions, 230 us (attempt 1 redrawn) | 3 (one a corner) | 9 (two cores, fecc313) | 27 |
| `pump`, the diode short's stand-in (`make fault-vout`) | the shorted merged extraction, 230 us at slow_cold, and its layout build | 1 | some 11 | 11 |
| `pump` on SG13G2 | schematic of `dickson`, 30 us | 3 | 2.5 to 2.8 (cores shared) | 8 |
| `offset`, `iq`, `wake` | signoff's extraction of `wake_comp`: three corners each, and 40 samples of `offset` and of `wake` at each corner | 246 | 0.19 for an offset run | 26 (6c4f527, two cores) |
| `offset`, the pair-eighth fault | the cut pair drawn and extracted, 40 samples at each corner, with `make netlists layout-comparator` | 120 | 0.15 | 18 (6c4f527, two cores) |
| `noload` | merged extraction of `frontend` with the well junctions, 2 us | 3 | under 1 (20 s a simulated us with the twelve resistor segments, 6.5 with them merged) | 2 |

The comparator's bias resistor is twelve xhigh_po segments in series, and each
segment is a subcircuit of two voltage-dependent resistors. On the front end's
extraction they took two thirds of the matrix load time (6.8 of 10 s for
0.5 us of the noload deck at tt, `rusage` in ngspice), so the merged extraction
joins a chain of segments into one device of their summed length, as LVS
does (`sky130_extract.merge_series_resistors`): the same 0.5 us then took
3.2 s.

The `wakeup` bench (54 us a corner, 34 us of it with RF) is not in signoff's
run yet (`signoff/pending`). On the front end's extraction its fast_hot run
took about 15 minutes beside the other jobs of a shared machine, so its three
corners and the swapped-input fault's three would add some 30 CPU-minutes.
