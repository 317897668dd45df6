# Time budget

CI must end within 60 minutes on two cores. Each bench is counted as its runs
times its measured minutes, and the whole CI run is timed on a fresh clone.

## Whole CI

Both runs were made on commit 010ad19, each in a fresh clone with a copy of
`shared/` beside it, an empty HOME and only PATH and PDK_ROOT set, on this
eight-core machine:

    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true bash -c 'time bash .ci/run'
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME= CI=true bash -c 'time taskset -c 0,1 bash .ci/run'

| step | eight cores | two cores |
|---|---|---|
| venv set-up (`make setup`) | 20 s | 26 s |
| `make test` (90 tests) | 10 s | 14 s |
| `make build KIT=sky130` | under 1 s | under 1 s |
| `signoff run` whole (spec group) | 170 s | 317 s |
| whole `.ci/run` | 201 s | 359 s |

Both ended `SIGNOFF OPEN` with exit status 0.

## Benches

| bench | netlist | runs | minutes a run | CPU-minutes |
|---|---|---|---|---|
| `pump` | schematic | 3 (one a corner) | 1.7 (100 us, attempt 0) | 5 |

On two cores the three `pump` runs take two rounds, so the spec group takes
about twice as long as on eight. The extracted pump run, the comparator's
benches with their 40 mismatch samples, `noload` and `wakeup` are not built
yet, and each adds its line here when it lands.
