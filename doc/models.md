# Models of the multiplier

The tool predicts the multiplier's DC output before any transient runs, from
the kit's models and the drawn geometry only. Nothing in a model is fitted to a
transient. `make model` prints the integral model (`discus_pump/models/`) at
each corner beside `pump.vout` of the last whole `signoff run`.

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
by its two diodes' charge swing C_A + C_B and its upper diode's p-well junction
C_well,k (SKY130), so it swings by

    V_a',k = V_a·C_k/(C_k + C_par + C_A + C_B + C_well,k)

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
| `plates_CORNER.json` | one unit of each capacitor at the carrier, and the pw2dn junction per um2 and per um of perimeter at reverse biases from 0 to 5 V in 50 mV steps |
| `pwells.json` | the upper p-well of each stage, drawn or planned |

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
runs the model on that device, with C_well = 0, on the tree that brought the
model in. Its last column takes every stage output as an AC ground.

| corner | V_a' (V) | V_a'' (V) | model VOUT (V) | transient (V) | error | outputs as AC grounds (V) | error |
|---|---|---|---|---|---|---|---|
| tt | 0.4918 | 0.4838 | 1.243 | 1.23 | +1.1 % | 1.309 | +6.4 % |
| slow_cold | 0.4922 | 0.4845 | 0.477 | 0.47 | +1.5 % | 0.541 | +15.0 % |
| fast_hot | 0.4916 | 0.4834 | 2.586 | 2.57 | +0.6 % | 2.651 | +3.2 % |

V_a'' is the swing across an inner diode.

### The design as it now stands

The model below is `make model` on the same tree, with the drawn p-well. The
schematic column is `signoff sim signoff/frontend_sky130.toml pump --schematic`
on that tree (the pump bench adds the well junctions). The extracted column is
the whole `signoff run` of that tree, which `make model` names.

| corner | C (pF) | C_diodes (pF) | C_well (pF) | V_a' (V) | model VOUT (V) | schematic (V) | error | extracted (V) | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.00 | 0.488 | 0.121 | 0.4852 | 1.138 | 1.127 | +1.0 % | 1.048 | +8.6 % |
| slow_cold | 22.44 | 0.539 | 0.135 | 0.4854 | 0.186 | 0.174 | +6.6 % | 0.102 | +82 % |
| fast_hot | 17.69 | 0.431 | 0.102 | 0.4854 | 2.496 | 2.477 | +0.8 % | 2.390 | +4.4 % |

Against the schematic the model holds within 10 % at every corner. Against the
extraction it misses at slow_cold. The model holds no wiring capacitance,
and the extraction puts about 0.25 pF of it on each middle node (to the stage
outputs, VOUT and VSS) and about 0.9 pF on each stage output. At slow_cold
VOUT falls by about 10 V for each volt of swing lost, so a few millivolts of
swing decide the figure there. The 30 us runs of `studies/layout_loss/`
(`doc/attempts_sky130.md`) put 0.07 V of the slow_cold loss in the wiring
capacitors. The miss stands in `signoff/pending` as `discus:model:wiring`,
with a test that holds the model to 10 % of the extraction of attempt 0
(`tests/cases/attempt0_extracted/`).
