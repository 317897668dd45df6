# Models of the multiplier

The tool predicts the multiplier's DC output before any transient runs, from
the kit's models and the planned or drawn geometry only. Nothing in a model is
fitted to a transient. `make model` prints the integral model
(`discus_pump/models/`) at each corner beside `pump.vout` of the last whole
`signoff run`, with the placement plan's wiring and without it, and the plan's
wiring beside that of the built extraction.

## The integral model

In steady state every diode of the multiplier carries the output current on
average, and each middle node swings at the RF frequency while each stage
output holds its DC level. The static condition of Curty et al., as given in
the habilitation thesis (chapter 3, section 2, eq. 2), is then solved for the
DC bias V_D of one diode:

    (1/T) ∫ i_D(V_D + V_a'·cos ωt) dt = I_out

Here i_D is the anode current of the diode-connected device against its
anode-to-cathode voltage, tabulated by ngspice, and V_D is negative. The 2N
diodes of an N-stage multiplier are in series for DC, so each holds
-VOUT/(2N) (thesis, section 3.2, eq. 9) and

    VOUT = -2N·V_D

The thesis quotes Curty's result as V_OUT = 4N·V_D (eq. 3), with Curty's own
stage count, which puts four diodes in the DC path of one stage. Counted in
diodes the two forms are the same. Our N counts stages of two diodes, so a
stage of ours is half of one of Curty's.

The solver (`integral.solve_bias`) averages the tabulated current over one
period with a 512-point midpoint rule and finds V_D with scipy's brentq. The
current is interpolated in asinh(i / 1 aA), which is linear in v wherever the
current is exponential. A table that does not bracket the solution, a missing
or garbled table, or a solver or fixed point that does not converge stops the
model with one line naming the cause. The model never extrapolates past a
table.

### Sizes by stage

Each stage has its own channel length and finger count for both of its
diodes, and its own coupling and storage capacitors (`[dickson]` takes one
value for every stage or a list of N). The model solves each of the 2N diodes
on the table of its stage's device, at its own swing, and VOUT is minus the
sum of the 2N biases.

### The amplitude on each diode

Middle node k is driven from RF through its coupling capacitor C_k and loaded
by its two diodes' charge swing C_A + C_B, its upper diode's p-well junction
C_well,k (SKY130) and its wiring C_wire,k, so it swings by

    V_a',k = V_a·(C_k + C_rf,k)/(C_k + C_rf,k + C_par + C_A + C_B + C_well,k + C_wire,k)

C_wire,k and C_rf,k (the wiring to RF, beside the coupling capacitor) come
from the placement plan, below. Without them (`wired=False`, the schematic)
the formula is the architecture's.

C_par is zero on SKY130, because the coupling capacitors' bottom plates sit on
RF, where they load the source and not the middle node, and the kit's MIM model
has no other parasitic.

C_A and C_B are each diode's charge swing over its voltage swing, ΔQ/ΔV over
V_D ± V_a'' (V_a'' the swing across the diode, below), read from the charge
column of the diode's table. At L = 1 um and a bias of -0.2 V the
small-signal capacitance at the bias misses a third of it, because the
channel's charge rises steeply near the forward peak. C_well,k is the kit's
pw2dn junction of stage k's upper p-well at its own reverse bias: the deep
n-well sits on VOUT, so that p-well is reverse-biased by the sum of the biases
of the diodes from DkB up. Its area and perimeter are the drawn ones when the
layout exists, and otherwise the plan's outline, and the model says which. The
biases, swings and capacitances are found together by a fixed point, at most
50 steps.

The architecture takes each stage output as an AC ground. It is not quite one.
Each diode's capacitance runs from its middle node to the stage output that it
touches, and all middle nodes swing in phase, so output k (between DkB and
Dk+1A) ripples in phase by

    (C_B,k·V_a',k + C_A,k+1·V_a',k+1)/(C_store,k + C_B,k + C_A,k+1)

(with the wiring across each diode added to its C_A or C_B, and the output's
wiring to VSS and VOUT to C_store,k)
VOUT ripples by (C_B,N·V_a',N + Σ C_well,k·V_a',k)/(C_store,N + cload +
C_B,N + Σ C_well,k), because every upper p-well couples into the deep n-well on
VOUT. The first diode (anode on VSS) sees the full V_a',1. Every other diode
sees its middle node's swing less the ripple of the output it touches. With
20 pF of storage the ripple is about 12 mV, which is worth about 0.1 V of
VOUT. Without it the model read 6 % to 15 % high against attempt 0 (table
below).

### The tables

`make build` writes them into `build/sky130/models/` (`python3 -m
discus_pump.models.iv DESIGN OUT_DIR` makes the same files), one ngspice run a
table, one thread each, in a folder of its own. Each file names the command
that made it.

| file | what it holds |
|---|---|
| `diode_CORNER_sK.csv` | one finger of stage K's device from -1.2 V to +0.8 V in 5 mV steps, body on the anode as in the isolated p-well: the anode current (DC sweep), the capacitance at the carrier (an AC run at every point of the same sweep), and the anode's charge, the running integral of that capacitance |
| `plates_CORNER.json` | one unit of each capacitor at the carrier, and the pw2dn junction per um2 and per um of perimeter at reverse biases from 0 to 5 V in 50 mV steps, with the carrier and every size of the `[dickson]` table that the corner's tables were made for |
| `pwells.json` | the upper p-well of each stage, drawn or planned |

The model refuses a design whose carrier, stage count or any size of
`[dickson]` differs from the one that a plates table names, with one line
naming the key. Otherwise it would solve that design on the diodes and p-wells
of the built one and set the result beside the built design's transient.

Every corner of the specification (`signoff/frontend_sky130.limits.toml`) is
modelled with the kit's corner library: its section for the process, with the
corner's resistor and capacitor files, at the corner's temperature. The diode
is one finger of the design's device with the source and drain diffusion that
the layout draws (ad, as, pd and ps, `kits.finger_diffusion`). A test holds
that geometry against Magic's extraction. The schematic template now carries
the same diffusion. Without it, the kit's model gives each finger a large
source-to-body junction current of its own: at ss and -40 °C, one finger at
0.5 V passed 4.18 uA with no diffusion given and 1.89 uA with the drawn one,
the difference of 2.28 uA being the source junction's current (ngspice
operating point, `studies/finger_diffusion/run.py`).

The charge swing is held against a second simulation:
`tests/test_models_kit.py::test_charge_swing_against_a_transient_of_one_finger`
ramps one finger from -0.67 V to +0.27 V in 1 ns at tt and integrates the
current that flows into it. Its printed figures (`pytest -s`, on the tree that
brought the charge table in) are 5.006 fF from the table against 5.005 fF from
the ramp at L = 0.15 um (4.702 fF small-signal at -0.2 V), and 6.780 fF
against 6.792 fF at L = 1 um (4.706 fF small-signal).

## The wiring from the placement plan

Sizing runs before any layout, and no extraction is committed, so the wiring
capacitance comes from the plan (`discus_pump/layout/plan.py`, finding T4 of
the design review): the geometry that the Magic generator draws, each piece
times one of the kit's parasitic coefficients. The coefficients are read from
the nominal variants of the extraction section of the kit's Magic technology
file (`sky130A.tech`, "Parasitic capacitance values"), the ones Magic's own
extraction uses. A missing or garbled line stops the model with one line.

| node | term | geometry | coefficient |
|---|---|---|---|
| across each diode | a bar over a strip of the other net | 0.23 um x (W/2 - 0.15 um), its two edges and the bar's inner edge | metal 2 over metal 1, area and both edges |
| | the cathode bar over each gate | L x (W/2 - 0.15 um) and the gate's two edges | metal 2 over poly |
| | each source strip beside its gates | the strip's li and metal 1 edges 0.06 to 0.08 um from a gate L wide, W long | li and metal 1 to poly, with Magic's share of the fringe |
| | neighbouring strips | W of facing edge in metal 1 and li at the pitch less the strips | sidewall, cap/(separation + offset) |
| | the two bars | the diode's width at 0.3 um | metal 2 sidewall |
| middle node to VOUT | the upper p-well's tap ring | the outline's perimeter (li), its long sides (metal 1) | li and metal 1 fringe onto the well |
| middle node to RF, output to VSS | each MIM unit | its metal-4 plate (29.9 um square in a 30 um unit), area and edges | metal 4 over metal 3 |
| | the joins of its array's top plates | the bar over the bus, a stub into each column, a strip between each two rows | metal 4 over metal 3, area and edges |

A fringe onto a wide shape is counted whole. Only the fringe onto a gate, L
wide, takes Magic's share of it, (2/π)(atan(m·d_far) - atan(m·d_near)) with
m = 0.02/um times the pair's overlap coefficient (Magic's extraction code,
`ExtTech.c` and `ExtCouple.c` of the Magic repository), clipped at the next
strip; at L = 1 um that share is about 0.6, at L = 0.15 um about 0.17. Magic's
extraction puts a further capacitor on each middle node that the plan leaves
out: 13 to 157 fF to VSS (21 fF on attempt 0), from the junction's drop and the
columns' edges. Magic also counts metal 4 over metal 3 across the whole MIM
unit, some 4 % of the MIM's own capacitance beside it, so the plan counts it
too, because signoff simulates that extraction.

Magic's extraction holds a linear capacitor of each p-well over the deep
n-well (120 aF/um2 of its area, 0.24 pF a p-well on attempt 1) and one of the
deep n-well over the substrate (120 aF/um2, 3.25 pF on VOUT), and the pump
bench adds the kit's pw2dn and ps2dn junctions of the same wells. The merged
extraction therefore takes each drawn area times its coefficient off the
capacitor between the two nets (`sky130_extract.drop_well_capacitors`), so
each junction counts once, as the kit's diode. The plan counts only the
p-well's tap ring on the middle node. On attempt 1's first layout the double count had cost
VOUT 1.0 %, 1.5 % and 0.7 % at tt, slow_cold and fast_hot in the model
(8.8 % at slow_cold on attempt 0).

`studies/wiring_plan/run.py` draws nine cells with the generator and sets the
plan beside Magic's extraction (`doc/attempts_sky130.md` has its table, made
with the first generator, one column a capacitor, whose extraction still held
the p-wells' capacitors). On the compact floorplan `tests/test_plan.py` reads
the middle node 3.5 % to 4.6 % high at L = 0.15 um (attempt 0's sizes) and
11 % low at L = 1 um (two stages of 40 fingers), and the plates with their
joins 1 % high; the study has not been run again. With the first generator the
middle node's wiring but that to RF read 2 % to 3 % low on attempt 0
(L = 0.15 um), 16 % to 21 % low on attempt 1 (L = 1 um), and 5 % to 32 % low
on the seven smaller cells from L = 0.15 to 2 um and W = 2 to 8 um (the most
at W = 2 um), and the wiring to RF 5 % high everywhere. The terms were
chosen while reading these extractions (a first plan without the strips
beside the gates read 25 % to 40 % low at L = 0.5 um and above), so this is no
held-out check. `tests/test_plan.py` holds each term against a hand
calculation and the plan against two cells that it draws and extracts: within
10 % at L = 0.15 um and within 25 % at L = 1 um.

`make model` prints C_wire of every stage beside the extraction's and the
model's VOUT with and without the wiring. On attempt 1 redrawn (the
clean-clone CI run of commit f1e720f) the model with the plan's wiring reads
+0.5 %, +0.2 % and +2.9 % against the extraction at tt, slow_cold and
fast_hot, and the plan reads each middle node's wiring 9 % low.
`test_model_within_10_percent_of_attempt_1_extracted` holds these figures
within 10 % (`tests/cases/attempt1_extracted`), and
`test_model_within_10_percent_of_the_extracted_transient` holds attempt 0's,
whose case is the whole signoff run of commit 72d064c on the first generator,
whose extraction still held the p-wells' capacitors. On the first generator
the model read -0.4 %, -3.2 % and +0.2 % against attempt 0 and +0.4 %, +0.1 %
and +2.9 % against attempt 1, and with the extraction's own capacitors in
place of the plan's -0.3 %, -2.2 % and +0.2 %, and +0.2 %, -0.2 % and +2.7 %,
so the plan's shortfall cost at most 1 % of VOUT on these two designs.

## The Bessel test and the misprint

With an exponential diode, i_D = I_S·(e^(v/(n·V_T)) - 1), the average over a
period is I_S·(I0(x)·e^(V_D/(n·V_T)) - 1) with x = V_a'/(n·V_T). With V_D =
-VOUT/(2N) this is eq. 12 of the thesis written with 2N:

    I_DC = I_S·(I0(x)·e^(-V_DC/(2N·n·V_T)) - 1)

The copy of eqs. 11, 12 and 15 in the thesis prints the exponent as
V_DC/(N·n·V_T). Eq. 9 (each diode holds -V_DC/(2N)) put into eq. 10 gives
2N, and so does eq. 1 (e^(V_U/(2N·V_T))). The printed form would give half of
VOUT, and a correct solver would fail against it.

The test point, worked out step by step from the closed form and the
asymptotic series of I0 (the table's steps were checked against scipy's i0):

| quantity | value |
|---|---|
| N, n, T | 5, 1.3, 300.15 K |
| V_T = kT/q | 25.865 mV, so n·V_T = 33.624 mV |
| V_a', I_S, I_DC | 0.45 V, 1 nA, 2 uA |
| x = V_a'/(n·V_T) | 13.383 |
| I0(x) ≈ e^x/sqrt(2πx)·(1 + 1/(8x) + 9/(2(8x)²) + 225/(6(8x)³)) | 70,771 × 1.00976 = 71,462 |
| I_S·I0(x)/(I_DC + I_S) | 35.713, ln = 3.5755 |
| VOUT = 2N·n·V_T·ln(...) | 10 × 33.624 mV × 3.5755 = 1.2022 V |
| the printed form (N instead of 2N) | 0.6011 V |

`tests/test_integral.py` holds the closed form against 1.2022 V, and the
solver on a 5 mV table of the exponential against the closed form within
0.1 %, there and at three other points.

## Errors against the transient

### Attempt 0

Attempt 0's schematic transients (`doc/attempts_sky130.md`) had no source or
drain diffusion on the diodes and no well junctions. `studies/model_attempt0/run.py`
runs the model on that device, without the p-wells, on the tree that brought
the charge table in. Its last column takes every stage output as an AC ground.

| corner | V_a' (V) | V_a'' (V) | model VOUT (V) | transient (V) | error | outputs as AC grounds (V) | error |
|---|---|---|---|---|---|---|---|
| tt | 0.4910 | 0.4823 | 1.229 | 1.23 | -0.1 % | 1.301 | +5.8 % |
| slow_cold | 0.4917 | 0.4836 | 0.469 | 0.47 | -0.2 % | 0.536 | +14.1 % |
| fast_hot | 0.4906 | 0.4813 | 2.568 | 2.57 | -0.1 % | 2.641 | +2.8 % |

V_a' and V_a'' are stage 3's. With the diodes' capacitance taken at the bias
alone (the model before the charge table) the errors were +1.1 %, +1.5 % and
+0.6 %.

### Attempt 0 laid out

Attempt 0's layout read 1.048, 0.102 and 2.390 V after extraction and 1.127,
0.174 and 2.477 V on its schematic with the well junctions (the whole
`signoff run` and `signoff sim ... --schematic` of commit 13ee3e0). The model of
that design on this tree, with the planned p-wells
(`tests/test_models_kit.py::test_model_within_10_percent_of_the_extracted_transient`
and `make model` on a build of `tests/cases/attempt0_extracted/design.toml`),
reads 1.124, 0.172 and 2.483 V: -0.3 %, -1.1 % and +0.2 % against the
schematic, and +7.2 %, +68.6 % and +3.9 % against the extraction.

Without the wiring it misses at slow_cold: the extraction puts about 0.25 pF
on each middle node (to the stage outputs, VOUT and VSS) and about 0.9 pF on
each stage output. At slow_cold VOUT falls by about 10 V for each volt of
swing lost, so a few millivolts of swing decide the figure there. The 30 us
runs of `studies/layout_loss/` (`doc/attempts_sky130.md`) put 0.07 V of the
slow_cold loss in the wiring capacitors. With the placement plan's wiring
(above) the model reads 1.044, 0.0988 and 2.395 V: -0.4 %, -3.2 % and +0.2 %
against the extraction (`tests/cases/attempt0_extracted/`).

### Attempt 1 and the map's checks

The figures of attempt 1, the point that the map picked before the wiring
entered the model, are in `doc/attempts_sky130.md` beside the model. The DC
checks of the map's points are in the design map's section below.

## The settle estimate

Near its final value V_f the pump's net output current is the eq. 12 tail,
iload·(e^((V_f - V)/a) - 1) with a = 2N·n·V_T (n = 1.3). It charges

    C_eff = Σ C_i·(i/2N)² + cload

over the 2N pump nodes: node 2k-1 is stage k's middle node with its coupling
capacitor, node 2k its output with its storage capacitor, because a change dV
of VOUT moves node i by (i/2N)·dV. Integrated from a cold start to 0.9·V_f,

    t = C_eff·a/iload·(ln(1 - e^(-V_f/a)) - ln(1 - e^(-0.1·V_f/a)))

`tests/test_settle.py` holds this eq. 12 tail against a hand calculation and
against attempt 0's SKY130 schematic: 15.36, 16.74 and 14.49 us against the
18.80, 21.21 and 13.96 us measured at tt, slow_cold and fast_hot.

At SG13G2's small capacitors the same tail reads 2.6 to 2.8 times short
(finding U2): 1.07 us against 2.53 us at slow_cold on SG13G2's attempt 0. The
tail's a is set by the diodes, and at L = 1 um in moderate inversion a diode's
current rises more slowly with its forward voltage than n = 1.3 gives. So the
estimate now takes the pump's own tail from the integral model, and every
capacitance of the pump:

- The model is solved at 1, 1.25, 1.6, 2, 3, 5, 10, 30 and 100 times iload
  (as many as the pump can carry). Each solution is the output V at which the
  pump delivers that current, so I(V) is interpolated in ln I between them and
  carried on exponentially below the lowest. a is printed as the slope
  -dV/d ln I at iload.
- C_eff weights each capacitance by the square of the share of VOUT by which
  it changes: the capacitors by (i/2N)², each diode's charge swing across its
  two nodes by (1/2N)², each upper p-well between its middle node and VOUT by
  (1 - i/2N)², and cload by 1.
- t = ∫ C_eff dV / (I(V) - iload) from 0 to 0.9·V_f, by the trapezoidal rule
  on 4001 points.

`tests/test_settle.py` holds it against the closed form on an exponential
curve, and against two hand-computed tails; `tests/test_sg13g2.py` holds it
within 25 % of SG13G2's attempt 0 transient at tt and slow_cold. Its errors
against the cold-start transients:

| run | tt | slow_cold | fast_hot |
|---|---|---|---|
| SG13G2 attempt 0, schematic (2.39, 2.53, 2.11 us) | -7.8 % | -11.4 % | -9.6 % |
| SG13G2 attempt 1, schematic (2.56, 2.81, 2.41 us) | -8.7 % | -12.8 % | -7.2 % |
| SKY130 attempt 1, extracted (56.75, 71.89, 45.29 us) | -13.3 % | -22.4 % | +2.1 % |

The SG13G2 figures are `signoff sim ... pump --schematic` runs
(`doc/attempts_sg13g2.md`). The SKY130 ones are the clean-clone CI run of
commit f1e720f (`doc/attempts_sky130.md`), with the estimate worked out by
this code on the tables of the same design: 49.23, 55.82 and 46.23 us, where
the eq. 12 tail gave 49.43, 51.32 and 51.16 us. The estimate still reads
short at slow_cold on both kits. It leaves out the early, fast part of the
start-up, and the nBuLay junctions on SG13G2's VOUT (0.31 pF on attempt 1).

The build sets the pump bench's run to four times the longest estimate, at
least 100 us on SKY130 and 30 us on SG13G2, and the deck names the estimates
that set it. On SKY130's attempt 1 the run grows from 210 to 230 us; SG13G2's
pick runs 30 us (doc/attempts_sg13g2.md).

## The design map

`make map` (`python3 -m discus_pump.cli map designs/frontend_sky130.toml --out
doc/design_map_sky130.md`) writes `doc/design_map_sky130.md`: the integral
model and the settle estimate at the three corners over L of 0.15, 0.25, 0.5, 1
and 2 um, 13 to 800 fingers a diode (104 to 6400 um), 3 to 176 units of
coupling capacitor (about 5 to 320 pF), storage at 1, 1/2 or 1/4 of the
coupling units, uniform or tapered from stage to stage by 0.85, 0.7 or 0.5
(capacitors, or capacitors and diodes): 11,550 points. It makes one diode table
a length and corner and one capacitor table a corner, one ngspice thread each
in a folder of its own, and spreads the points over the cores. Each point names its capacitor and diode areas, and points
too large to draw (a side over 4 mm) are marked and never picked.

The map models every point with the placement plan's wiring, as it would be
laid out. The pick: among the drawable points whose VOUT is at least 1.0 V
plus a margin of 0.1 V at every corner, the least C_eff, then the least area.
The margin covers the model's error against the extraction (at most 3.3 % on
the two laid-out attempts).

### The finding

The committed map is `make map` on the tree that drew the compact floorplan
and took the p-wells' capacitors out of the extraction (16 min 42 s with two
workers, beside a whole signoff run). The design check and the map count the
cell as the placement plan lays it out, so every point is drawable in 4 mm a
side.

- At L = 0.15 um no drawable point reaches 1.0 V at slow_cold: the best is
  0.828 V, with 3200 um diodes and 176 units (1234 pF of C_eff) of each
  capacitor. L is the lever, as the architecture found: at 0.25 um the best
  reaches 1.076 V, and at 0.5, 1 and 2 um many points pass.
- The point picked is L = 1 um, diodes of 400, 280, 196, 137 and 96 fingers
  from stage 1 to 5 and coupling and storage capacitors of 133, 93, 65, 46 and
  32 units (diodes and capacitors tapered by 0.7). Its model VOUT is 1.791,
  1.102 and 2.746 V at tt, slow_cold and fast_hot; its C_eff is 328 pF, and
  its settle estimate 47.8, 54.3 and 44.4 us (the eq. 12 tail gave 48.5, 50.5
  and 50.2 us). It takes 771,000 um2 of MIM at
  the drawn pitch, about 29,600 um2 of diodes, and a planned cell of
  1.79 mm2. The least uniform point that meets the margin has 150 fingers and
  66 units a capacitor (464 pF): tapering saves 29 % of C_eff.
- Attempt 1 (L = 1 um, 150 fingers in every stage, the same capacitors,
  C_eff 328 pF) reads 1.752, 1.078 and 2.690 V in the model with the plan's
  wiring (the build's own line), under the pick's 1.1 V at slow_cold, and its
  extraction meets vout_dc at every corner (`doc/attempts_sky130.md`). It
  stays the proving design.
- No point meets both rows at every corner. For 5 us at slow_cold with
  V_f = 1.0 V the estimate allows C_eff up to 34.1 pF: the drawable points
  within it reach 0.392 V at slow_cold at best (L = 1 um, 13 fingers,
  capacitors tapered by 0.7 from 17 units, storage at half). At the picked
  point's VOUT the allowance is 33.8, 36.4 and 28.9 pF at tt, slow_cold and
  fast_hot, against its 328 pF.
- So vout_dc comes first, and settle stays unmet at every corner, some ten
  times over, with its figures in `signoff/pending`.

### Checks of the map by schematic transient

`python3 -m discus_pump.dccheck DESIGN --corner C --start V ... --tstop-us T`
(`discus_pump/dccheck.py`) renders the point's schematic with the planned
p-wells' junctions, precharges every pump node at its share of each start, and
averages VOUT over 50 whole periods at a third, two thirds and the whole of the
run; three equally spaced averages give the final value and the time constant
of an exponential. A fit is refused when the change still to come exceeds the
change that its readings saw, because the readings then span less than a
half-life. Two starts bracket the final value only when the rising one ends
below the falling one, and the check fails otherwise. A cold start gives
t_settle_us only from a run that has settled, so its output may drift no more
than the vout_drift row allows, read as the pump bench reads it.
`tests/test_dccheck.py` holds the averaging and the fit against an RC
stand-in of known final value and time constant. The points are
`studies/design_map/*.toml`, and the runs below are these commands, on the
tree that moved the design file (each start a run of its own, side by side).
They check schematics, so the model beside them is the one without wiring, as
the map stood then (the picked point was attempt 1's, the lean point the best
within the settle row's C_eff):

    python3 -m discus_pump.dccheck studies/design_map/picked.toml --corner slow_cold --start 1.0 --start 1.2 --tstop-us 60
    python3 -m discus_pump.dccheck studies/design_map/half_micron.toml --corner slow_cold --start 1.0 --start 1.2 --tstop-us 60
    python3 -m discus_pump.dccheck studies/design_map/lean.toml --corner tt --start 0.95 --cold --tstop-us 40

Each 60 us run took 77 s, and each 40 us run 54 s.

| point | corner | start (V) | readings at 20, 40, 60 us (V) | direction | fitted final (V) | tau (us) | model (V) | model error |
|---|---|---|---|---|---|---|---|---|
| picked | slow_cold | 1.0 | 1.0176, 1.0472, 1.0662 | rising | 1.1010 | 45.7 | 1.103 | +0.2 % |
| picked | slow_cold | 1.2 | 1.1237, 1.1178, 1.1156 | falling | 1.1141 | 20.9 | 1.103 | -1.0 % |
| half_micron | slow_cold | 1.0 | 1.0185, 1.0444, 1.0622 | rising | 1.1009 | 53.0 | 1.104 | +0.3 % |
| half_micron | slow_cold | 1.2 | 1.1383, 1.1281, 1.1229 | falling | 1.1177 | 29.2 | 1.104 | -1.2 % |

Both points rise from the target's share and fall from 1.2 V, so each final
value lies between 1.066 and 1.116 V (picked) and 1.062 and 1.123 V
(half_micron), above 1.0 V. The time constant differs between the starts,
because the tail is not linear: above V_f the diodes' current falls off
exponentially, below it grows.

The cold start is the `lean` point (the highest VOUT at slow_cold within the
settle row's C_eff, 31 pF) at tt, 40 us: it reads 0.9070, 0.9504 and 0.9568 V
at 13.3, 26.7 and 40 us and leaves the 10 % band for the last time at
9.24 us, against an estimate of 7.0 us (-24 %); from a start at 0.95 V it rises
to a fitted 0.9595 V, against the model's 0.952 V (-0.8 %).

### The SG13G2 map

`make map KIT=sg13g2` (`doc/design_map_sg13g2.md`) maps 2560 points: L of
0.13, 0.25, 0.5, 1 and 2 um, 1 to 16 fingers of 8 um a diode, 1 to 16 units of
18.25 um (0.5 pF) a coupling capacitor, storage at 1 or 1/2 of the coupling
units, uniform or tapered by 0.85 or 0.7. The model takes the planned
isolboxes' `dpwdnw` and no wiring (the plan works out none on this kit yet).
On this kit the pick must also hold its settle estimate within 4.5 us at every
corner.

The finding is that SG13G2 meets both pump rows with small parts, and that
channel length is the lever once more. At L = 0.13 um no point reaches 1.1 V
at slow_cold: 16 fingers and 8 pF a capacitor read 0.81 V there. From L =
0.25 um on, one or two fingers and 1.5 to 3 pF a capacitor reach 1.1 V at every
corner with estimates of 2 to 3 us. Because C_eff decides the pick, the pick
is the smallest capacitor that still holds V_a': L = 0.5 um, one finger,
three units a capacitor (C_eff 8 pF), modelled at 1.227 V at slow_cold with
the map's tables. The map's tables take the diffusion of a 4-finger device,
so the build's one-finger tables read 1.208 V for the same point.

The pick's cold start on the schematic reads 1.2097 V and 2.81 us at
slow_cold, and the model is within 0.2 % of it at every corner
(`doc/attempts_sg13g2.md`). The settle estimate reads 7 to 13 % short
(the table in the settle section above).
