# Deep n-well tie of the Dickson multiplier

The multiplier `dickson` has five stages of two diode-connected
nfet_01v8_lvt each (W = 8 um, L = 0.15 um, m = 50). Every diode sits in its own
isolated p-well tied to its anode, and all ten p-wells share one deep n-well.
Neither Magic's extraction nor the four-terminal MOSFET model holds the
p-well to deep n-well junctions or the deep n-well to substrate junction, so
the benches must add them. The pump bench now does, from the drawn wells
(`discus_pump/wellbench.py`). This study added them to a schematic copy of the
cell from estimated well areas, before the layout existed, and compares three
ties of the deep n-well (VOUT, VDD at 0 V, VDD at 1.98 V) with the cell as
rendered.

## Netlist with well junctions

`run.py` reads the rendered cell (`build/sky130/cells/dickson.spice`) and
writes a copy, `dickson_dnw`, with a fourth port `DNW`. The copy keeps every
device line of the cell and adds:

- after each diode, the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn`
  from the diode's body node (its anode, so its p-well) to `DNW`
- one `sky130_fd_pr__model__parasitic__diode_ps2dn` from `VSS` (substrate) to `DNW`

Both are plain `D` models (level 3) that `sky130.lib.spice` loads for every
corner. The kit's own subcircuits call them the same way (for example `dnw1`
in `sky130_fd_pr__pfet_20v0__subcircuit.pm3.spice`), with `area` and `pj`.
Because the library sets `.option scale=1.0u`, area is given in um² and
perimeter in um. The lines written are:

```
DPWD5B m5 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=424.6 pj=96.4
DSUB VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=5258 pj=290.6
```

At zero bias the model cards give 0.389 fF/um² and 0.374 fF/um for pw2dn,
so one p-well junction holds 165 fF of area and 36 fF of sidewall, about
0.20 pF. For ps2dn they give 0.0785 fF/um² and 0.817 fF/um, so the deep n-well
holds 413 fF and 237 fF, about 0.65 pF. These are figures of the tt cards with
their multipliers taken as 1.

The n-well ring to substrate junction (ps2nw) and the resistance of the well
taps are not modelled.

## Layout estimate

The well sizes are estimates from a plausible layout, not from a drawn cell.
They are set at the top of `run.py`.

| Item | Assumption | Size |
|---|---|---|
| Active area | 50 fingers at 0.65 um gate pitch with shared diffusion, 0.5 um closing diffusion, 8 um wide | 33.0 um x 8.0 um |
| P-well | active plus 0.8 um for the tap ring and 1.0 um p-well enclosure on every side | 36.6 um x 11.6 um, 424.6 um², 96.4 um perimeter |
| Deep n-well | ten p-wells in 2 columns and 5 rows, 2.0 um n-well strips between them, 1.03 um from the outer p-well edges to the deep n-well edge (nwell.5a inner overlap) | 77.26 um x 68.06 um, 5258 um², 290.6 um perimeter |

## Bench

Every deck is a cold start (`uic`) with `SIN(0 0.5 900MHz)` straight on RF.
The loaded cases draw 2 uA from VOUT through a B source that fades below
10 mV and carry 2 pF on VOUT. The no-load cases have neither. The time step
and the largest step are 1/(20 x 900 MHz). Every run uses one thread.

A deep n-well tie is a zero-volt or DC source `Vdnw` from `DNW` to VOUT or to
ground, so its current is the current that leaves the deep n-well through the
tie. The decks print, over the last 100 RF periods:

- `vout_end`, the mean of v(VOUT)
- `i_dnw_ua`, the mean current through the tie (conduction and junction charging)
- `i_junction_ua`, the mean conduction current of the eleven junctions into the
  deep n-well (each diode's `id` less its `capcur`)
- `pwell_max`, the peak of the last p-well (node `m5`, the anode of D5B)
- `forward_max`, the peak of v(m5) less v(DNW)

The tt cases use `.lib ... tt` at 27 °C. The fast_hot cases use `.lib ... ff`
at 125 °C with the library's typical passives, so they differ from the
signoff corner of that name, which takes low resistors and capacitors. The
reference cases instantiate the rendered `dickson` with no junctions.

## Results

Made by `./run.py` in `studies/dnw_tie` (12 us, four runs at a time). Run
folders are written under `build/studies/dnw_tie/`.

| Case | Corner | Load | Deep n-well | vout_end (V) | i_dnw_ua | i_junction_ua | pwell_max (V) | forward_max (V) | Run time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_ref | tt | 2 uA | none | 1.0228 | | | | | 44.8 |
| tt_dnw_vout | tt | 2 uA | VOUT | 0.9654 | -0.7181 | 0.0002 | 1.3520 | 0.3641 | 47.6 |
| tt_dnw_vdd0 | tt | 2 uA | VDD at 0 V | 0.3204 | 22.3360 | 23.4144 | 0.6831 | 0.6831 | 47.4 |
| fast_hot_noload_ref | ff, 125 °C | none | none | 2.2924 | | | | | 44.2 |
| fast_hot_noload_dnw_vout | ff, 125 °C | none | VOUT | 2.2290 | -1.4386 | -0.0052 | 2.4802 | 0.2320 | 39.9 |
| fast_hot_noload_dnw_vdd | ff, 125 °C | none | VDD at 1.98 V | 2.2340 | 3.0238 | 3.2950 | 2.3994 | 0.4194 | 40.7 |

The output is still rising at 12 us, so we ran the cases other than the
clamped one again at twice the length with
`./run.py --tstop-us 24 tt_ref tt_dnw_vout fast_hot_noload_ref fast_hot_noload_dnw_vout fast_hot_noload_dnw_vdd`.

| Case | vout_end (V) | i_dnw_ua | i_junction_ua | pwell_max (V) | forward_max (V) | Run time (s) |
|---|---|---|---|---|---|---|
| tt_ref | 1.1483 | | | | | 75.9 |
| tt_dnw_vout | 1.0931 | -0.7061 | 0.0002 | 1.4746 | 0.3598 | 80.3 |
| fast_hot_noload_ref | 2.5503 | | | | | 59.2 |
| fast_hot_noload_dnw_vout | 2.4720 | -1.4099 | -0.0096 | 2.7121 | 0.2227 | 80.6 |
| fast_hot_noload_dnw_vdd | 2.2743 | 3.7464 | 4.0456 | 2.4060 | 0.4260 | 71.9 |

Most of each run time is spent reading the kit. A 0.5 us run of the
tt_dnw_vout and tt_ref decks (`./run.py --tstop-us 0.5 tt_dnw_vout tt_ref`)
took 33.8 s and 43.0 s.

## Findings

Deep n-well on VDD at 0 V (comparator supply not up). The claim holds. Every
p-well is clamped one junction drop above the deep n-well, the last p-well
peaks at 0.68 V, and VOUT ends at 0.32 V against 1.02 V without junctions.
About 23 uA of forward junction current flows into the tie, drawn from the RF
source. VOUT sits below the clamp because it is one MOS diode below the last
p-well.

Deep n-well on VOUT. No junction conducts. The conduction current into the
deep n-well is below 10 nA at both corners, and the last p-well rises at most
0.36 V (tt) or 0.23 V (fast_hot) above VOUT at the RF peak. The mean tie
current of about -0.7 uA (tt) and -1.4 uA (fast_hot) is therefore junction
charging current, not conduction. The pump does not quite reach the reference
however. VOUT is 5.6 % lower at 12 us and 4.8 % lower at 24 us at tt, and 2.8 %
and 3.1 % lower at fast_hot with no load. With no conduction, this loss comes
from the junction capacitance (each middle node carries its B diode's p-well,
about 0.14 pF to 0.2 pF to VOUT, against about 20 pF of coupling). We did not
run a case that separates this from the 0.4 pF to 0.65 pF that the deep n-well
adds on VOUT.

Deep n-well on VDD at 1.98 V, fast_hot, no load. The claim holds. The last
p-well peaks at 2.40 V, 0.42 V above VDD, and about 3.3 uA (12 us) and 4.0 uA
(24 us) of junction current flows into VDD. At 12 us VOUT has only just passed
VDD and the three fast_hot cases read within 65 mV of each other. At 24 us the
clamp shows. VOUT has risen only from 2.23 V to 2.27 V while the VOUT tie
reaches 2.47 V and the reference 2.55 V, and the last p-well stays near 2.40 V.

## Limits

- The well areas are estimates. A drawn cell will change the junction
  capacitance and so the 3 % to 6 % loss of the VOUT tie.
- Runs of 12 us and 24 us are not settled (the pump bench settles in about
  19 us at tt, `doc/attempts_sky130.md`, attempt 0), so the figures compare ties at equal times,
  not final values.
- The VDD at 0 V case and the no-load VDD at 1.98 V case were not run to
  settling, and no slow_cold case was run.
