# Time budget

CI must end within 60 minutes on two cores. Each bench is counted as its runs
times its measured minutes, and the whole CI run is timed on a fresh clone.

## Whole CI

The last two runs were made on commit 4487cb1 (the comparator on the
schematic, with its benches, 40 samples and the pair-eighth fault), each in a
fresh clone with a copy of `shared/` beside it, an empty HOME, only PATH,
PDK_ROOT and a TMPDIR of its own set. The two ran at the same time on cores
of their own, one on six cores and one on two:

    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true TMPDIR=... bash -c 'time taskset -c 2-7 bash .ci/run'
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true TMPDIR=... bash -c 'time taskset -c 0,1 bash .ci/run'

| step | six cores | two cores |
|---|---|---|
| venv set-up (`make setup`) | 13 s | 13 s |
| `make test` (583 tests and the listed miss) | 72 s | 80 s |
| `make build KIT=sky130` (Magic layout, merged extraction with the deep n-well check, the model's tables, netlists and the comparator's operating points) | 102 s | 109 s |
| `signoff run`: DRC | 497 s | 835 s |
| `signoff run`: LVS, pex | 168 s and 161 s | 211 s and 195 s |
| `signoff run`: spec group (three extracted pump runs of 210 us, the comparator's benches on the schematic) | 424 s | 1035 s |
| `signoff run`: faults (three fault builds; the vout_dc entry runs no simulation, `signoff/pending`) | 234 s | 350 s |
| `make fault-vout` beside signoff (a fault build and one 210 us pump run at slow_cold) | 360 s | 572 s |
| whole `.ci/run` | 15 min 22 s | 26 min 29 s |

Both ended `SIGNOFF OPEN` with exit status 0 and the stand-in passed. signoff
runs its groups side by side and `make fault-vout` runs beside it, so the
whole is less than the sum of the steps. The earlier runs on commit f1e720f,
before the comparator, took 29 min 5 s on six cores and 39 min 24 s on two,
and every step above took longer in them (DRC 1071 and 1294 s), so the two
pairs of runs do not time the comparator's share. The comparator's own
share is in the next section.

DRC did not get faster with the compact floorplan. The first layout's 553 s
(eight cores) and 717 s (two cores) were timed alone. Most of the deck's time
goes to the via3 rules over the MIM units' contact cuts, some 4.1 million,
whose count a floorplan does not change: the kit's DRC deck on attempt 0's
flattened GDS took 79.0 s on the first layout and 79.5 s on the compact one
(one run each, on a shared machine). Fewer cuts a unit would be a change of
the design's capacitors, and is not made here.

## Benches

| bench | netlist | runs | minutes a run | CPU-minutes |
|---|---|---|---|---|
| `pump` | merged extraction with the well junctions, 210 us (attempt 1 redrawn) | 3 (one a corner) | 5.6 to 10.3 | 24 |
| `pump`, the diode short's stand-in (`make fault-vout`) | the shorted merged extraction, 210 us at slow_cold, and its layout build | 1 | 12.6 (six cores) | 13 |
| `offset`, `iq`, `wake` | schematic of `wake_comp`: three corners each, and 40 samples of `offset` and of `wake` at tt | 89 | 0.04 (a 40 ms offset run, about 5 s) | 3.4 |
| `offset`, the pair-eighth fault | schematic with the cut pair, 40 samples at tt, and `make netlists` | 40 | 0.06 | 2.4 |

One line a corner of attempt 1's pump bench. The run is four times the
longest settle estimate, 210 us. The extracted times are those of the two CI
runs above, from each run's deck to its log, the three corners side by side
beside DRC and the stand-in. On six cores they ran beside the other CI run's
jobs and took longer than on two.

| corner | run (us) | extracted, six cores | extracted, two cores | s a simulated us, extracted |
|---|---|---|---|---|
| tt | 210 | 615 s | 472 s | 2.2 to 2.9 |
| slow_cold | 210 | 590 s | 336 s | 1.6 to 2.8 |
| fast_hot | 210 | 601 s | 348 s | 1.7 to 2.9 |

`minutes = 30` in `signoff/frontend_sky130.toml`: on two cores the three
corners share the cores with DRC and the fault builds, and the spec group
then took 28 min. The vout_dc fault entry builds its layout and then runs no
simulation, because signoff refuses the shorted extraction (a `tool:` row in
`signoff/pending`); `make fault-vout` stands in with one slow_cold run.
The comparator's benches took 27 s on eight cores and 3.4 CPU-minutes
(`signoff sim signoff/frontend_sky130.toml offset iq wake --schematic`), and
the pair-eighth fault 38 s on four cores (`signoff sim` on a patched copy).
`noload` and `wakeup` are not built yet, and each adds its line here when it
lands.
