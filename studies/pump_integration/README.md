# Integration method of the pump bench

With the well junctions added, the pump bench (`templates/benches/pump.sp.j2`)
integrates with Gear's method. This study runs the bench at fast_hot for 10 us
on the merged extraction (`build/sky130/extracted/dickson.spice`) with every
well junction added, at 20 and 80 time steps an RF period, in three cases:

| case | deck |
|---|---|
| gear | as rendered (`.option method=gear`) |
| trap | `.option method=trap` in place of Gear |
| trap_without_d5b | trapezoidal, without the p-well junction of D5B (m5 to VOUT) |

## Decks

`run.py` renders the deck with `discus_pump.benches.render_pump`
(`tstop_us=10`, `steps_per_period` 20 or 80) and composes it as
`discus_pump.wellbench` does for signoff. The title line is followed by the
header, the kit's pw2dn card with its corner factors (`wellbench.kit_lines`),
and the cell with the junctions that `wellbench.add_junctions` places from
`build/sky130/layout/dickson_wells.json`.

signoff writes the header of a bench run. The header here is the studies' own,
and `studies/pump_runs.py` writes it and runs the deck for every pump study.
It holds the kit's corner library at fast_hot (`kits.corner_lines`),
`.option seed=1`, and vdd and the corner's parameters from
`signoff/frontend_sky130.limits.toml`. We held it against the header that
`signoff sim signoff/frontend_sky130.toml pump --corner fast_hot` wrote in a
copy of the tree, and the two differ only in quoting, line order and the
printed form of frf.

Each run has a folder under `build/studies/pump_integration/` (for example
`gear_80/`) with `header.spice`, `cells.spice`, `bench.sp` and
`ngspice.log`. ngspice runs one thread a run, four runs at a time.

    .venv/bin/python studies/pump_integration/run.py

It needs the built tree (`make build`), ngspice and the kit under `PDK_ROOT`.

## Results

Made by `.venv/bin/python studies/pump_integration/run.py`, in 58 s. An
earlier run gave the same figures.

| case | vout at 20 (V) | vout at 80 (V) | p_rf_uw at 20 | p_rf_uw at 80 | vout change | run time at 20 | run time at 80 |
|---|---|---|---|---|---|---|---|
| gear | 2.0104 | 2.0107 | 49.4 | 23.9 | +0.02 % | 12.0 s | 47.1 s |
| trap | 1.9881 | 1.9632 | 20.7 | 23.4 | -1.25 % | 12.7 s | 43.5 s |
| trap_without_d5b | 2.0175 | 2.0173 | 23.5 | 23.5 | -0.01 % | 11.9 s | 44.8 s |

The trapezoidal vout lies 1.11 % under Gear's at 20 steps and 2.36 % under it
at 80 (`trap_below_gear_pct_20`, `trap_below_gear_pct_80`).

## Findings

- Gear's vout holds to 0.02 % when the step is cut by four. The trapezoidal
  vout moves by 1.25 %.
- Without the p-well junction of D5B, which is forward-biased at every RF
  peak, the trapezoidal run holds to 0.01 % and its p_rf_uw to 0.1 %. The
  trouble lies in that junction.
- Gear's damping adds to p_rf_uw at the coarse step (49.4 uW against 23.9 uW
  at 80 steps), so the bench's eta_pct reads low by up to half.

## Limits

- A 10 us run has not settled (drift_pct reads 3 % to 4 %), so the figures
  compare methods at equal times, not final values.
- Only fast_hot was run.
