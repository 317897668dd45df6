# The diode-short fault at tt

`tests/faults/diode_short.patch` shorts D3B (m3 to o3) in the layout. signoff
catches it by LVS, and its vout_dc entry can catch nothing while the clean
design misses that row at slow_cold. `signoff sim` refuses an extraction that
does not match the schematic, so this study runs the tt pump deck outside
signoff on the clean extraction and on the shorted one, through the same
header.

## Runs

`run.py` does three things:

1. It copies the project (without `.git`, `.venv` and `build`) to
   `build/studies/diode_short/tree/`, with a copy of `build/sky130` and a link
   to the project's `.venv`, and applies the patch there. Every run deletes
   and remakes this copy.
2. It runs `make -o .venv/.done layout` in the copy, which remakes the layout,
   the wells file and the merged extraction. The `-o` keeps make from
   remaking the venv that the copy shares with the project.
3. It runs the tt pump deck (`render_pump` at `PUMP_TSTOP_US`, 100 us as CI
   runs it) on the project's clean extraction (`build/sky130/extracted/`) and
   on the copy's shorted one, each with the well junctions of its own wells
   file, two runs at once.

The decks are composed as `discus_pump.wellbench` composes them for signoff.
The header is the studies' own (`studies/pump_runs.py`), as in
`studies/pump_integration/`. It holds the kit's corner library at tt
(`kits.corner_lines`), `.option seed=1`, and vdd and the corner's parameters
from `signoff/frontend_sky130.limits.toml`. The run folders are `build/studies/diode_short/clean/` and `d3b_short/`, each
with `header.spice`, `cells.spice`, `bench.sp` and `ngspice.log`.

    .venv/bin/python studies/diode_short/run.py

It needs the built tree (`make build`), Magic, ngspice and the kit under
`PDK_ROOT`.

## Results

Made by `.venv/bin/python studies/diode_short/run.py` (the layout of the copy
took 6.8 s, and the two runs went at once beside other ngspice runs). An
earlier run gave the same figures.

| case | vout (V) | drift_pct | t_settle_us | run time |
|---|---|---|---|---|
| clean | 1.0481 | 0.0120 | 24.80 | 141.6 s |
| d3b_short | 0.4913 | 0.0045 | 24.12 | 140.3 s |

With D3B shorted the pump reads 0.491 V at tt against 1.048 V clean, so the
vout_dc entry will fail the row at tt once the clean design meets it. The clean
figures equal those of the whole signoff run of the first layout
(`doc/attempts_sky130.md`).
