# Where the layout lost against the schematic

After extraction, the first layout read 0.102 V at slow_cold, where attempt
0's schematic had read 0.47 V (`doc/attempts_sky130.md`). This study takes
parts out of the merged extraction (`build/sky130/extracted/dickson.spice`)
one at a time and runs the slow_cold pump deck on each netlist for 30 us.

| case | netlist |
|---|---|
| junctions | the extraction with the well junctions, as the pump bench runs it |
| no_junctions | the extraction as Magic's merged netlist gives it |
| no_junctions_no_wiring | as no_junctions, without the C lines (Magic's wiring capacitors) |
| no_junctions_no_diffusion | as no_junctions, with ad, as, pd and ps taken off every nfet_01v8_lvt |

## Decks

`run.py` renders the deck with `discus_pump.benches.render_pump`
(`tstop_us=30`, 20 time steps an RF period, Gear) and composes it as
`discus_pump.wellbench` does for signoff. Only the junctions case carries the
kit's pw2dn lines (`wellbench.kit_lines`) and the junctions that
`wellbench.add_junctions` places from `build/sky130/layout/dickson_wells.json`.

signoff writes the header of a bench run. The header here is the studies' own
(`studies/pump_runs.py`), as in `studies/pump_integration/`. It holds the
kit's corner library at slow_cold (`kits.corner_lines`), `.option seed=1`,
and vdd and the corner's parameters from `signoff/frontend_sky130.limits.toml`.

Each run has a folder under `build/studies/layout_loss/` with `header.spice`,
`cells.spice`, `bench.sp` and `ngspice.log`. The four runs go at once, one
thread each.

    .venv/bin/python studies/layout_loss/run.py

It needs the built tree (`make build`), ngspice and the kit under `PDK_ROOT`.

## Results

Made by `.venv/bin/python studies/layout_loss/run.py`, in 36 s. An earlier
run gave the same figures.

| case | vout (V) | drift_pct | run time |
|---|---|---|---|
| junctions | 0.0923 | 1.44 | 35.9 s |
| no_junctions | 0.1266 | 1.54 | 34.1 s |
| no_junctions_no_wiring | 0.1990 | 1.29 | 31.3 s |
| no_junctions_no_diffusion | 0.3675 | 0.98 | 33.1 s |

## Findings

- The transistors' own source and drain diffusion costs the most. Without
  ad, as, pd and ps the extraction reads 0.24 V more than with them.
- Magic's wiring capacitors cost 0.07 V and the well junctions 0.03 V.

## Limits

- A 30 us run has not settled, so every figure lies below the 100 us one
  (0.102 V for the junctions case). The runs compare netlists at equal times.
- The diffusion and wiring were each taken out alone from the netlist without
  the junctions, so the losses do not add up exactly.
