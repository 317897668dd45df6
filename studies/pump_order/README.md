# The pump bench and the order of the extraction's capacitors

One CI build of commit 84d155d read vout = 1.045738 V and t_settle_us =
72.44 at slow_cold, where every earlier whole run of attempt 1 had read
1.0615 V and 75.9 us. Its merged extraction held the same capacitors as the
earlier builds, in another order: Magic writes its coupling capacitors in an
order of its own each run. This study runs the slow_cold pump bench of the
build (`build/sky130/benches/pump.sp`) on its merged extraction with the well
junctions, with the capacitor lines sorted by their nodes, reversed, and
shuffled with seed 1, and, sorted, once with `reltol=1e-4` and once at 40 time
steps an RF period instead of 20. The five runs go side by side, one thread
each, in `build/studies/pump_order/`.

    .venv/bin/python studies/pump_order/run.py

It needs the built tree (`make build`), ngspice and the kit under `PDK_ROOT`,
and takes about 10 minutes, most of it the run at the finer step.

## Results

Made by the command above on commit 84d155d's build, in 10 min 19 s.

| case | vout (V) | drift_pct | t_settle_us | run |
|---|---|---|---|---|
| sorted | 1.061549 | 0.0244 | 75.91 | 334 s |
| reversed | 1.061548 | 0.0244 | 75.92 | 332 s |
| shuffled | stops at 0.77 us, time step too small at D1B's internal source node | | | |
| sorted, reltol = 1e-4 | stops at 17 ns, time step too small at m5 | | | |
| sorted, 40 steps an RF period | 1.063677 | 0.0245 | 76.00 | 619 s |

## Findings

- The sorted and the reversed order agree to 1 uV, and halving the time step
  moves vout by 0.2 %. The CI build's 1.0457 V lies 1.5 % below them.
- The bench is fragile at slow_cold: the order of the capacitors alone can
  stop the run, or move vout by 1.5 %, and a tighter reltol stops it at once.
- The merged extraction now writes its capacitors sorted by their nodes
  (`sky130_extract.tidy`), so every build gives signoff the same netlist. The
  fragility itself stands in `signoff/pending` as `discus:bench:pump-numerics`.
