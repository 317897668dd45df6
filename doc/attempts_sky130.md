# Attempts on the SKY130 rows

The SKY130 multiplier misses the vout_dc row at slow_cold and the settle row at
every corner. Each attempt on these rows is recorded here with the change it
made, the figure it reached and why it fell short. A row may be called out of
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

With the bench at 30 us, tt read vout = 1.1761 V with drift 0.67 %, under the
1 % drift bound, while the same design reads 1.2303 V at 100 us: the start-up
tail has a time constant of about 16 us, so a 30 us run passes the drift row
4 % short of the final value. The bench therefore runs 100 us
(`PUMP_TSTOP_US` in `discus_pump/cli.py`). The 30 us figures came from
`signoff sim ... pump --corner tt --schematic` on a 30 us rendering of the same
deck, in a scratch copy of the project; that deck is not committed.

### Why settle falls short

The start-up charges every coupling and storage capacitor (about 200 pF in
all) to its stage voltage from a pump current of a few microamps above the
2 uA load; at 20 pF a capacitor the tail is about 16 us. Settling within 5 us
needs far less capacitance, which costs amplitude (V_a' = V_a*C/(C + C_par +
C_diode)) and output: the first looks of the architecture (section 2) give
0.81 V at 20 us with 5 pF. The next attempts search C_couple and C_store apart
and the diode width, as the sizing will.
