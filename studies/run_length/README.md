# The pump bench's run length

The `pump` bench is a cold start, and its vout is the mean over the last
RF periods. A run that stops inside the start-up tail can pass the drift row
and still read short of the final value. This study runs the tt deck on the
schematic for 30 us and for the bench's own length (`PUMP_TSTOP_US` in
`discus_pump/cli.py`, 100 us) and prints how far the short run reads under
the long one.

## Runs

`run.py` renders the deck with `discus_pump.benches.render_pump` at each
length (20 time steps an RF period, Gear). The cell is the rendered schematic
(`build/sky130/cells/dickson.spice`) with the well junctions that
`discus_pump.wellbench` adds from `build/sky130/layout/dickson_wells.json`,
as signoff runs `pump --schematic`. The header and the runner are the
studies' own (`studies/pump_runs.py`). The two runs go at once, one ngspice
thread each, in `build/studies/run_length/30us/` and `100us/`.

    .venv/bin/python studies/run_length/run.py

It needs the built tree (`make build`), ngspice and the kit under `PDK_ROOT`.

## Results

Made by `.venv/bin/python studies/run_length/run.py` beside other ngspice runs.

| run (us) | vout (V) | drift_pct | short of the 100 us vout | run time |
|---|---|---|---|---|
| 30 | 1.0713 | 0.7489 | 4.95 % | 41.0 s |
| 100 | 1.1270 | 0.0089 | | 139.9 s |

The 30 us run meets the 1 % drift bound and reads 5 % under the 100 us run.
The 100 us figure equals that of `signoff sim ... pump --schematic` at tt in
`doc/attempts_sky130.md` (the schematic with the drawn diffusion).
