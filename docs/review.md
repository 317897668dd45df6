# Review table

One row for each finding of the design review of the plan, naming the test or
run that covers it, or saying plainly that nothing covers it yet and which
part of the order of work will.

| id | finding | covered by |
|---|---|---|
| O1 | nothing unmet could be listed | `signoff/pending`, a narrowed copy of the locked list; `.ci/run` prints it, and `signoff run` (lock check) compares it with the lock on every CI run |
| O2 | sizing could not see what sets C | not covered yet: the integral model and the sizing (order of work, steps 5 and 6) |
| O3 / L2 | settling judged on an unsettled output | `tests/test_pump_bench.py`: an RC step gives t = tau*ln 10, the same step cut at 2 tau is refused (no t_settle_us), drift just above and just below 1 %; the bench runs 100 us because a 30 us run passed the drift bound 4 % short of final (`docs/attempts_sky130.md`) |
| O4 | results table built before its run | not covered yet: `make table` (step 6) |
| O5 | Bessel oracle off by 2 in stage count | not covered yet: the integral model's test (step 5) |
| L1 | the kit's LVS run could not fail | not covered yet: `make lvs-kit` on SG13G2 (step 9) |
| L3 | no load overstresses the comparator | not covered yet: the `noload` bench and its check (step 4); `discus:check:noload` stands in `signoff/pending` |
| L4 | hysteresis with mismatch could hide a wrong flag | not covered yet: the `wake` bench and the mismatch rows (step 2) |
| L5 / B5 | the pair-eighth fault could be missed or crash | not covered yet: the comparator and its fault (step 2) |
| B1 | extracted pump netlists 20 to 50 times slower | not covered yet: the merged extraction and one timed run (step 1, still open) |
| B2 | CI could not close in 60 minutes on two cores | partly: the CI run of this commit took 7 s (nothing is simulated yet); `docs/budget.md` comes with the first timed pump run |
| B3 | sizing would need transients in every build | not covered yet: the model-only sizing (step 6) |
| B4 | order-of-work steps were several issues each | the issues follow the order of work one step at a time |
| B6 | the efficiency test could miss a factor of 2 | `tests/test_pump_bench.py`: P_RF into 8.3 kohm beside 2 pF (about a hundred times more reactive power) within 1 % of V^2/2R, and a window of 100.25 periods shown to miss |
| — | the multiplier tends to 2N·V_RF with ideal parts | `tests/test_ideal_limit.py`, N = 1 to 5, on the rendered netlist |
