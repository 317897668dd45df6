# Attempts on the SKY130 rows

The SKY130 multiplier misses the settle row at every corner, on the schematic
and after extraction, and missed the vout_dc row at slow_cold until attempt 1.
Each attempt on these rows is recorded here with the change it made, the
figure it reached and why it fell short. The comparator's attempts follow the
multiplier's. A row may be called out of
reach only after three recorded attempts and an analysis, and until then it
stays in `signoff/pending`.

## Attempt 0: the first sizing, schematic only (no layout yet)

The design is `designs/frontend_sky130.toml` as committed. It has 5 stages,
and each diode is an nfet_01v8_lvt of 50 fingers of 8 um at L = 0.15 um
(400 um), with its body tied to the anode in an isolated p-well. The coupling
and storage capacitors are each 11 units of 30 um x 30 um cap_mim_m3_1 (about
20 pF). The `pump` bench runs a 100 us cold start with 2 uA and 2 pF at the
output.

The figures below come from `make build` and then
`signoff sim signoff/frontend_sky130.toml pump --corner CORNER --schematic`
(schematic, kit models, no extraction), one corner after the other on this
machine.

| corner | vout (V) | drift_pct | t_settle_us | eta_pct | run time |
|---|---|---|---|---|---|
| tt | 1.2303 | 0.0076 | 18.80 | 25.8 | 101 s |
| slow_cold | 0.4707 | 0.0041 | 21.21 | 9.6 | 102 s |
| fast_hot | 2.5692 | 0.0058 | 13.96 | 47.9 | 96 s |

The vout_dc row is met at tt and fast_hot and missed at slow_cold (0.47 V
against at least 1 V). The vout_drift row is met at every corner. The settle
row is missed at every corner (14 to 21 us against at most 5 us). The
efficiency row, a stretch row, reads 9.6 % at slow_cold.

This is not a sign-off, because there is no layout and no extraction yet. Since
the lock gave these rows a reason, the whole `signoff run
signoff/frontend_sky130.toml` of CI simulates the same deck on the schematic.
In the CI run of commit 010ad19 (`doc/budget.md`) its `spec/values.csv` gave
the same figures (1.2303, 0.4707 and 2.5692 V, and 18.80, 21.21 and 13.96 us),
with the three corners in parallel in 170 s on eight cores.

### The run length

The start-up tail has a time constant of about 16 us, so a short run can pass
the drift row well short of the final value. `studies/run_length/run.py` runs
the tt deck on the schematic as it now stands (with the drawn diffusion of the
next part and the bench's well junctions) for 30 us and for 100 us. The 30 us
run reads 1.0713 V with a drift of 0.75 %, under the 1 % bound, and the
100 us run reads 1.1270 V, so the short run passes the drift row 5 % short.
The bench therefore runs 100 us (`PUMP_TSTOP_US` in `discus_pump/cli.py`).
The 30 us figures first seen on attempt 0's schematic came from a deck that
was not committed, and the study's figures replace them.

### Why settle falls short

The start-up charges every coupling and storage capacitor (about 200 pF in
all) to its stage voltage from a pump current of a few microamps above the
2 uA load; at 20 pF a capacitor the tail is about 16 us. Settling within 5 us
needs far less capacitance, which costs amplitude (V_a' = V_a*C/(C + C_par +
C_diode)) and output: the first looks of the architecture (section 2) give
0.81 V at 20 us with 5 pF. The next attempts search C_couple and C_store apart
and the diode width, as the sizing will.

## Attempt 0 laid out: the first layout, extracted, with the well junctions

The sizes are those of attempt 0, now drawn by `discus_pump/layout/sky130_magic.py`.
The cell is 336 um x 370 um (124,400 um2, the `dickson.area_um2` figure of
signoff's LVS), and DRC and LVS are clean. Each diode sits in its own p-well of
267.9 um2 and 72.5 um (tied to its anode), and every p-well lies in one deep
n-well tied to VOUT. signoff simulates the merged extraction
(`build/sky130/extracted/dickson.spice`, 11.9 pF of Magic's wiring capacitance
kept), and the bench adds the kit's pw2dn junction of each p-well and the ps2dn
junction of the well's outline (`discus_pump/wellbench.py`).

The figures come from the whole `signoff run signoff/frontend_sky130.toml`
made on the tree that this layout landed with (`spec/values.csv`), and CI on
the landed commit gave the same (`doc/budget.md`).

| corner | vout (V) | drift_pct | t_settle_us | eta_pct |
|---|---|---|---|---|
| tt | 1.0481 | 0.0120 | 24.80 | 5.6 |
| slow_cold | 0.1021 | 0.0132 | 100.0 | 0.52 |
| fast_hot | 2.3900 | 0.0081 | 16.68 | 13.2 |

The eta_pct column reads low, because of the integration method (see the last
part of this attempt). The vout_dc row is met at tt and fast_hot and missed at
slow_cold by a factor of ten. The settle row is missed at every corner. At slow_cold the settle
figure is the end of the run, because the output's RF ripple is larger than
the 10 % band of 0.1 V. The vout_drift row is met at every corner.

### Where the layout lost against the schematic

The slow_cold deck of that run was rerun for 30 us with parts taken out of
the extracted netlist, by `studies/layout_loss/run.py` (ngspice directly, with
the study's own header and the bench's kit lines). Its 30 us figures are lower
than the 100 us ones.

| netlist (slow_cold, 30 us, `studies/layout_loss`) | vout (V) |
|---|---|
| extracted, with the well junctions | 0.092 |
| extracted, without the well junctions | 0.127 |
| as above, without Magic's wiring capacitors | 0.199 |
| extracted without the junctions, with the diffusion areas and perimeters (ad, as, pd, ps) of the transistors removed | 0.368 |

The largest loss is in the transistors' own source and drain diffusions, which
the schematic of attempt 0 left out because its devices carried no ad, as, pd
or ps. The wiring capacitance and the well junctions come next. At tt the
layout loses 0.18 V (1.230 to 1.048 V). The schematic now carries the drawn
diffusion (next part), and so does the integral model.

### The schematic with the drawn diffusion

With no ad, as, pd or ps given, the kit's model of nfet_01v8_lvt gives each
finger a large source-to-body junction current of its own. With the body on
the anode, that current flows forward beside the channel. At ss and -40 °C,
one finger at 0.5 V passed 4.18 uA with no diffusion and 1.89 uA with the
drawn one (ngspice operating point, `studies/finger_diffusion/run.py`). The
schematic template now gives each finger the mean source and drain diffusion
that the kit generator draws (`kits.finger_diffusion`, held against Magic's
extraction by `tests/test_layout_sky130.py`). LVS ignores these parameters.
The sizes did not change, so this is not an attempt on a row, but the
schematic figures move. They come from
`signoff sim signoff/frontend_sky130.toml pump --schematic` on the tree that
brought the integral model in, with the bench's well junctions.

| corner | vout (V) | drift_pct | t_settle_us | eta_pct |
|---|---|---|---|---|
| tt | 1.1270 | 0.0089 | 21.91 | 8.6 |
| slow_cold | 0.1743 | 0.0094 | 100.0 | 1.2 |
| fast_hot | 2.4771 | 0.0059 | 14.94 | 20.4 |

The schematic now reads 0.07 V above the extraction at slow_cold, where
attempt 0's schematic read 0.37 V above it. The integral model holds within
10 % of these figures at every corner (`doc/models.md`).

### The diode-short fault

`tests/faults/diode_short.patch` shorts D3B (m3 to o3) in the layout. In the
whole run LVS caught it. Its vout_dc entry can catch nothing while the clean
design misses the row at slow_cold, so it stands in `signoff/pending`. To see
what it will catch, `studies/diode_short/run.py` runs the tt deck outside
signoff, because `signoff sim` refuses an extraction that does not match the
schematic. It remakes the layout and extraction in a patched copy of the tree
and runs the deck on the shorted and the clean extraction through one header.
The pump then reads 0.491 V at tt against 1.048 V clean, so the entry will
fail the row at tt once the clean design meets it.

### The well junctions in the bench

The combined library that signoff's header loads gives pw2dn a series
resistance of 900e-12 ohm um2, a few pico-ohms at these areas. With it,
ngspice integrated a reverse-biased junction under 0.5 V at 900 MHz into a DC
current of about 14 uA (ff, 125 C) whose sign followed the time step, and
every pump run stopped on a time step too small. The bench therefore uses the
kit's pw2dn model without series resistance from its ngspice library, with
that library's corner factors. Its zero-bias capacitance is held against a
hand calculation, and its mean current under RF against its leakage, in
`tests/test_wellbench.py`. With the junctions added, the pump deck integrates
with Gear's method. The runs below are 10 us fast_hot decks of the extracted
cell with every junction, at 20 and 80 time steps a period, made by
`studies/pump_integration/run.py` (ngspice directly, with the study's own
header).

| integration | vout at 20 | vout at 80 | p_rf_uw at 20 | p_rf_uw at 80 |
|---|---|---|---|---|
| Gear | 2.0104 | 2.0107 | 49.4 | 23.9 |
| trapezoidal | 1.9881 | 1.9632 | 20.7 | 23.4 |
| trapezoidal, without the last diode's p-well junction | 2.0175 | 2.0173 | 23.5 | 23.5 |

Gear's vout holds to 0.02 % as the step falls, and the trapezoidal one does
not. The trouble is the p-well junction of D5B, which runs from m5 to VOUT in
parallel with the diode and is forward-biased at every peak. Gear's damping,
though, adds to the RF power at the coarse step, so the bench's eta_pct reads
low by up to half. The efficiency row is a stretch row, and this stands in
`signoff/pending` as `discus:bench:pump-integration`.

## Attempt 1: the design map's point, schematic

The design map (`doc/design_map_sky130.md`, `doc/models.md`) showed that at
L = 0.15 um no drawable point reaches 1.0 V at slow_cold, and picked the least
C_eff whose modelled VOUT is at least 1.1 V at every corner. The design file
now holds that point: each diode 150 fingers of 8 um (1200 um) at L = 1 um in
every stage, and coupling and storage capacitors of 133, 93, 65, 46 and 32
units of 30 um (about 242, 169, 118, 84 and 58 pF at tt) from stage 1 to 5.
C_eff is 328 pF at tt. The pump bench now runs four times the longest settle
estimate, 210 us (`discus_pump/cli.py`, the estimates named in the deck). Since
the estimate takes the pump's own tail from the integral model
(`doc/models.md`), the longest is 55.8 us at slow_cold and the run 230 us.

The figures come from `make build` and then
`signoff sim signoff/frontend_sky130.toml pump --corner CORNER --schematic
--out build/signoff/sim_CORNER` (schematic with the drawn diffusion, the
bench's well junctions from the drawn p-wells), the three corners side by side
on eight cores, on the tree that moved the design file, before the bench took
its node shunt (below; it moved the extracted tt figure by 5 uV). The model is
`make model` on the same build; the settle estimate is the one named in the
deck.

| corner | vout (V) | model (V) | error | drift_pct | t_settle_us | estimate (us) | error | eta_pct | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.7733 | 1.7813 | +0.5 % | 0.0196 | 53.49 | 48.76 | -8.8 % | 4.4 | 3 min 29 s |
| slow_cold | 1.1026 | 1.1054 | +0.3 % | 0.0210 | 67.37 | 50.44 | -25.1 % | 2.5 | 3 min 31 s |
| fast_hot | 2.6564 | 2.7228 | +2.5 % | 0.0170 | 43.37 | 50.61 | +16.7 % | 7.5 | 3 min 33 s |

The vout_dc row is met on the schematic at every corner, by a cold start that
has settled (drift at most 0.021 % over the last 2 us, the run at least three
times the measured settle). The settle row is missed at every corner by about
ten times, as the map predicted: no point meets both rows, and vout_dc comes
first. The efficiency stretch row reads lower than attempt 0's, because the
larger diodes and capacitors draw more RF power for the same load (and Gear's
damping adds to it, `discus:bench:pump-integration`).

Two DC checks of the map's points by precharged schematic transients are in
`doc/models.md`: the picked point at slow_cold rises from 1.0 V and falls from
1.2 V, with fitted final values of 1.101 and 1.114 V against the model's
1.103 V. The cold start above reads 1.1026 V.

## Attempt 1 laid out

The same sizes, drawn by the Magic generator, which now takes sizes by stage
(one device cell a size, each capacitor's column at its own height). DRC and
LVS are clean, and the deep n-well is on VOUT. The figures come from the whole
`signoff run signoff/frontend_sky130.toml` on the tree that moved the design
file (`spec/values.csv`, 210 us runs on the merged extraction with the well
junctions); the model is `make model` beside that run, with the drawn p-wells,
without wiring as it stood then, and with the placement plan's wiring
(`doc/models.md`) on the tree that brought the plan in.

| corner | vout (V) | model, no wiring (V) | error | model with wiring (V) | error | drift_pct | t_settle_us | estimate (us) | eta_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.7267 | 1.781 | +3.2 % | 1.734 | +0.4 % | 0.0224 | 58.80 | 48.76 | 2.2 |
| slow_cold | 1.0615 | 1.105 | +4.1 % | 1.062 | +0.1 % | 0.0244 | 75.93 | 50.44 | 1.3 |
| fast_hot | 2.5955 | 2.723 | +4.9 % | 2.671 | +2.9 % | 0.0192 | 47.19 | 50.61 | 3.5 |

The clean-clone CI run of commit 71bdea6 (the capacitors of the extraction
sorted) read the same figures within 2 uV: 1.726683, 1.061548 and
2.595523 V, settle 58.80, 75.92 and 47.19 us.

The vout_dc row is met after extraction at every corner, for the first time,
and its row has left `signoff/pending`. The layout costs 0.05 V at tt and
0.04 V at slow_cold against the schematic, and the model with the plan's
wiring reads that loss within 3 % at every corner. The settle row is missed at
every corner, and stays pending with these figures. The drift row is met. The
estimates are those of the run's deck, from the model without wiring. The
estimates with the wiring, as the build writes them into the deck, are given
for the redrawn cell below.

- **The wiring.** `studies/wiring_plan/run.py` draws attempts 0 and 1 and
  seven smaller cells with the generator, extracts them, and sets the
  placement plan's wiring of each middle node beside Magic's. The run below
  took 2 min 57 s (attempt 1's layout the longest, the others 4 to 10 s each,
  four at a time). Stages 1 and 2; stage 1's figure holds D1A's wiring to VSS:

  | cell | W (um) | L (um) | fingers | stage | plan (fF) | extracted (fF) | error | to RF: error | run |
  |---|---|---|---|---|---|---|---|---|---|
  | attempt 0 | 8 | 0.15 | 50 | 1 | 243.5 | 247.9 | -2 % | +5.2 % | 7 s |
  | attempt 0 | 8 | 0.15 | 50 | 2 | 243.5 | 252.0 | -3 % | +5.2 % | 7 s |
  | attempt 1 | 8 | 1 | 150 | 1 | 794.4 | 1004.5 | -21 % | +5.3 % | 176 s |
  | attempt 1 | 8 | 1 | 150 | 2 | 794.4 | 947.5 | -16 % | +5.3 % | 176 s |
  | B | 4 | 0.15 | 50 | 1 | 129.2 | 147.5 | -12 % | +5.2 % | 4 s |
  | B | 4 | 0.15 | 50 | 2 | 129.2 | 151.7 | -15 % | +5.2 % | 4 s |
  | C | 8 | 0.5 | 20 | 1 | 96.8 | 119.2 | -19 % | +5.2 % | 4 s |
  | C | 8 | 0.5 | 20 | 2 | 96.8 | 123.4 | -22 % | +5.2 % | 4 s |
  | D | 8 | 1 | 40 | 1 | 214.0 | 253.4 | -16 % | +5.3 % | 7 s |
  | D | 8 | 1 | 40 | 2 | 214.0 | 253.4 | -16 % | +5.3 % | 7 s |
  | E | 2 | 1 | 40 | 1 | 77.1 | 112.6 | -32 % | +5.2 % | 4 s |
  | E | 2 | 1 | 40 | 2 | 77.1 | 112.6 | -32 % | +5.2 % | 4 s |
  | F | 8 | 0.15 | 100 | 1 | 483.8 | 508.9 | -5 % | +5.3 % | 10 s |
  | F | 8 | 0.15 | 100 | 2 | 483.8 | 509.0 | -5 % | +5.3 % | 10 s |
  | G | 6 | 0.25 | 60 | 1 | 220.6 | 236.1 | -7 % | +5.2 % | 5 s |
  | G | 6 | 0.25 | 60 | 2 | 220.6 | 235.2 | -6 % | +5.2 % | 5 s |
  | H | 8 | 2 | 30 | 1 | 210.0 | 266.1 | -21 % | +5.3 % | 9 s |
  | H | 8 | 2 | 30 | 2 | 210.0 | 266.1 | -21 % | +5.3 % | 9 s |

  The plan reads low wherever L is long or W narrow: it leaves out a middle
  node's wires to VSS and the ends of the strips. The model with the plan's
  wiring reads within 3.3 % of both attempts' extractions (`doc/models.md`).
- **The order of the capacitors.** The first CI build of the wiring plan
  (commit 84d155d) read 1.0457 V and 72.44 us at slow_cold, with tt and
  fast_hot unchanged to the last digit. Its merged extraction held the same
  capacitors in another order, because Magic writes them in an order of its own
  each run. `studies/pump_order/run.py` runs that corner with the capacitors
  sorted (1.0615 V), reversed (1.0615 V), shuffled (the run stops at 0.77 us on
  a time step too small), sorted with reltol = 1e-4 (stops at 17 ns) and sorted
  at half the time step (1.0637 V). The merged extraction now writes its
  capacitors sorted, so every build gives signoff the same netlist; the
  fragility stands in `signoff/pending` as `discus:bench:pump-numerics`.
- **The node shunt.** In the first whole run the slow_cold run stopped at
  0.77 us on a time step too small at the internal source node of D1B. The
  pump bench now carries `.option rshunt=1e12`, a 1 Tohm shunt on every node
  (1 pA at 1 V against the 2 uA load). `studies/pump_shunt/run.py` runs the
  built bench on the extraction with and without it: at tt 1.726683 V with it
  and 1.726688 V without, and at slow_cold 1.061546 V with it, while the run
  without it stops at 0.77 us as in signoff (the build of commit 2585e99). On
  the build of commit 71bdea6, with the capacitors sorted, it read the same at
  tt, 1.061548 V at slow_cold with the shunt, and the same stop without it. The DC check's deck carries the
  same option, and its readings of the map's points did not move in the
  fourth decimal.
- **Area.** signoff measures the cell at 8.41 mm2 (`dickson.area_um2`): the
  capacitors take 0.66 mm2 of MIM, but each lies in one column of up to 133
  units, 4 mm tall, beside the row of diodes. The area row (20,000 um2, a
  stretch row) is on the whole front end, which is not laid out yet.
- **The diode-short fault.** LVS catches it. Its vout_dc entry now runs, and
  signoff refuses to simulate the shorted extraction because it does not
  match the schematic, so the entry stands as a `tool:` row in
  `signoff/pending`. `studies/diode_short/run.py` runs the built bench outside
  signoff on the clean and the shorted extraction: with D3B shorted it reads
  1.106 V at tt and 0.451 V at slow_cold, against 1.727 and 1.062 V clean, so
  the row would catch the short at slow_cold.

## Attempt 1 redrawn: the compact floorplan

The same sizes, drawn again with each capacitor as a near-square array of its
units (aspect at most 2), the coupling arrays above the diode row and the
storage arrays below, stages side by side (`discus_pump/layout/plan.py` gives
the floorplan to the generator). A capacitor whose count is no rectangle is
drawn as the kit's array of its full rows and a second array of its short last
row, joined as one device. The merged extraction now leaves out Magic's linear
capacitors of each p-well over the deep n-well and of the deep n-well over the
substrate, because the pump bench adds the kit's junctions of the same wells
(`doc/models.md`).

The figures come from the clean-clone CI run of commit f1e720f on six cores
(`taskset -c 2-7`, beside the two-core run of `doc/budget.md`): the whole
`signoff run signoff/frontend_sky130.toml` (`spec/values.csv`, 210 us runs on
the merged extraction with the well junctions) and `make model` beside it. The
settle estimates are those that the build wrote into the pump deck, with the
plan's wiring.

| figure | first layout (commit 71bdea6) | redrawn (commit f1e720f) |
|---|---|---|
| cell (signoff's `dickson.area_um2`) | 1.99 x 4.23 mm, 8.41 mm2 | 2.105 x 0.600 mm, 1.263 mm2 |
| MIM in the cell | 7.9 % | 52.6 % |
| GDS | 255 MB | 135.5 MB |
| DRC in signoff | 553 s (eight cores) | 1071 s (six cores, beside a second CI run) |
| the build (`make build`) | 168 s | 180 s |

| corner | vout (V) | model (V) | error | drift_pct | t_settle_us | estimate (us) | eta_pct |
|---|---|---|---|---|---|---|---|
| tt | 1.7431 | 1.752 | +0.5 % | 0.0220 | 56.75 | 49.43 | 2.8 |
| slow_cold | 1.0761 | 1.078 | +0.2 % | 0.0237 | 71.89 | 51.32 | 1.6 |
| fast_hot | 2.6136 | 2.690 | +2.9 % | 0.0188 | 45.29 | 51.16 | 4.6 |

DRC and LVS are clean, and the deep n-well is on VOUT. vout_dc is still met at
every corner, 14 mV higher at slow_cold than on the first layout, mostly
because the p-wells' capacitance now counts once. The settle row stays missed
at every corner. The plan reads each middle node's wiring 9 % under the
extraction (0.552 against 0.607 pF) and the wiring to RF 1 % over it.

DRC did not get faster. Its time goes mostly to the MIM units' contact cuts,
whose count is unchanged, and the run that timed it shared the machine with a
second CI run (`doc/budget.md`).

The diode-short fault's vout_dc stand-in (`make fault-vout`) ran in the same
CI: with D3B shorted, the pump reads 0.5040 V at slow_cold with a drift of
0.066 %, against 1.0761 V clean, so the short is caught by a run that has
settled.

## The comparator, attempt 1: schematic

`wake_comp` is a continuous-time comparator of two stages. An NMOS input pair
with a PMOS mirror load drives a PMOS gain stage with an NMOS current sink,
and an inverter gives WAKE, high while VIN is above VREF. A beta multiplier
in weak inversion makes the bias from VDD alone, with a start-up. The sizes
are the `[wake_comp]` table of `designs/frontend_sky130.toml`.

| device | kit device | unit W x L (um) | units | role |
|---|---|---|---|---|
| input pair | nfet_05v0_nvt | 2 x 2 | 8 a side | gates on VIN and VREF |
| mirror load | pfet_01v8_lvt | 2 x 20 | 2 a side | diode on the VIN side |
| gain stage | pfet_01v8_lvt | 2 x 20 | 2 | the mirror's unit, at its current density |
| reference, tail and sink | nfet_01v8 | 2 x 4 | 1, 8, 4, 2 | the reference's diode and degenerated side, the tail, the gain stage's sink |
| reference mirror | pfet_01v8 | 2 x 8 | 1 a side | |
| reference resistor | xhigh_po, 0.35 um wide | 29 um a segment | 12 in series | 2.56 MOhm at tt |
| start-up | nfet_05v0_nvt 1 x 2, pfet_01v8 0.42 x 8 | | 1, 3 in series | |
| output inverter | nfet_01v8 0.42 x 4, pfet_01v8 0.84 x 4 | | 1 each | |

Matched devices are written one instance a unit. The kit draws one mismatch
sample an instance, so an instance with m = 8 would give all eight units the
same threshold, and the offset would read sqrt(8) times too high.

### The input device

With no load the multiplier's output tends to 2N·V_a, 5.0 V for the proving
input, and the pair's gate sits on it. We hold the pair against the 5 V gate
rating of the kit's 5 V devices and take the native nfet_05v0_nvt, whose low
threshold leaves the tail some headroom at the 0.8 V reference. At 0.8 V on
the gate and 100 nA, a W/L = 10/1 device leaves its source at 0.658 V (tt)
and 0.557 V (ss, -40 °C) in our ngspice runs on the kit's models, as the
issue's outside check found. At L = 1 um, however, the kit's model fails its
own parameter check at ff (BSIM4 `pdits` is negative in the 1 to 2 um bin, for
every W from 1 to 20 um tried) in ngspice's `hsa` compatibility mode, which
signoff sets for this kit, so the pair is drawn at L = 2 um. Without that mode
the same device solves. The build's netlists step therefore solves an
operating point of the comparator at each corner in that mode and stops,
naming the device, on a size with no model. The design check refuses a
`[wake_comp]` design whose 2N·amplitude_v is above 5 V, naming `amplitude_v`.

Every other device sees at most VDD. With VIN at 5 V the tail node follows the
pair's drain, which the mirror holds below VDD. VDD itself reaches 1.98 V at
fast_hot, above the 1.8 V of the core devices, and the `noload` bench's check
of device voltages against the kit's ratings (step 6) will judge that.

### The mirror

pfet_01v8 has a threshold near 1.0 V at tt. A diode-connected pfet_01v8 of
2 x 8 um at 50 nA takes 1.04 V at tt and 1.16 V at ss and -40 °C, which
leaves the pair and the tail 0.46 V at slow_cold's 1.62 V. In an operating
point of that corner the pair then had 3 mV between drain and source. The
pfet_01v8_lvt of 2 x 20 um takes 0.59 V (tt) and 0.78 V (ss, -40 °C) at 50 nA,
at the price of a larger mismatch coefficient (10.89 mV um against 5.856).
Its long L keeps the share small. At tt the pair runs at gm/Id = 28.6 /V (weak
inversion) and the mirror at 12.8 /V (moderate inversion), so the mirror
side's threshold mismatch reaches the input 0.45 times. Note that pfet_01v8
of W = 1 um at L of 6 um or more fails the kit's parameter check at ss
(`pclm` is negative, in the same mode), so no device here uses that size.

### Figures on the schematic

The figures come from `signoff sim signoff/frontend_sky130.toml offset iq
wake --schematic` after `make build`, at the three corners, with 40 samples
at tt, on the tree of commit f2f5697 but for a hold of 250 us in the `wake`
bench (300 us since). The samples at slow_cold and fast_hot come from the same
command with `--samples 40 --corner CORNER`. The whole signoff runs in the
clean-clone CI of commit 4487cb1 read the same supply currents and the same
offset at tt (5.95 mV), where the lock then took its samples, and every wake
row met.

| corner | idd_na, flag low / high | vos_mv | hyst_mv | delay_us | correct_above, correct_below |
|---|---|---|---|---|---|
| tt | 227.0 / 165.4 | 0.17 | 0.95 | 10.4 | 1, 1 |
| slow_cold | 151.1 / 109.7 | 0.08 | 0.80 | 6.0 | 1, 1 |
| fast_hot | 359.7 / 265.0 | 0.15 | 0.55 | 12.5 | 1, 1 |

The supply-current row is met at every corner, with 28 % to spare at
fast_hot. The flag is right in all three corners and in every sample of each,
and the longest delay of any run was 15.0 us (a fast_hot sample), so each
input of the `wake` bench is held 300 us. The design has no hysteresis by
intent, and hyst_mv reads the slow ramp's lag of 5 uV/us (ramps of 1 ms read
6.8 mV). The supply current is judged 50 mV from the trip point. Exactly at
it the output inverter conducts. An operating point with VIN = VREF reads
313 nA (tt), 151 nA (slow_cold) and 636 nA (fast_hot), and the current peaks
higher just above VREF. A DC sweep of VIN in 1 uV steps on signoff's
extraction (VREF 0.8 V, `signoff sim` of a sweep deck on the tree of commit
6c4f527) reads peaks of 457 nA (tt), 156 nA (slow_cold) and 1319 nA
(fast_hot), the last 13 uV above VREF, and over 500 nA for some 30 uV at
fast_hot. The supply-current row, judged with the flag settled, does not see
that peak.

| corner, 40 samples | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | largest hyst_mv | hyst/2 + \|mean\| + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | +0.02 | 1.98 | 5.95 | 1.05 | 6.5 |
| slow_cold | -0.07 | 1.99 | 6.02 | 0.93 | 6.5 |
| fast_hot | -0.01 | 1.97 | 5.92 | 0.61 | 6.2 |

The offset row is met at every corner, with at most 6.02 mV against at most
10, and the budget with the hysteresis stays near a third of the wake rows'
20 mV at every corner.

### The offset by Pelgrom's law, and the pair cut to one eighth

`make model` prints the offset predicted from the drawn devices
(`discus_pump/models/offset.py`): each side's threshold sigma is
sqrt(2)·A_VT / sqrt(W L units) with the kit's A_VT, the mirror's share
referred to the input by the gm of an operating point at tt.

| sizing | pair (mV) | mirror (mV) | sigma (mV) | 3 sigma (mV) | simulated |
|---|---|---|---|---|---|
| as drawn, 8 units a side | 1.50 | 0.77 | 1.69 | 5.06 | sigma 1.98 over 40 samples, 1.72 over 200 |
| pair cut to 1 unit a side | 4.24 | 0.82 | 4.32 | 12.96 | sigma 4.64 over 40 samples, row 14.35 mV |

The 200 samples (`signoff sim ... offset --schematic --samples 200`) agree
with the prediction within 2 %. Cutting the pair to one eighth raises sigma
2.6 times by the prediction, not 2.8, because of the mirror's share. The
fault `tests/faults/input_pair_eighth.patch` keeps one unit a side. We
dry-ran it in a whole `signoff run` made while drawing this attempt (its
output inverter then at L = 2 um, which leaves the offset as it is): vos_mv was
printed in all 40 samples and the offset row read 14.35 mV, so the row fails
and the fault is caught. `signoff sim ... offset --schematic` on a patched
copy of this section's tree read the same 14.35 mV.

## The comparator, attempt 1 laid out

`discus_pump/layout/sky130_comp.py` draws `wake_comp` from the same sizes as its
netlist. Every unit is one device of one finger from the kit's generator (no guard
ring of its own), placed in five rows from the top:

| row | units |
|---|---|
| mirror | DM1, MLA1, MLB1, MLB2, MLA2, DM2 (pfet_01v8_lvt, 2 x 20 um) |
| pmos | the gain stage, the reference's PMOS, the start-up chain and the output PMOS |
| pair | DP1, then MA and MB as A B B A A B B A ... (8 a side, nfet_05v0_nvt, 2 x 2 um), DP2, and the native start-up switch beyond a wider gap |
| nmos | tail, reference, sink, start-up sense and output NMOS (nfet_01v8) |
| resistor | the twelve xhigh_po segments side by side, joined end to end in metal 1 |

The dummies (DM, DP) have the unit's size and every terminal on their rail (VDD
or VSS), so LVS drops them as shorted devices. Each row has a channel of metal 2
tracks above it for the gates and one below for sources and drains, one track a
net, reached by metal 1 stubs; every track runs left to a metal 3 spine of its
net, and the ports are labelled on the spines. The PMOS rows share one n-well
inside an n-tap ring on VDD, and one substrate ring on VSS (the guard ring)
encloses all five rows. A substrate tap runs between each pair of rows outside
the n-well, because Magic's full rules want every n-diffusion within 15 um of a
p-tap (LU.2), and the first drawing, with the ring alone, broke it 62 times.

The drawn cell is 157.4 x 99.1 um (15,629 um2 by signoff's LVS figure). Magic's
full rules find nothing in it, and signoff's DRC, LVS and extraction pass on
it (`signoff run` on a configuration of this cell alone, `--only drc,lvs,pex`,
7 s). `make check-matching` reads the GDS and finds both centroids of the pair
at (35.500, -32.560) um and of the mirror at (65.500, -3.235) um, a dummy at
both ends of both rows at the rows' pitch (4 and 22 um), and the substrate ring
closed round all 20 units.

An odd unit count a side can't share one centroid in one row of equal pitch (the
sum of the A places would have to be a half-integer), so the generator draws it
with B one pitch over the count to the right of A, and the matching check fails
it (`tests/test_layout_comp.py`).

### Figures after extraction

signoff extracts the cell with Magic (capacitance only) and runs the comparator's
benches on it. The figures of the first table come from `signoff sim
signoff/frontend_sky130.toml offset iq wake` (extracted netlists) on this
section's tree. The mismatch figures come from the whole signoff run in the
clean-clone CI of commit 517098a, with 40 samples at each corner.

| corner | idd_na, flag low / high | delay_us | correct_above, correct_below |
|---|---|---|---|
| tt | 227.0 / 165.4 | 13.5 | 1, 1 |
| slow_cold | 151.1 / 109.7 | 9.6 | 1, 1 |
| fast_hot | 363.5 / 267.8 | 15.3 | 1, 1 |

| corner, 40 samples | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | longest delay_us |
|---|---|---|---|---|
| tt | +0.23 | 1.78 | 5.58 | 16.5 |
| slow_cold | +0.13 | 1.81 | 5.55 | 11.7 |
| fast_hot | +0.22 | 1.76 | 5.51 | 18.5 |

The offset row reads 5.58 mV against at most 10 (6.02 mV on the schematic).
The flag is right in all 120 samples of the `wake` bench, whose longest delay
stays far under its hold of 300 us. The supply current at fast_hot rose from
359.7 to 363.5 nA with the wiring's capacitance and stays 27 % under the row.
Every comparator row is met after extraction, so their `/schematic` rows have
left `signoff/pending`.

## The front end laid out whole

`discus_pump/layout/sky130_frontend.py` places the drawn `dickson` and
`wake_comp` in one cell `frontend` (ports RF, VOUT, VREF, WAKE, VDD and VSS),
the comparator 20 um right of the multiplier with its VIN spine's via stack
level with the multiplier's VOUT bar. A metal 5 wire runs from the bar to
that stack, over the multiplier's right end, where metal 5 is free. A metal 4
wire joins the comparator's VSS spine to the multiplier's VSS bus near its
end, clear of the bars. The generator reads the label positions and the
shapes under both wires from the two GDS files, and stops when a wire would
cross a shape of either cell. Magic writes the cell's GDS with both drawn
cells kept as they are, its LEF (`lef write -hide`, about 2 KB, committed as
`views/sky130/frontend.lef`), and the merged extraction that signoff
simulates, with the multiplier's nets named XP_m1 and so on. The pump's well
junctions go into it from the multiplier's wells file under those names.

signoff's LVS, pex and LEF checks pass on the cell (`signoff run` on a
configuration of this cell alone, `--only lvs,pex,lef`, on this section's
tree): the area is 1,369,300 um2 against the stretch row's 20,000, nearly all
of it the multiplier's MIM arrays. The pump rows stay on `dickson`.

### No load

The `noload` bench runs the merged extraction of `frontend` with no load at
the three corners. `make build` writes each corner's precharge into
`benches/noload.json`: the integral model at no load gives each stage's
swing V_a', and each pump node starts at the sum of the swings below it, an
upper bound because no diode's DC bias exceeds its swing. The run is 2 us
from that operating point, VOUT is averaged over 20 RF periods from 0.1 us
and over the last 20, and the run is void unless it fell. The figures come
from `signoff sim` of the bench on this section's tree (extracted netlists);
the whole signoff run in the clean-clone CI of commit 04ca2f0 read the same
least margins (+0.0874, +0.0831 and -0.0311 V).

| corner | precharged VOUT (V) | vout_max (V) | fall over the run (mV) | model's zero-load VOUT (V) | least margin (V) | where |
|---|---|---|---|---|---|---|
| tt | 4.884 | 4.913 | 0.03 | 4.103 | +0.087 | the VOUT storage capacitor, 4.913 of 5.0 V |
| slow_cold | 4.889 | 4.917 | 0.01 | 3.421 | +0.083 | the same, 4.917 of 5.0 V |
| fast_hot | 4.869 | 4.898 | 9.85 | 3.955 | -0.031 | a mirror PMOS across VDD, 1.981 of 1.95 V |

- The no-load bound stays inside every rating at every corner. The input
  pair's gate sees 4.91 V against the native device's 5.5 V, the pump's
  diodes at most 0.99 V, and the comparator's other devices no more than
  VDD, because the mirror holds the pair's drains and tail below VDD.
- At fast_hot nine pairs of terminals across VDD read 1.98 V, the corner's
  own supply, against the 1.95 V to which the kit's documentation takes its
  1.8 V devices. The project's row `device_voltage` therefore misses at
  fast_hot, and no choice of the comparator's sizes changes a voltage that
  the corner sets. It stands in `signoff/pending` with its figure; the ways
  out are the comparator's supply devices on a 3.3 V or 5 V device, which
  is a change of the comparator, not of a limit.
- The storage capacitor on VOUT keeps 0.08 V to its 5.0 V at the upper
  bound. At the model's zero-load VOUT it keeps some 0.9 V.

### RF on: the wakeup bench, not yet in signoff's run

`templates/benches/wakeup.sp.j2` runs the front end's merged extraction from a
cold start: VDD rises over 4 us with RF off and the flag must stay below
0.1 vdd until 8 us; RF then runs with a bench clamp holding VOUT at
vwake - dvwake until 20 us and at vwake + dvwake until 42 us; then RF and the
clamp stop and a sink of ten times iload pulls VOUT down until 54 us. Each
flag is judged over the last 4 us of its phase. The front end's layout takes
the comparator's joins from the schematic (`sky130_frontend.comparator_ports`),
so the swapped-input fault (`tests/faults/wake_inputs_swapped.patch`) draws a
layout that LVS matches, and only this bench can catch it.

The figures come from `signoff sim` of the bench on a configuration of the
front end alone, on the tree of this section (extracted netlists):

| corner | wake_quiet | wake_rf_below | wake_rf_above | wake_off | VOUT held below, above (V) |
|---|---|---|---|---|---|
| tt | fails | | | | ngspice stopped at 43.6 us |
| slow_cold | fails | | | | ngspice stopped at 43.8 us |
| fast_hot | 0 | 1 | 1 | 1 | 0.7826, 0.8225 |

- At tt and slow_cold ngspice stops on a time step too small 1.5 us after RF
  and the clamp stop, at the comparator's start-up node x, while the flag
  falls. The first clamp, a switch element, stopped at the same place, and a
  clamp of smooth current did too.
- `wake_quiet` fails at every corner. With VOUT at 0 V, WAKE rises while VDD
  ramps, to full swing at tt (1.80 V at 4.27 us, under 0.1 vdd again by
  4.48 us) and to 0.32 V at fast_hot (at 1.57 us with 0.78 V on VDD, under
  0.1 vdd again by 1.86 us). At slow_cold it reaches 0.50 V during the ramp,
  falls, and rises again after it, to 1.15 V at 8 us and full swing by 8.5 us,
  and it falls back at 12.5 us with RF on and VOUT held at vwake - dvwake.
  These figures come from `signoff sim` of the bench cut to 14 us (the quiet
  phase and 6 us of RF on) on the tree of commit 6c4f527. The row reads the
  rise as a wake while quiet, which is a finding of the start-up, not of the
  bench.
- With RF on, the flag is low at vwake - dvwake and high at vwake + dvwake at
  fast_hot, so the RF on VOUT does not move the trip point past 20 mV there.

The bench, its four rows and the fault stay out of signoff's run until the
two corners run, and they would add some 30 CPU-minutes to a CI that holds
its two-core budget with no margin (doc/budget.md).
