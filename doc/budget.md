# Time budget

CI must end within 60 minutes on two cores. Each bench is counted as its runs
times its measured minutes, and the whole CI run is timed on a fresh clone.

## Whole CI

The last two runs were made on commit 71bdea6 (attempt 1 laid out, with the
placement plan's wiring in the model), each in a fresh clone with a copy of
`shared/` beside it, an empty HOME and only PATH and PDK_ROOT set, on this
eight-core machine: first on all eight cores, then alone on two
(`taskset -c 0,1`).

    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true bash -c 'time bash .ci/run'
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true bash -c 'time taskset -c 0,1 bash .ci/run'

| step | eight cores | two cores |
|---|---|---|
| venv set-up (`make setup`) | 16 s | 16 s |
| `make test` (421 tests and the listed miss) | 65 s | 70 s |
| `make build KIT=sky130` (Magic layout, merged extraction with the deep n-well check, the model's tables, netlists) | 168 s | 165 s |
| `signoff run`: DRC | 553 s | 717 s |
| `signoff run`: LVS, pex | 219 s and 208 s | 210 s and 196 s |
| `signoff run`: spec group (three extracted pump runs of 210 us) | 489 s | 980 s |
| `signoff run`: faults (two fault builds; the vout_dc entry runs no simulation, `signoff/pending`) | 337 s | 353 s |
| whole `.ci/run` | 19 min 4 s | 26 min 26 s |

Both ended `SIGNOFF OPEN` with exit status 0. signoff runs its groups side by
side, so the whole is less than the sum of the steps. The layout of attempt 1
is 8.4 mm2 of bounding box with 738 capacitor units and 1500 fingers, which
makes DRC the longest single step (9 to 12 min on one core) and each of the
three layout builds (the build and the two fault builds) some 2.5 min.

## Benches

| bench | netlist | runs | minutes a run | CPU-minutes |
|---|---|---|---|---|
| `pump` | merged extraction with the well junctions, 210 us (attempt 1) | 3 (one a corner) | 4.4 to 4.8 | 14 |

One line a corner of attempt 1's pump bench. The run is four times the
longest settle estimate, 210 us. The extracted times are those of the two CI
runs above (from each run's deck to its log, the three corners side by side
beside DRC); the schematic times are those of
`signoff sim signoff/frontend_sky130.toml pump --corner CORNER --schematic`,
the three corners side by side (`doc/attempts_sky130.md`).

| corner | run (us) | extracted, eight cores | extracted, two cores | schematic | s a simulated us, extracted |
|---|---|---|---|---|---|
| tt | 210 | 270 s | 269 s | 209 s | 1.28 |
| slow_cold | 210 | 264 s | 290 s | 211 s | 1.26 to 1.38 |
| fast_hot | 210 | 264 s | 262 s | 213 s | 1.25 |

`minutes = 30` in `signoff/frontend_sky130.toml`: on two cores the three
corners share the cores with DRC and the fault builds, and the spec group
then took 16 min. The vout_dc fault entry builds its layout and then runs no
simulation, because signoff refuses the shorted extraction (a `tool:` row in
`signoff/pending`); if it ran, it would add three pump runs, about 15
CPU-minutes. The comparator's benches with their 40 mismatch samples, `noload`
and `wakeup` are not built yet, and each adds its line here when it lands.
