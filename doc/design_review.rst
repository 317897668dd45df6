Design review findings
======================

The design review of the plan had three rounds, one before any work was filed
and two on the changes after landings. A reading of the landed work added the
faults at the end. Each finding below gives the
case that fails, its severity, the fix the plan took and the test or run that
covers it in this repository. Where nothing covers a finding yet, the entry
says so and names the step of the order of work (architecture, section 10)
that will.

Severity is graded by what the finding lets through.

- **high**: a design that fails on silicon, or a planted fault, could pass sign-off.
- **medium**: a figure, model or budget would be wrong, and a later check or CI would show it.
- **low**: the plan's form only, with no figure at stake.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With no locked pending list, the missing comparator of the first issue
       fails CI, because only ``tool:`` rows may be added.
     - medium
     - The pending list is locked with a row for every specification row,
       cell, part and fault.
     - ``signoff run`` in CI compares ``signoff/pending`` with the lock on
       every run (its lock check). The list is a narrowed copy.
   * - O2
     - The bottom-plate parasitic is about 1% of C, so a least-area sizing
       picks the smallest C, although 20 pF is needed where 5 pF gave 0.81 V.
     - medium
     - The integral model's amplitude includes the diode's own and the
       p-well's capacitance. W and both capacitors are searched together.
     - The integral model takes each diode's charge swing from its table
       (``discus_pump/models/iv.py``) and each p-well's junction at its own
       reverse bias.
       ``tests/test_models_kit.py::test_finger_capacitance_against_hand_calculation``
       holds one finger against the gate and junction areas, and
       ``test_charge_swing_against_a_transient_of_one_finger`` the charge swing
       against a ramp. The design map (``make map``,
       ``doc/design_map_sky130.md``) searches L, W and both capacitors by
       stage together; ``tests/test_designmap.py`` holds its pick. The tool's
       own sizing comes with step 9.
   * - O3 / L2
     - A step of tau = 2.5 us cut at 8 us crosses the 10% band at 4.97 us and
       passes the settle row, while the true settle is 5.76 us.
     - high
     - The locked ``vout_drift`` row, and a settle measure that is refused
       when the drift bound is broken.
     - ``tests/test_pump_bench.py`` holds an RC step against tau·ln 10, refuses
       the same step cut at 2 tau, and puts the drift just past and just
       inside 1%. The ``vout_drift`` row is judged in every CI run.
   * - O4
     - ``make build`` wrote the results table before ``signoff run``, so a clean
       CI had no report, and a local one mixed two runs.
     - medium
     - ``make table`` runs after ``signoff run`` and fails on a missing, older
       or short report.
     - Not covered yet. The results table (step 9) will cover it, and
       ``discus:view:results-table`` stands in ``signoff/pending``.
   * - O5
     - The copied eqs. 11, 12 and 15 divide by N·n·V_T where eqs. 1 and 9 give
       2N·n·V_T. A correct solver would fail that oracle.
     - medium
     - The Bessel test uses 2N with one point computed from the closed form,
       and ``doc/models.md`` records the misprint.
     - ``tests/test_integral.py::test_solver_matches_eq12_with_2n_within_a_tenth_of_a_percent``
       holds the solver against eq. 12 with 2N at the point worked out step by
       step in ``doc/models.md`` (1.2022 V) and shows that the printed form gives
       half of it. ``doc/models.md`` records the misprint.
   * - L1
     - ``run_lvs.py`` exits 0 on a mismatch, so a target that trusts its exit
       status passes the shorted diode on SG13G2.
     - high
     - ``make lvs-kit`` passes only on a fresh .lvsdb and the deck's match line.
     - Not covered yet (step 10). ``discus:check:lvs-kit-sg13g2`` stands in
       ``signoff/pending``.
   * - L3
     - With no load the output rises past 3 V and reaches thin-oxide gates,
       and signoff checks no device voltage.
     - high
     - A ``noload`` bench and an own check of terminal voltages against the
       kit's ratings, met by the choice of input device or network.
     - The ``noload`` bench (``discus_pump/noload.py``) prints every
       device's largest terminal voltage, and ``discus_pump/checks/voltages.py``
       holds them against ``kits.RATED_V``, read from the kit's documentation
       (``tests/test_voltages.py``: just past each rating, both orders, a
       garbled record). The project's row ``device_voltage`` is met at tt and
       slow_cold and missed at fast_hot, where the corner's VDD of 1.98 V
       stands across 1.8 V devices documented to 1.95 V; it stands in
       ``signoff/pending`` with ``discus:check:noload``.
   * - L4
     - With ±12 mV of hysteresis and a +9 mV sample, the upper trip is at
       vwake + 21 mV, so vwake + 20 mV never wakes the tag, yet an
       operating-point start passes.
     - high
     - Wake inputs reached by ramps from the far side, the locked mismatch
       rows over 40 samples, and the hysteresis budgeted with the offset.
     - The ``wake`` bench reaches vwake + dvwake from vwake - 100 mV and
       vwake - dvwake from vwake + 100 mV, and judges the flag over the last
       quarter of each 300 us hold. ``tests/test_comp_bench.py`` holds it on
       a comparator of known offset at 19 and 21 mV on both sides, and of
       known hysteresis at 38 and 42 mV. signoff judges ``wake_above`` and
       ``wake_below`` at three corners and over 40 samples on the extraction
       of the drawn ``wake_comp``, and ``doc/attempts_sky130.md`` budgets the
       hysteresis with the offset at every corner.
   * - L5 / B5
     - At 500 nA an ordinary mirror adds as much offset as the pair, so the
       pair-eighth fault raises sigma only 2.1 times and a 4.5 mV design
       stays inside 10 mV. A finger under 0.42 um has no model.
     - medium
     - A long-L mirror, the fault cut by unit count or L, one dry run with 40
       printed samples, and a surviving fault listed as a miss.
     - The mirror is pfet_01v8_lvt at L = 20 um, and ``make model`` prints
       the offset predicted from the drawn pair and mirror, as drawn and cut
       (``discus_pump/models/offset.py``, held against a closed-form calculation in
       ``tests/test_offset_model.py``). ``tests/faults/input_pair_eighth.patch``
       keeps one of the pair's eight 2 x 2 um units a side, and signoff's
       fault run fails the offset row with vos_mv printed in all 40 samples
       (``doc/attempts_sky130.md``). The fault build draws the cut pair too
       (``make netlists layout-comparator``), so the offset row is judged on
       the extraction of the cut layout.
   * - B1
     - Magic writes one device a finger, and 50 fingers a diode ran 168 s for
       1 us against 7.9 s merged.
     - medium
     - The pump is simulated on a merged extraction given as ``extracted``,
       with ``minutes`` set from one timed run.
     - ``signoff/frontend_sky130.toml`` gives signoff the merged extraction of
       ``discus_pump/layout/sky130_extract.py`` as ``extracted``. signoff's
       pex check holds it against the schematic and Magic's capacitance in
       every CI run, and ``tests/test_layout_sky130.py`` checks one device line
       a diode. An extracted run with the well junctions took 2.9 minutes
       for 100 us at tt (``doc/budget.md``), and ``minutes`` is set from it.
   * - B2
     - About 55 CPU-minutes a kit, with two signoff runs each taking every
       core, do not fit 60 minutes on two cores.
     - medium
     - The budget is written as counted runs times measured minutes and
       checked with ``taskset -c 0,1``.
     - ``doc/budget.md`` holds the CI time of the current design on eight and
       on two cores, with the three extracted pump runs and the diode short's
       LVS entry, and a line for each bench that has landed. ``wakeup`` adds
       its line when it lands.
   * - B3
     - A transient search of C inside the build repeats in every fault build,
       about 90 CPU-minutes.
     - medium
     - The sizing is model-only, and ``make verify`` runs the transients
       outside CI.
     - Not covered yet (step 9). ``discus:sizing`` stands in
       ``signoff/pending``.
   * - B4
     - A single step held a comparator, three benches, Monte Carlo, a
       common-centroid layout and the whole front end.
     - low
     - Ten smaller steps, each ending on a green CI.
     - Nothing to test. The issues follow the order of work a step at a time.
   * - B6
     - The pump takes about 15 uW real against milliwatts reactive, and a test
       on a pure resistor cannot show an average over part of a period.
     - medium
     - The P_RF test load has a small known real part beside a reactive part
       about a hundred times larger.
     - ``tests/test_pump_bench.py``: P_RF into 8.3 kohm beside 2 pF within 1%
       of V²/2R, and a window of 100.25 periods shown to miss.

Second round
------------

S1 to S4 are the cases of issue 7, read from the plan without a simulation.
Each held for the plan. R1 to R5 come from one reviewer of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 12 us no-load run reads 1.19 V (tt) and 2.39 V (fast_hot) while the
       output is still rising toward about 3.8 V, and the cold corner is not
       run, so a 2.4 V input device passes.
     - high
     - ``noload`` at all three corners, precharged as in R1, with device
       voltages held against the kit's ratings.
     - ``noload`` runs at all three corners on the merged extraction of the
       laid-out ``frontend``, precharged as in R1, and prints each device's
       largest terminal voltage with the check of L3 (row ``device_voltage``).
       The no-load bound stays inside every rating at every corner; the row
       misses only at fast_hot, on the corner's own VDD
       (``doc/attempts_sky130.md``).
   * - S2
     - VOUT and VREF swapped in the ``frontend`` template match in LVS
       (same source) and pass every row, while WAKE is high with no field.
     - high
     - A ``wakeup`` bench on the extracted front end with RF on and off.
     - In part. ``templates/benches/wakeup.sp.j2`` is written and held on a
       stand-in by ``tests/test_wakeup_bench.py`` (swapped inputs read 0 at
       both sides, a trip 30 mV low fails ``wake_rf_below``), and the front
       end's layout follows the schematic's joins, so the swapped-input patch
       draws a layout that LVS matches. On the extraction it runs at fast_hot
       only (``doc/attempts_sky130.md``), so the bench, its four rows and the
       fault stand in ``signoff/pending``.
   * - S3
     - A deep n-well on VDD forward-biases the last p-well at fast_hot with no
       load, and clamps the pump with VDD at 0 V. The four-terminal model holds
       neither junction.
     - high
     - One deep n-well on VOUT and each p-well on its anode. The benches add
       the kit's pw2dn and ps2dn diodes from the drawn well areas.
     - The layout puts every diode's p-well, tied to its anode, in one deep
       n-well whose taps join VOUT (``discus_pump/layout/sky130_magic.py``).
       LVS checks each p-well's tie to its anode, which is the diode's body
       terminal, but it cannot see the deep n-well's tie, because the well is
       no device terminal. The extraction step checks that tie in every build
       (T6). The pump bench adds the kit's
       pw2dn junction of each drawn p-well and the ps2dn junction of the well's
       outline to the netlist that signoff simulates
       (``discus_pump/wellbench.py``). ``tests/test_wellbench.py`` holds one
       junction's zero-bias capacitance against a hand calculation, and
       ``tests/test_layout_sky130.py`` holds the wells file against the drawn
       GDS. The study in ``studies/dnw_tie/`` shows why VOUT is the tie. With
       the deep n-well on VDD at 0 V the last p-well clamps at 0.68 V and VOUT
       reads 0.32 V, against 0.97 V on VOUT (schematic, tt, 12 us). The
       ``noload`` bench adds the same junctions to the front end's merged
       extraction (the multiplier's nets renamed as the flat extraction names
       them, ``discus_pump/layout/sky130_frontend.py::wells``,
       ``tests/test_layout_frontend.py``), and at fast_hot with no load it
       reads the deep n-well's junctions reverse-biased at up to 4.90 V.
   * - S4
     - With ``wake_v = 1.2`` on SKY130 the pump is sized to 1.1 V and the tag
       never wakes. ``wake_v = 0.3`` on SG13G2 leaves the pair no headroom.
     - high
     - The VOUT target is the larger of 1.0 V and wake_v plus dvwake with a
       margin, and the comparator is sized from equations that refuse a
       ``wake_v`` out of range.
     - Not covered yet (steps 4 and 9). ``tests/test_design.py`` already asks
       that ``wake_v = 5.0`` be refused. It fails today and is listed as
       ``discus:test:wake-v-range``.
   * - R1
     - Precharged at the model's own value, a no-load run moves 73 uV in 2 us
       from 3.0 V toward 3.8 V, so any start above about 1.1 V reads the model
       back and cannot fail.
     - high
     - Precharge at the 2N·V_a' bound, require VOUT to fall, and judge the
       ratings at the largest voltage seen.
     - ``templates/benches/noload.sp.j2`` with ``discus_pump/noload.py``:
       each pump node is precharged at the sum of the swings V_a' below it
       (``benches/noload.json``, from the integral model at no load), the run
       is void unless VOUT falls over its 2 us, and the largest voltages seen
       are judged. From 4.88 V (tt) VOUT fell by 0.03 mV, at fast_hot by
       9.9 mV; the model's zero-load VOUT (4.10, 3.42 and 3.95 V) is printed
       beside it. ``tests/test_noload.py`` holds the falling rule and the
       recorded voltages against hand calculations.
   * - R2
     - Charge over the average start-up current gives 4.1, 8.1 and 1.5 us for
       attempt 0, which settled in 19, 21 and 14 us.
     - medium
     - The settle estimate from the eq. 12 tail into C_eff, held against
       attempt 0.
     - ``discus_pump/models/settle.py``. ``tests/test_settle.py`` holds it
       against a hand calculation and against attempt 0's 18.80, 21.21 and
       13.96 us (estimates 15.36, 16.74 and 14.49 us, within 25 %), and a
       C_eff 1 % either side of what the settle row allows. Attempt 1 on the
       schematic settled in 53.5, 67.4 and 43.4 us against estimates of 48.8,
       50.4 and 50.6 us (``doc/attempts_sky130.md``).
   * - R3
     - At fast_hot 2 uA takes about 53 us to discharge VOUT from 2.57 V to
       0.78 V, a 9-minute run, and the front-end benches alone need 38
       core-minutes.
     - medium
     - A bench sink of ten times iload after RF stops, the front end on the
       merged extraction, and every bench's runs times minutes in
       ``doc/budget.md``.
     - In part. The sink and the merged extraction are in the wakeup bench;
       ``doc/budget.md`` holds the benches that run today, and the CI on two
       cores is over its 60 minutes (``discus:budget:ci-two-cores``).
   * - R4
     - About 20 mV of 900 MHz on VOUT, rectified by a weak-inversion pair,
       moves the trip to 0.70 V, so a field holding VOUT at 0.75 V wakes the
       tag while quiet, on and off all pass.
     - high
     - A bench clamp holds VOUT at vwake - dvwake and then at vwake + dvwake
       with RF on, at every corner.
     - In part. The wakeup bench holds VOUT with a bench clamp at both sides
       with RF on; at fast_hot the flag reads right at both. It is not in
       signoff's run yet, and the rows stand in ``signoff/pending``.
   * - R5
     - N = 7 at 0.5 V gives about 5.3 V with no load, and 0.7 V with N = 5
       gives 5.5 V, both over a 5 V gate, and the tool exits 0.
     - high
     - The comparator sizing computes 2N·V_a at the cold corner and refuses,
       naming the key, an input that no device or network fits.
     - In part. The design check refuses a design with a ``[wake_comp]``
       table whose 2N·amplitude_v exceeds the 5 V gate rating of the
       comparator's nfet_05v0_nvt pair, naming ``amplitude_v``, with tests just
       inside and past the bound (``tests/test_wake_comp.py``). The sizing's
       own choice of device or network is step 9, and ``discus:sizing``
       stands in ``signoff/pending``.

Third round
-----------

One reviewer read the plan's changes on channel length, sizes by stage, the
priority of vout_dc over settle and the wiring in the model, and ran schematic
transients of its own (T1 to T5). T6 came from a reading of the landed code.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss and -40 °C with L = 1 um, 1200 um and 80 pF, a 20 us run from
       the model's 1.099 V reads 1.072 V and falls, while the final value is
       1.035 to 1.045 V, so a design 4% short passes a check precharged at
       the model's level.
     - high
     - While designing, two precharged starts bracket the final value, one at
       the target's share, and the check passes only when VOUT rises from
       it. signoff's ``pump`` stays a cold start of at least four times its
       settle estimate.
     - ``discus_pump/dccheck.py`` precharges every pump node at its share of
       each start and fits the final value and time constant from three
       averages over whole periods; ``tests/test_dccheck.py`` holds it against
       an RC stand-in of known answer and refuses an undecided fit. The
       picked point at slow_cold rises from 1.0 V and falls from 1.2 V
       (``doc/models.md``). The pump bench runs four times the longest settle
       estimate (``discus_pump/cli.py``, ``tests/test_run_length.py``).
   * - T2
     - A 45 us settle estimate needs a 180 to 230 us run of 5 to 12 minutes,
       three corners and three diode-short replays, about 60 core-minutes
       for one bench.
     - medium
     - One budget line a corner, run length times measured seconds a
       microsecond, checked on two cores. A bench is shortened by its
       conditions only.
     - ``doc/budget.md`` gives attempt 1's 210 us run a line a corner, on the
       schematic and after extraction, and the whole CI on six and two
       cores (20 and 27 minutes).
   * - T3
     - Sized from the settle row first (8.8 pF a capacitor at L = 1 um),
       400 um reads 0.19 V at 20 us and 1200 um collapses to -0.53 V.
     - high
     - vout_dc first: the least C_eff among the points that meet the target
       with margin at every corner, then the least area.
     - The design map's pick (``discus_pump/models/designmap.py``, ``pick``):
       the least C_eff, then the least area, among the drawable points at
       1.0 V plus 0.1 V at every corner. ``tests/test_designmap.py`` puts the
       margin just past and just inside and gives unequal C_eff and areas in
       both orders. The tool's own sizing (step 9) stays in
       ``signoff/pending`` as ``discus:sizing``.
   * - T4
     - Sizing runs before any layout, so the wiring capacitance (a factor of
       1.8 at slow_cold) is either left out or read from another layout.
     - medium
     - C_wire from the placement plan's wire geometry and the kit's
       coefficients, held once against Magic's extraction.
     - The placement plan (``discus_pump/layout/plan.py``) gives each
       node's wiring from the generator's geometry and the coefficients of
       the kit's Magic technology file; the integral model and the design map
       take it. ``tests/test_plan.py`` holds each term against a hand
       calculation and the plan against two cells that it draws and extracts
       (within 10 % at L = 0.15 um, 25 % at L = 1 um); the model is held to
       10 % of the extracted transient of attempts 0 and 1
       (``tests/test_models_kit.py``: -3.2 % to +2.9 %), and ``make model``
       prints the plan beside the built extraction in CI. The listed miss
       ``discus:model:wiring`` has left ``signoff/pending``. The plan reads a
       middle node 16 % to 21 % low at L = 1 um (``doc/models.md``).
   * - T5
     - An 8 x 1 um finger holds 6.7 fF at its DC bias but 9.3 fF averaged
       over its swing, about 0.8 pF a middle node missed at 1200 um.
     - medium
     - C_diode as the charge swing over the voltage swing from a charge
       table of the same sweep as the I-V.
     - The diode tables hold the capacitance at every point of the I-V sweep
       and its running integral, the charge; the model takes ΔQ/ΔV over each
       diode's swing. ``tests/test_models_kit.py::test_charge_swing_against_a_transient_of_one_finger``
       holds it within 3 % of a 1 ns ramp of one finger at L = 0.15 and 1 um
       (5.006 against 5.005 fF, 6.780 against 6.792 fF; 4.70 fF
       small-signal).
   * - T6
     - With the deep n-well tap's via removed from the generator, signoff's
       LVS passes, and the pump bench puts every well junction on VOUT while
       the extracted well floats.
     - high
     - The extraction step finds the deep n-well's net and fails unless it
       is VOUT, with a test that removes the tie in a copy.
     - ``discus_pump/layout/sky130_extract.py`` asks Magic for the net of
       every deep n-well of the flattened cell and fails the build with one
       line unless it is the wells file's net (VOUT).
       ``tests/test_layout_sky130.py::test_deep_nwell_is_on_vout`` shows that
       Magic names the tied well's net VOUT, and
       ``test_dnw_tie_removed_patch_floats_the_well`` applies
       ``tests/cases/dnw_tie_removed.patch`` (the tap's via removed) to a copy
       and expects the layout step to fail naming the floating ``dw_...``
       net. Missing or garbled log lines fail too.

Fourth round
------------

Held on the plan's changes that brought SG13G2's multiplier forward, made the
multiplier's floorplan compact and gave the diode short's vout_dc entry a
stand-in. Rows U2 to U4 are covered by the SG13G2 multiplier on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The diode short's stand-in at tt would pass on SG13G2, where a
       shorted diode still leaves 1.2 to 1.6 V, and a short run would pass
       only because it had not settled.
     - high
     - The stand-in runs at slow_cold for the pump bench's run length and
       must meet the drift bound; the clean figure is signoff's own run.
     - On SKY130, ``tests/test_diode_short_vout.py`` (``make fault-vout``)
       runs at slow_cold for the bench's run length. SG13G2 has no layout
       yet, so its diode short is the ``discus:fault:diode-short:sg13g2``
       row of ``signoff/pending`` (order of work, step 5a).
   * - U2
     - The eq. 12 tail reads 2.6 to 2.8 times short at SG13G2's small
       capacitors, so a pick with 2 us of margin on the estimate misses the
       settle row.
     - high
     - The diodes' and p-wells' capacitance in C_eff and the pump's own tail
       from the integral model's output at several loads, tested at an
       SG13G2 point; the pick's settle margin judged on its cold-start
       transient.
     - ``discus_pump/models/settle.py`` (``estimate_curve``,
       ``c_eff_pump``), held by ``tests/test_settle.py`` against hand
       calculations and by
       ``tests/test_sg13g2.py::test_model_and_settle_estimate_against_the_cold_start_transient``
       within 25 % of attempt 0's transient. It reads 7 to 13 % short on
       SG13G2's attempts 0 and 1 (``doc/models.md``). The pick's 2.81 us at
       slow_cold comes from its own cold start
       (``doc/attempts_sg13g2.md``).
   * - U3
     - The SG13G2 probe and model left out the isolated p-wells' junctions.
       Nine isolboxes on VOUT and 30 fF of wiring a node took slow_cold from
       1.681 to 1.372 V.
     - high
     - C_well for SG13G2 from the planned ``dpwdnw`` and ``ddnwpsub`` areas
       in the model and the bench.
     - The pump bench adds each isolbox's ``dpwdnw`` from the plan's
       isolboxes (``benches/dickson_wells.json``, ``discus_pump.wellbench``),
       held against the model card's zero-bias capacitance by
       ``tests/test_wellbench.py::test_dpwdnw_junction_capacitance_against_hand_calculation``,
       and the model takes the same junction by area and perimeter from two
       probes (``tests/test_sg13g2.py::test_plates_table_gives_the_model_cards_junction_and_unit``).
       ``ddnwpsub`` is left out of both: its ngspice model conducts 0.37 mA
       at 1 V of reverse bias for one isolbox (``studies/sg13g2_ddnwpsub``),
       listed in ``signoff/pending``. The schematic holds no wiring yet.
   * - U4
     - The area row was claimed from the MIM alone. Ten 2 pF units and nine
       isolated diodes at a 1.5 fill need 0.0235 mm2 before the comparator.
     - medium
     - The claim is made from the planned floorplan's bounding box of the
       cell that the row names.
     - ``plan.floorplan`` with SG13G2's measured geometry gives the pick's
       pump 216.0 x 100.9 um (21,785 um2), over the row's 20,000 um2 for
       ``frontend`` before the comparator is placed
       (``doc/attempts_sg13g2.md``). The row names ``frontend``, which is not
       laid out yet.

Faults in the landed work
-------------------------

A reading of the work landed up to commit b338d1b, with each case run in a
copy of the tree, found these faults. Each is mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With ngspice off PATH, or PDK_ROOT unset, the listed miss of the
       integral model against the extraction counts as the expected miss,
       because its mark takes any exception.
     - medium
     - The listed-miss mark takes a failed assertion only. Any other
       exception fails the run.
     - ``tests/test_listed.py``: a listed test that raises a missing tool's
       error fails, one that fails its assertion is the expected miss, one
       that passes fails, and the real miss run with no ngspice on PATH and
       with PDK_ROOT unset fails.
   * - F2
     - The deep n-well's tie to VOUT is checked by nothing (T6).
     - high
     - As T6.
     - As T6.
   * - F3
     - A wells file with no p-well adds no junction to a cell whose nine
       diodes have their bodies off VSS, and the pump bench runs without
       them (without the junctions the first layout read 0.127 V at
       slow_cold against 0.092 V with them, in 30 us runs).
     - high
     - The wells file always names the device and the substrate, and one with
       no p-well is refused unless every such device sits on the substrate.
     - ``tests/test_wellbench.py::test_no_wells_under_a_body_off_the_substrate_is_refused``,
       ``test_no_wells_adds_nothing_to_a_cell_on_the_substrate`` and
       ``test_a_wells_file_without_pwells_still_names_device_and_substrate``.
   * - F4
     - A design with ``amplitude_v = 0.55`` printed the model's 0.653 V at
       slow_cold beside the 0.5 V run's 0.102 V as +540.0%, with exit status 0.
     - medium
     - ``make model`` refuses with one line naming both keys when the design's
       amplitude, load or frequency differs from the corner's ``vrf``,
       ``iload`` or ``frf``.
     - ``tests/test_models_kit.py::test_model_command_refuses_another_operating_point``,
       for an amplitude above and below, the load and the frequency.

Faults in the landed work, second reading
-----------------------------------------

A reading of the work landed from b338d1b to 8177424, with runs on clean
clones and a new user's first run, found these faults. Each names what now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - A copy of the proving design with L = 0.15 um and 50 fingers, given to
       ``make model``, printed 1.526 V at tt and -11.6 % against the built
       design's transient, from the L = 1 um, 150-finger tables.
     - medium
     - Each plates table names the carrier and every size of ``[dickson]``;
       the model refuses a design of other sizes with one line naming the
       key, before any signoff report is read.
     - ``tests/test_model_sizes.py``: one size above and one below in L,
       fingers and both capacitors' units, another stage count, tables that
       name no sizes and tables of another frequency.
   * - F6
     - Attempt 1 was drawn 1.99 x 4.23 mm (8.41 mm2) for 0.664 mm2 of MIM,
       one column a capacitor, over the 4 mm side, because the design check
       counted 30 um a unit against a drawn pitch of 31.6 um. DRC took 643 s
       and the GDS 255 MB.
     - medium
     - Each capacitor is a near-square array (aspect at most 2), coupling
       arrays above the diode row and storage arrays below, stages side by
       side. The placement plan gives the floorplan to the generator, the
       design check and the map, at the kit's drawn pitch.
     - ``tests/test_design.py`` (largest counts just inside and past, as
       drawn), ``tests/test_designmap.py``, ``tests/test_layout_sky130.py``
       (the drawn arrays against the plan) and ``tests/test_plan.py`` (the
       plan against two drawn cells, within 10 % and 25 % as before). The
       whole signoff run of this change gives the new area, DRC time and
       vout figures (``doc/attempts_sky130.md``, ``doc/budget.md``).
   * - F7
     - The DC check's fit of (1, 2, 3) s and (1.0, 1.001, 1.001997) V gave a
       final value of 1.333 V from readings that span 2 mV.
     - medium
     - A fit whose change still to come exceeds the change its readings saw
       (``MAX_REMAINING = 1``, a half-life) is undecided and fails.
     - ``tests/test_dccheck.py``: readings at 0.99996 and 1.00053 of the
       bound, rising and falling, and both failing cases of the finding.
   * - F8
     - A cold start reported a settle time from a run that had not settled:
       an RC read at 0.067, 0.140 and 0.207 V of 1.0 V gave 0.444 us against
       4.72 us.
     - medium
     - A cold start is refused when its output moves more over its last
       2 us than the ``vout_drift`` row allows, read from the limits file.
     - ``tests/test_dccheck.py``: an RC step run to its end against
       tau·ln 10, the same RC cut at 2 tau refused, drift just inside and past
       the limit in both directions.
   * - F9
     - The bracket printed a rising start ending at 1.12 V above a falling
       one at 1.11 V and exited 0; swapping max and min left every test
       passing.
     - medium
     - ``dccheck.bracket`` fails when the rising start ends at or above the
       falling one.
     - ``tests/test_dccheck.py``: the pick in all four orders of unequal
       values, equal and just-past cases, and the command's exit status.
   * - F10
     - The diode short's vout_dc entry could not run in signoff, and its
       stand-in was a study outside CI, at tt, where a short still leaves
       SG13G2 over 1.0 V (finding U1).
     - high
     - ``make fault-vout`` applies the patch to a copy, remakes its layout
       and merged extraction, runs the built pump bench at slow_cold for its
       own run length, and fails unless the run settles within the
       ``vout_drift`` bound and VOUT is under 1.0 V. CI runs it beside
       signoff and prints signoff's clean slow_cold figure next to it.
     - ``tests/test_diode_short_vout.py`` in CI, and
       ``tests/test_faultcopy.py`` for the copy (a missing build or patch, a
       patch that does not apply, a failed layout).
   * - F11
     - The merged extraction kept Magic's capacitor of each p-well over the
       deep n-well (0.24 pF a p-well) while the pump bench added the kit's
       pw2dn junction of the same p-well.
     - medium
     - The merged extraction takes each p-well's area times Magic's
       coefficient off the capacitor between its body net and VOUT, and the
       plan counts only the p-well's tap ring there. The deep n-well's area
       capacitor to the substrate (3.25 pF on VOUT), counted twice in the
       same way beside the bench's ps2dn junction, is taken off VOUT to VSS.
     - ``tests/test_extract_wells.py``: hand calculations, a pair on two
       lines, less capacitance than the wells refused, a short that joins
       two body nets; ``tests/test_plan.py::test_pwell_term_by_hand``;
       ``tests/test_layout_sky130.py::test_wells_file_against_the_drawn_gds``
       holds the deep n-well's box against the GDS.
   * - F12
     - ``layout/plan.py``, ``models/integral.py`` and ``models/iv.py``
       imported one another.
     - low
     - The plan holds ``Wiring``; the models import the plan and the plan
       imports no model.
     - ``tests/test_plan.py::test_the_plan_imports_no_model``.
   * - F13
     - ``make run`` was silent for 162 s; a stopped build left a 255 MB
       temporary folder, and the built logs named it; README's DC check
       command failed outside the venv.
     - low
     - The build prints a line a step and ends with its folders and the
       model's VOUT at each corner; a stop signal removes the temporary
       folder; the built files name the final folder; README gives the
       venv's command, the run time and the size of ``build/``.
     - ``tests/test_build.py``: the step lines, the final folder named in
       text files and not in binary ones, and SIGTERM during Magic and
       SIGINT during ngspice leaving no temporary folder and the earlier
       build whole.
   * - F14
     - ``amplitude_v = 50``, ``frequency_hz = 1e15``, ``amplitude_v = 1e-9``
       and ``load_a = 10`` were accepted.
     - medium
     - Ranges with reasons (README): the UHF band, twice the amplitude under
       the diode's rating, 2N times the amplitude above ``wake_v``, and the
       load under what the least coupling capacitor moves.
     - ``tests/test_design.py``: each bound just inside and just past, the
       load bound against a hand calculation and with the least capacitor in
       either order.
   * - F15
     - ``doc/attempts_sky130.md`` gave settle estimates with wiring of 49.60,
       51.54 and 51.30 us and named no run.
     - low
     - Each estimate in the notes names the build that wrote it into the
       pump deck.
     - ``doc/attempts_sky130.md``, attempt 1 redrawn.

The comparator's layout
-----------------------

Drawing ``wake_comp`` on SKY130 (``discus_pump/layout/sky130_comp.py``) and
checking its matching from the GDS (``discus_pump/checks/matching.py``) found
these cases. Each is mended or listed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The first drawing ran Magic's full rules before writing the GDS. The
       rules leave Magic's output style at their own, so the GDS lost the
       resistor's implant (rpm), and LVS read the twelve xhigh_po segments as
       one res_generic_po.
     - high
     - The script writes the GDS first and runs the rules after.
     - signoff's LVS of ``wake_comp`` in every CI run, which names the
       resistor's kind.
   * - C2
     - With the substrate ring alone round rows some 130 um long, 62
       n-diffusions lay more than 15 um from a p-tap (LU.2).
     - medium
     - A substrate tap runs between each pair of rows outside the n-well,
       tied to the ring in metal 1. It lies inside the ring, so the ring still
       encloses the pair and the mirror.
     - ``tests/test_layout_comp.py``: the drawn cell has no error in Magic's
       full rules; signoff's DRC in every CI run.
   * - C3
     - An odd unit count a side can't share one centroid in a row of equal
       pitch.
     - medium
     - The generator draws it with B one pitch over the count right of A,
       and the matching check fails it.
     - ``tests/test_layout_comp.py::test_odd_pair_is_drawn_and_fails_the_centroid_item``
       (3 units a side) and the centroid order's offset for 1, 3 and 7 units.
   * - C4
     - A matched row of one unit has no pitch, so the matching check takes a
       shorted gate of the unit's size ten pitches away as its dummy.
     - low
     - Listed (``discus:check:matching-one-unit-row``); the proving design's
       rows hold 16 and 4 units.
     - ``tests/test_matching.py::test_far_dummy_of_a_single_unit_row``, a
       listed miss.
   * - C5
     - With the comparator's guard ring deleted, DRC passes, and LVS fails
       only because the row taps reach VSS through the ring (an untied
       substrate under nine NMOS units). A drawing that tied the row taps
       elsewhere would pass both.
     - medium
     - ``make check-matching`` requires one closed tap ring round every unit
       of the pair and the mirror, and CI runs it on the built layout.
     - The fault ``guard_ring_deleted`` (``tests/faults/guard_ring_deleted.patch``)
       in ``signoff/frontend_sky130.toml``, and
       ``tests/test_layout_comp.py::test_matching_command_fails_on_the_layout_without_its_guard_ring``.

The front end laid out whole
----------------------------

Placing both cells in ``frontend`` and running the ``noload`` bench on its
extraction found these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The specification's fast_hot corner puts 1.98 V of VDD across the
       comparator's 1.8 V devices, which the kit's documentation takes to
       1.95 V, so the device-voltage check misses there by 0.031 V whatever
       the comparator's sizes.
     - medium
     - Listed with its figure. A comparator whose devices on VDD are rated
       above 1.98 V is the way out; the corner is the specification's and is
       not changed.
     - The row ``device_voltage`` at fast_hot in every CI run, pending as
       ``frontend_sky130:spec:device_voltage`` and ``discus:check:noload``.
   * - E2
     - Magic's flat extraction of ``frontend`` names the multiplier's nets
       XP_m1 and so on, so the multiplier's wells file matched none of them,
       and taking the wells' capacitors off the extraction failed (0 fF
       between VOUT and m1).
     - medium
     - The front end's wells file renames each inner body net as the flat
       extraction names it; the ports keep their names.
     - ``tests/test_layout_frontend.py::test_front_end_wells_rename_the_inner_body_nets_only``
       and the merged extraction of every build.
   * - E3
     - Magic's ``lef write`` of the front end took 8 min and wrote 500 KB of
       pin and obstruction shapes, nearly all of them the MIM arrays'.
     - low
     - ``lef write -hide`` (one obstruction a layer, the pins on their
       labelled metal), 2 KB, run beside the extraction.
     - signoff's lef and rebuilt checks on ``views/sky130/frontend.lef``.
   * - E4
     - The noload bench joined the front end's ports by name while its deck
       joins them by place, so a cell with its ports in another order was
       recorded on the wrong nets and passed. A data file whose corners were
       no table ended in a traceback, and a precharge of NaN reached the deck.
     - high
     - The ports must come in the deck's order; the data file is refused in
       one line when its corners are no table or a precharge is not a finite
       number, and every node of the multiplier must have a precharge.
     - ``tests/test_noload.py``, written before the fix and failing on each
       case.
   * - E5
     - The build's stop test held the stop to 1.5 s, and on two loaded cores
       a stop took 2.2 s (the clean-clone CI of commit 55799a9 on two cores).
     - low
     - The test puts a stand-in for the tool on PATH that never ends by
       itself, so the build can end only by killing it; no bound in seconds
       is left.
     - ``tests/test_build.py::test_a_stopped_build_leaves_no_temporary_folder_and_keeps_the_earlier_build``.
