# The kit's nBuLay-to-substrate junction in ngspice

Each isolbox of the SG13G2 pump has its nBuLay and n-well ring on VOUT, so its
`ddnwpsub` junction (from `diodes.lib` of the kit's ngspice models) sits
reverse-biased between VSS and VOUT. We swept one isolbox of the planned size
(10.09 x 11.88 um) at tt and 27 C with `python3 studies/sg13g2_ddnwpsub/run.py`:

| reverse bias (V) | current (A) |
|---|---|
| 0.25 | 2.2e-11 |
| 0.50 | 1.1e-7 |
| 0.75 | 1.8e-5 |
| 1.00 | 3.7e-4 |
| 1.50 | 2.2e+2 |
| 2.00 | 5.5e+10 |

The current rises by about a decade every 60 mV of reverse bias, which no
reverse-biased junction does. Leaving out one of its four diodes at a time
changes the figures only a little, so each of them carries such a current. With
the nine junctions in the pump bench, a schematic cold start at tt reads VOUT
0.67 V after 3 us against 2.21 V without them (Gear). The junction's corner
diode (`doutcapcorner`, area 1e-10) also stops Gear's time step at 28 ns.

The pump bench therefore adds only `dpwdnw`, the p-well to nBuLay junction of
each isolbox, and leaves `ddnwpsub` out. Its capacitance on VOUT is left out of
the bench and of the model alike: at zero bias it is 34.7 fF a box by the model card (0.31 pF for nine boxes, beside 2 pF of storage and 2 pF of cload on VOUT). This stays listed in `signoff/pending` until
the kit's model is usable.
