# The diode-short fault

`tests/faults/diode_short.patch` shorts D3B (m3 to o3) in the layout. signoff
catches it by LVS. Its vout_dc entry cannot run: signoff simulates no project
extraction that does not match the schematic. So this study runs the built
pump bench outside signoff on the clean extraction and on the shorted one, at
tt and slow_cold, through the same header.

## Runs

`run.py` does three things:

1. It copies the project (without `.git`, `.venv` and `build`) to
   `build/studies/diode_short/tree/`, with a copy of `build/sky130` and a link
   to the project's `.venv`, and applies the patch there. Every run deletes
   and remakes this copy.
2. It runs `make -o .venv/.done layout` in the copy, which remakes the layout,
   the wells file and the merged extraction. The `-o` keeps make from
   remaking the venv that the copy shares with the project.
3. It runs the built pump bench (`build/sky130/benches/pump.sp`, as CI runs
   it) on the project's clean extraction (`build/sky130/extracted/`) and on the
   copy's shorted one, each with the well junctions of its own wells file, at
   tt and slow_cold, four runs at once.

The decks are composed as `discus_pump.wellbench` composes them for signoff.
The header is the studies' own (`studies/pump_runs.py`), as in
`studies/pump_integration/`. It holds the kit's corner library at the corner
(`kits.corner_lines`), `.option seed=1`, and vdd and the corner's parameters
from `signoff/frontend_sky130.limits.toml`. The run folders are
`build/studies/diode_short/CASE_CORNER/`, each with `header.spice`,
`cells.spice`, `bench.sp` and `ngspice.log`.

    .venv/bin/python studies/diode_short/run.py

It needs the built tree (`make build`), Magic, ngspice and the kit under
`PDK_ROOT`.

## Results

Made by `.venv/bin/python studies/diode_short/run.py` on attempt 1 (the
tree that moved the design file; 210 us runs). The layout of the copy took
155 s, and the four runs went at once beside other runs on eight cores.

| case | vout (V) | drift_pct | t_settle_us | run time |
|---|---|---|---|---|
| clean, tt | 1.7267 | 0.0224 | 58.80 | 305 s |
| clean, slow_cold | 1.0615 | 0.0244 | 75.93 | 299 s |
| D3B shorted, tt | 1.1055 | 0.0256 | 76.49 | 287 s |
| D3B shorted, slow_cold | 0.4513 | 0.0115 | 112.85 | 296 s |

With D3B shorted the pump reads 0.451 V at slow_cold against 1.062 V clean,
so the vout_dc row would fail there; at tt it still reads 1.106 V. The clean
figures equal those of the whole signoff run of attempt 1
(`doc/attempts_sky130.md`). On attempt 0 the short read 0.491 V at tt against
1.048 V clean.

These runs were made on attempt 1's first layout, whose merged extraction
still held Magic's p-well capacitors over the deep n-well. CI now runs the
slow_cold case on every build as `make fault-vout`
(`tests/test_diode_short_vout.py`), which fails unless the shorted run settles
and reads under 1.0 V. This study keeps the tt case and the clean runs beside
it.
