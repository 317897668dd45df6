# Time budget

CI must end within 60 minutes on two cores. Each bench is counted as its runs
times its measured minutes, and the whole CI run is timed on a fresh clone.

## Whole CI

The last two runs were made on commit 13ee3e0 (the repair of the listed
misses, the deep n-well check and the design checks), each in a fresh clone
with a copy of `shared/` beside it, an empty HOME and only PATH and PDK_ROOT
set, on this eight-core machine. The two-core run was the second, with
`taskset -c 0,1`.

    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true bash -c 'time bash .ci/run'
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true bash -c 'time taskset -c 0,1 bash .ci/run'

| step | eight cores | two cores |
|---|---|---|
| venv set-up (`make setup`) | 14 s | 13 s |
| `make test` (252 tests and the listed misses) | 36 s | 39 s |
| `make build KIT=sky130` (netlists, Magic layout, merged extraction with the deep n-well check, the model's tables) | 8 s | 7 s |
| `signoff run`: DRC | 75 s | 78 s |
| `signoff run`: LVS, pex | 19 s and 17 s | 16 s and 13 s |
| `signoff run`: spec group (three extracted pump runs) | 149 s | 277 s |
| `signoff run`: faults (the diode short's LVS entry) | 21 s | 21 s |
| `make model` | 1 s | 1 s |
| whole `.ci/run` | 229 s | 358 s |

Both ended `SIGNOFF OPEN` with exit status 0. On two cores the three pump runs
take two rounds, so the spec group takes longer than on eight. The model's
tables (six ngspice runs of about a second) are made inside `make build`.

## Benches

| bench | netlist | runs | minutes a run | CPU-minutes |
|---|---|---|---|---|
| `pump` | merged extraction with the well junctions | 3 (one a corner) | 2.9 (100 us) | 9 |

One extracted pump run was timed with
`time signoff sim signoff/frontend_sky130.toml pump --corner tt` while this
layout was landing (the tree of commit 1815e02), beside one other ngspice run
on eight cores: 2 min 54 s for 100 us. The same run without the well
junctions, before they were added, took 3 min 21 s. In the eight-core CI run
above, the three corners side by side took 149 s. Attempt 0's schematic runs
took about 1.7 minutes each. `minutes = 10` in `signoff/frontend_sky130.toml`
leaves room for a slower machine.

The fault entry on vout_dc runs no simulation while the clean design misses
that row (`signoff/pending`). Once it runs, it adds three pump runs on the
faulted extraction, about 9 CPU-minutes more. The comparator's benches with
their 40 mismatch samples, `noload` and `wakeup` are not built yet, and each
adds its line here when it lands.
