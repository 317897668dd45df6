# discus-pump

Sizes the UHF rectifier (a Dickson multiplier of diode-connected NMOS) and the
wake-up comparator of a passive tag front end, and proves each sizing in ngspice
and in layout, on SKY130 and IHP SG13G2. The notes are in `doc/`, and the locked
specification is `signoff/frontend_KIT.limits.toml`.

## Two commands
- `make run`: sets up a local venv (`.venv`, numpy scipy jinja2 pytest klayout) if it is
  missing, then reads and checks `designs/frontend_sky130.toml`, renders the
  proving design into `build/sky130/`, lays it out with Magic, extracts it and
  tabulates the model's devices. It prints a line as each step starts, and ends
  with the output folders and the integral model's VOUT at each corner.
  A run takes about 3 min (164 s for the build of commit 5a12eb1 on this
  machine, with the venv in place) and leaves about 131 MB in `build/sky130/`,
  nearly all of it the GDS; a whole `signoff run` adds some 1.6 GB under
  `build/signoff/`.
- `make test`: the test command (pytest); `.ci/run` calls it.

`make run KIT=sg13g2` builds `designs/frontend_sg13g2.toml` into
`build/sg13g2/` in a few seconds: the model's tables and the netlists, with
the placement plan's isolboxes for the pump bench (`benches/dickson_wells.json`),
because SG13G2 has no layout generator yet.

While designing, `make map KIT=...` writes the design map over L, W and C by
stage (`doc/design_map_KIT.md`, minutes on all cores), and
`.venv/bin/python -m discus_pump.dccheck DESIGN --corner C --start V --tstop-us T`
(after `make setup`) checks a point's DC output by schematic transients from
precharged starts (`doc/models.md`). `make fault-vout` runs the diode short's
vout_dc check, which signoff cannot run (Sign-off below).

## The design file
A bad design file stops with one line naming the key and exit status 2; a run
writes into a temporary folder and renames it to `build/KIT/` only when every
step passed, and a run stopped by a signal removes that folder. Besides the
physical bounds (frequency and amplitude above 0, load not negative), each
input keeps to a range:

| key | range | why |
|---|---|---|
| `frequency_hz` | 300 MHz to 3 GHz | the UHF band, for which the thesis's models and the kit's quasi-static device models are meant |
| `amplitude_v` | above wake_v / 2N | even ideal diodes with no load give at most 2N times the amplitude, so the comparator could never wake |
| `amplitude_v` | at most 0.9 V on SKY130, 0.6 V on SG13G2 | each diode's reverse peak is about twice the amplitude, and nfet_01v8_lvt is rated 1.8 V, sg13_lv_nmos 1.2 V |
| `load_a` | at most 2·amplitude_v·frequency_hz·C of the least coupling capacitor | the most charge that capacitor moves each period with ideal diodes, and the load's charge passes every stage |
| `amplitude_v` | at most 5 V / 2N on SKY130, with a `[wake_comp]` table | with no load the output tends to 2N times the amplitude, and the comparator's input pair (nfet_05v0_nvt) has a 5 V gate |

The `[dickson]` table takes L, fingers and the capacitors' unit counts as one
value for every stage or a list of one a stage; a list of the wrong length, or
a value under the kit's least L or W, is refused naming the key. A drawn cell
may take 4 mm on a side. The design check counts the cell as the generator
draws it, through the placement plan: the 2N diodes in one row, and each
capacitor a near-square array of its units at the kit's drawn pitch (on SKY130
33.06 um across and 31.6 um along a column for a 30 um unit; on SG13G2 the
unit's side and 1.8 um), coupling capacitors on one side of the row and
storage capacitors on the other. A count that takes a side past 4 mm is
refused, naming the key and the largest count that fits, and a capacitor that
no array within an aspect ratio of 2 can hold is refused too. A unit's side
is 2 to 30 um on SKY130 and 1.14 to 75 um on SG13G2 (rules Mim_a and Mim_g).

The `[wake_comp]` table gives each comparator device as a unit of `w_um` by
`l_um` with its count of `units` a side, and the bias's unit counts. A unit
outside the lengths and widths of its kit device's models is refused naming
the key. Matched devices are written one instance a unit, because the kit
draws one mismatch sample an instance.

## What is built now
- `templates/cells/sky130/dickson.spice.j2`: the N-stage multiplier with
  nfet_01v8_lvt diodes and cap_mim_m3_1 capacitors, each stage at its own
  sizes, no ideal element. A kit
  without a folder of its own under `templates/cells/` has no cells yet, so a
  design naming it is refused by `kit`.
- `templates/cells/sg13g2/dickson.spice.j2`: the same multiplier with
  sg13_lv_nmos diodes (one device of the stage's fingers, `ng`), each but the
  first with its body on its anode in an isolbox, and cap_cmim capacitors.
  `discus_pump/kits.py` loads the kit's corner libraries as signoff does and
  its PSP models (OSDI) in every ngspice run. The pump bench adds each
  isolbox's `dpwdnw` junction from the plan; `doc/attempts_sg13g2.md` gives
  the figures.
- `discus_pump/layout/sky130_magic.py`: writes the Magic Tcl of the multiplier,
  which draws each diode and capacitor with the kit's own device generators (one
  device cell a size). The diodes lie in one row, each coupling capacitor a
  near-square array (aspect at most 2) above its middle node and each storage
  capacitor one below its output, stages side by side. The script also
  paints the deep n-well (tied to VOUT), the n-well ring and strips that isolate
  each diode's p-well, the substrate tap, the wires and the pins. Magic runs it in
  batch and writes `build/sky130/gds/dickson.gds`. The drawn well boxes go to
  `build/sky130/layout/dickson_wells.json`, each p-well with its diode and body
  net.
- `discus_pump/layout/sky130_extract.py`: the merged extraction that signoff
  simulates (`extracted`), with the parallel fingers and capacitor units of each
  device on one line and Magic's capacitance kept, less each p-well's capacitor
  over the deep n-well, because the pump bench adds the kit's junction of the
  same p-well. LVS cannot see the
  deep n-well's tie, because the well is no device terminal, so this step asks
  Magic for the net of every deep n-well and fails the build unless it is the
  net that the wells file gives the benches (VOUT).
- `templates/benches/pump.sp.j2`: the `pump` bench, a cold start of the
  multiplier with its measurements in `templates/benches/pump_measure.j2`.
  signoff runs it through `discus_pump/wellbench.py`, which adds the kit's
  p-well and substrate junctions of the deep n-well to the netlist, sized from
  the drawn wells, because Magic extracts none. The run is four times the
  longest settle estimate, at least 100 us on SKY130 and 30 us on SG13G2.
- `discus_pump/models/`: the integral model, the settle estimate and the
  design map (`doc/models.md`). `make build` tabulates each stage's diode
  (current, capacitance and charge) and the capacitor units and p-well
  junction at each corner with ngspice (`build/sky130/models/`), and `make model` solves the model and
  prints it at each corner beside `pump.vout` of the last whole `signoff run`,
  with its error, and each middle node's wiring beside the built extraction's.
  It refuses a design whose amplitude, load or frequency
  differs from the corners' `vrf`, `iload` or `frf`, because the model and the
  run would then stand at two operating points.
- `discus_pump/layout/plan.py`: the placement plan, the generator's geometry
  before any layout, and the wiring capacitance of each pump node from it and
  the coefficients of the kit's Magic technology file, which the model and the
  design map take (`doc/models.md`). The generator, the design check and
  the map take the floorplan from it.
- `templates/cells/sky130/wake_comp.spice.j2`: the wake-up comparator, a
  native 5 V input pair (nfet_05v0_nvt) with a pfet_01v8_lvt mirror, a PMOS
  gain stage and an output inverter, biased by a beta multiplier with a
  start-up from VDD alone. WAKE is high while VIN is above VREF once the
  comparator has started. While VDD ramps, and at slow_cold for some
  microseconds after, it can rise with VIN below VREF (`wake_quiet`, listed in
  `signoff/pending`). The benches `offset`, `iq` and `wake`
  (`templates/benches/offset.sp.j2`, `iq.sp.j2`, `wake.sp.j2`, measurements in
  `comp_measure.j2`) run in signoff on the extraction of its layout, at the
  three corners with 40 mismatch samples at each.
  `make model` prints the offset predicted by Pelgrom's law from the drawn pair
  and mirror (`discus_pump/models/offset.py`), as drawn and with the pair cut
  to one eighth, beside the offset row of the last signoff run.
- `discus_pump/layout/sky130_comp.py`: writes the Magic Tcl of the comparator
  from the placement plan's rows (`plan.comparator_rows`). Each unit is one
  device of the kit's generators; the pair and the mirror each lie in one
  common-centroid row (A B B A ...) with a shorted dummy at both ends, the
  PMOS rows in one n-well inside an n-tap ring, and one substrate ring (the
  guard ring) round everything, with metal 2 tracks to metal 3 spines that
  carry the port labels. Magic writes `build/sky130/gds/wake_comp.gds`;
  `make layout-comparator` redraws it alone in a few seconds.
- `discus_pump/checks/matching.py` (KLayout Python, `make check-matching
  KIT=sky130`, run by CI after the build): reads the GDS alone, finds the pair
  by the nets of the VIN and VREF labels and the mirror by the pair's drains,
  and fails (exit 1, the item named) unless each pair's gate centroids
  coincide within 5 nm, each row of units has a shorted dummy of the unit's
  size at both ends at the row's pitch, and one closed tap ring encloses them
  all. A GDS that can't be read, or lacks a port label, exits 2.
- `templates/cells/sky130/frontend.spice.j2` and
  `discus_pump/layout/sky130_frontend.py`: the front end, the two drawn cells
  placed side by side with the multiplier's VOUT wired in metal 5 to the
  comparator's VIN and their grounds joined. Magic writes
  `build/sky130/gds/frontend.gds`, its LEF (`build/sky130/lef/frontend.lef`,
  committed as `views/sky130/frontend.lef` and held equal by signoff) and the
  merged extraction that signoff simulates; `make layout-frontend` redraws it
  alone (some 4 minutes, most of it the LEF and the extraction).
- `templates/benches/noload.sp.j2` with `discus_pump/noload.py`: the `noload`
  bench on the front end with no load at the three corners, every pump node
  precharged at the sum of the swings V_a' below it (an upper bound, from the
  integral model, `build/sky130/benches/noload.json`). The run is void unless
  VOUT falls, and it prints `vout_max`, the model's zero-load VOUT and every
  device's largest terminal voltage. `discus_pump/checks/voltages.py` holds
  those against the kit's documented voltages (`kits.RATED_V`), which the
  project's row `device_voltage` judges; `python -m
  discus_pump.checks.voltages RECORD.json` reads a run's record again.
- `templates/benches/wakeup.sp.j2`: the wakeup bench, the front end with RF
  off, with RF on and VOUT held by a bench clamp below and above the
  threshold, and after RF stops; its reading is tested on a stand-in, and it
  is not yet in signoff's run (`signoff/pending`).
- `tests/faults/input_pair_eighth.patch`: a deliberate test bug that cuts the
  comparator's input pair to one of its eight units a side. signoff applies it
  to a copy and redraws the comparator, and the offset row must then fail over
  its 40 samples. `tests/faults/guard_ring_deleted.patch` deletes the
  comparator's guard ring from its generator, and `make check-matching` must
  then name the guard ring.
- `discus_pump/ngspice.py`: the one ngspice runner (one thread, its log kept)
  and the pattern of ngspice's error lines, which the pump bench and the model's
  tables share.
- `tests/faults/diode_short.patch`: a deliberate test bug that shorts one pump
  diode in the layout. signoff applies it to a copy, and LVS must then fail.
  signoff cannot simulate the shorted extraction for the vout_dc row, so
  `make fault-vout` (`tests/test_diode_short_vout.py`, outside `make test`)
  applies the patch to a copy of its own, runs the built pump bench on it at
  slow_cold, and fails unless the run settles and VOUT is under 1.0 V.
- Until the tool's own sizing lands, the multiplier's sizes (unit width, L,
  fingers, coupling and storage capacitor units, body tie) come from the
  `[dickson]` table of the design file, and the comparator's from the
  `[wake_comp]` table.
- Everything not built yet is a row of `signoff/pending`. This includes the
  wakeup bench, SG13G2's layouts, the equation model, the sizing, the other
  views and the other faults.

## Notes
| file | what it holds |
|---|---|
| `doc/design_review.rst` | each finding of the design review, its failing case, severity, fix and what covers it |
| `doc/models.md` | the integral model, the Bessel test point, the model's errors against the transients, the settle estimate and the design map's finding |
| `doc/design_map_sky130.md`, `doc/design_map_sg13g2.md` | the design maps, made by `make map KIT=...` |
| `doc/attempts_sky130.md`, `doc/attempts_sg13g2.md` | each attempt on each kit's rows, with the run that made its figures |
| `doc/budget.md` | CI and bench times, with the commands that measured them |
| `studies/model_attempt0/` | the integral model of attempt 0's schematic beside its transients (`.venv/bin/python studies/model_attempt0/run.py`, outside CI) |
| `studies/dnw_tie/` | the deep n-well tie of the multiplier with its well junctions added (`./run.py`, outside CI) |
| `studies/pump_runs.py` | the pump bench run outside signoff with the studies' own header, which the pump studies below share |
| `studies/pump_integration/` | the pump bench under Gear and trapezoidal integration at two time steps (`.venv/bin/python studies/pump_integration/run.py`, outside CI) |
| `studies/layout_loss/` | the slow_cold pump deck on the extraction with its junctions, wiring capacitors and diffusion taken out in turn (`.venv/bin/python studies/layout_loss/run.py`, outside CI) |
| `studies/diode_short/` | the tt pump deck on the clean extraction and on that of the diode-short fault (`.venv/bin/python studies/diode_short/run.py`, outside CI) |
| `studies/run_length/` | the tt pump deck on the schematic run for 30 us and for the bench's 100 us (`.venv/bin/python studies/run_length/run.py`, outside CI) |
| `studies/design_map/` | the design files of the map's points that `discus_pump.dccheck` checked (`doc/models.md`) |
| `studies/pump_shunt/` | the pump bench on the extraction with and without its 1 Tohm node shunt (`.venv/bin/python studies/pump_shunt/run.py`, outside CI) |
| `studies/pump_order/` | the slow_cold pump bench on the extraction with its capacitors in other orders, a tighter reltol and half the time step (`.venv/bin/python studies/pump_order/run.py`, outside CI) |
| `studies/wiring_plan/` | the placement plan's wiring against Magic's extraction of nine cells that the generator draws (`.venv/bin/python studies/wiring_plan/run.py`, outside CI) |
| `studies/finger_diffusion/` | one diode finger with and without its drawn diffusion at slow_cold (`.venv/bin/python studies/finger_diffusion/run.py`, outside CI) |
| `studies/sg13g2_geometry/` | SG13G2's PCells measured for the placement plan: the nmos, the isolbox round it, the cmim pitch (`klayout -zz -r studies/sg13g2_geometry/run.py`, outside CI) |
| `studies/sg13g2_ddnwpsub/` | the current of the kit's nBuLay to substrate junction over its reverse bias (`.venv/bin/python studies/sg13g2_ddnwpsub/run.py`, outside CI) |

## Sign-off
The project needs the `signoff` command (on PATH; `signoff help`). CI runs
`signoff run signoff/frontend_sky130.toml` whole, with `make fault-vout` beside
it, then `signoff run signoff/frontend_sg13g2.toml` whole, and prints
`signoff/pending`.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item stands in `signoff/pending` with its reason.

A test that fails today stays in and is marked with the row that lists it in
`signoff/pending` (`tests/listed.py`). It does not fail CI while the row
stands and it fails by its own assertion. It fails CI once it passes, so the
row must then be dropped, and it fails CI when it stops on anything else (a
missing ngspice, kit or file), because the miss was then never measured.

Needs: ngspice, Magic, netgen, KLayout and `signoff` on PATH, and the kits in
`$PDK_ROOT`.
