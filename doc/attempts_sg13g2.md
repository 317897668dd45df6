# Attempts on the SG13G2 rows

The SG13G2 multiplier meets the vout_dc, vout_drift and settle rows at every
corner on the schematic, and so does the efficiency row (a stretch row). It is
not laid out yet, so no row is judged after extraction, and the comparator is
not drawn on this kit. Each attempt on the multiplier is recorded here with the
change it made, the figure it reached and the run that made it.

The diodes are sg13_lv_nmos, each its own isolbox (an isolated p-well over
nBuLay, its ring on VOUT) with the body tied to the anode. Only D1A, whose anode
is VSS, sits on the substrate. The capacitors are cap_cmim, top plate on the
middle node or the stage output, bottom plate on RF or VSS. The pump bench adds
the p-well to nBuLay junction of each isolbox (the kit's `dpwdnw`) from the
placement plan's isolbox sizes. It leaves out the kit's nBuLay to substrate
junction (`ddnwpsub`), whose ngspice model conducts far more than any
reverse-biased junction (`studies/sg13g2_ddnwpsub`).

## Attempt 0: the point of the planning runs

Five stages, each diode 4 fingers of 8 um at L = 1 um, and each capacitor four
18.25 um units (2.0 pF at tt). The placement plan puts each upper diode in an
isolbox of 10.09 x 11.88 um (`studies/sg13g2_geometry`), whose `dpwdnw` holds
57 to 82 fF at the model's reverse biases.

The figures come from `make build KIT=sg13g2` and
`signoff sim signoff/frontend_sg13g2.toml pump --schematic -j 3` (schematic,
the kit's PSP models, cold start with `uic`, 100 us), and the model's from
`make model KIT=sg13g2` on the same build.

| corner | vout (V) | model (V) | t_settle_us | estimate (us) | eta_pct |
|---|---|---|---|---|---|
| tt | 2.3500 | 2.350 | 2.386 | 2.20 | 39.2 |
| slow_cold | 1.5954 | 1.591 | 2.529 | 2.24 | 26.2 |
| fast_hot | 3.1452 | 3.115 | 2.112 | 1.91 | 36.3 |

The planning runs read 1.37 V and 3.51 us at slow_cold with nine isolboxes of
12.5 x 10.5 um and 30 fF of wiring a middle node (finding U3 of the design
review). Here the isolboxes are smaller and the schematic holds no wiring, so
it reads 1.60 V and 2.53 us. `tests/test_sg13g2.py` holds the model within
5 % and the settle estimate within 25 % of these runs at tt and slow_cold, on
tables that the test makes.

## Attempt 1: the design map's pick

`make map KIT=sg13g2` (`doc/design_map_sg13g2.md`) maps L from 0.13 to 2 um,
1 to 16 fingers of 8 um and 1 to 16 capacitor units of 18.25 um, uniform and
tapered. The pick is the least C_eff among the points whose model VOUT is at
least 1.1 V at every corner and whose settle estimate is within 4.5 us at every
corner, then the least area. It is L = 0.5 um, one finger (8 um) a diode and
three units (1.5 pF) a capacitor, uniform. `designs/frontend_sg13g2.toml`
holds it.

Its cold-start transient on the schematic (`signoff sim
signoff/frontend_sg13g2.toml pump --schematic -j 3`, 100 us a corner, about
7.5 min each on this machine with the three corners in parallel) reads:

| corner | vout (V) | model (V) | error | t_settle_us | estimate (us) | error | eta_pct |
|---|---|---|---|---|---|---|---|
| tt | 1.9799 | 1.977 | -0.1 % | 2.563 | 2.34 | -8.7 % | 38.0 |
| slow_cold | 1.2097 | 1.208 | -0.1 % | 2.811 | 2.45 | -12.8 % | 23.0 |
| fast_hot | 2.8841 | 2.880 | -0.1 % | 2.413 | 2.24 | -7.2 % | 48.0 |

- vout_dc is met at every corner, the least 1.21 V at slow_cold.
- settle is met at every corner with the 4.5 us margin, the longest 2.81 us at
  slow_cold, judged on the transient and not on the estimate.
- The drift over the last 2 us is under 2e-7 % at every corner.

The bench now runs 30 us on SG13G2 (`PUMP_TSTOP_US` in `discus_pump/cli.py`),
because its start-up tail has a time constant near 1 us: the same three
corners run for 30 us (`signoff sim signoff/frontend_sg13g2.toml pump
--schematic -j 3`, 2.5 to 2.8 min a corner) read the same vout, settle and
eta figures to the digits above, with a drift under 1e-5 %.

The DC output at slow_cold was checked from precharged starts with
`.venv/bin/python -m discus_pump.dccheck designs/frontend_sg13g2.toml
--corner slow_cold --start V --tstop-us 20`, one run a start:

| start (V) | readings at 6.7, 13.3, 20 us (V) | direction | fitted final (V) | tau (us) |
|---|---|---|---|---|
| 1.0 | 1.2008, 1.2096, 1.2098 | rising | 1.2098 | 1.7 |
| 1.1 | 1.2010, 1.2097, 1.2099 | rising | 1.2099 | 1.7 |
| 1.35 | 1.2013, 1.2095, 1.2097 | rising | 1.2097 | 1.7 |
| 2.0 | 1.2028, 1.2096, 1.2097 | rising | 1.2097 | 1.7 |
| 3.0 | 1.2074, 1.2098, 1.2099 | rising | 1.2099 | 1.7 |

No start falls onto the final value, so the two starts do not bracket it in
the check's sense. With every node at its share of a start above V_f each
diode is reverse-biased, the pump delivers nothing, and the 2 uA load drains
the output's 3.5 pF by about 0.6 V/us. A 4 us run (`--tstop-us 4`) reads 0.959
and 0.973 V at 1.3 us from the starts at 1.1 and 1.35 V, and both then rise.
The fits from all five starts lie at 1.2097 to 1.2099 V, and the 100 us cold
start reads 1.2097 V with a drift of 1.6e-7 %, so the final value is held by
these runs instead.

## The floorplan

The figures below are the bounding box of the pump alone in the placement
plan's floorplan (`plan.floorplan` with the kit's geometry of
`studies/sg13g2_geometry`, read with `designs/frontend_sg13g2.toml`).
Its array margins and the edges to the buses are assumed until a KLayout
generator draws the cell.

| point | cell (um) | area (um2) |
|---|---|---|
| attempt 0 (4 units of 18.25 um a capacitor, 4 fingers at L = 1 um) | 220.6 x 100.9 | 22,253 |
| attempt 1, the pick (3 units a capacitor, 1 finger at L = 0.5 um) | 216.0 x 100.9 | 21,785 |

The area row (a stretch row) names `frontend`, 20,000 um2 for the whole front
end. The pump alone already fills about that area, before the comparator and its
input network are placed (finding U4). The row stays open until `frontend` is
laid out.
