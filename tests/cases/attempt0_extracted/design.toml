# Attempt 0 as laid out: the proving design of commit 72d064c, whose whole
# signoff run gave values.csv beside this file (pump.vout after extraction).

kit = "sky130"
frequency_hz = 900e6
amplitude_v = 0.5
source_ohm = 50.0
load_a = 2e-6
stages = [5, 5]
wake_v = 0.8

[dickson]
# Diode: nfet_01v8_lvt, one device of `fingers` gate fingers of unit_w_um each.
unit_w_um = 8.0
l_um = 0.15
fingers = 50
# "gate": each diode in its own isolated p-well over deep n-well, body tied to
# its gate and drain (removes the body effect); "vss": body on the substrate.
body_tie = "gate"
# cap_mim_m3_1 arrays of square units; one unit of 30 um x 30 um is about 1.82 pF
# (2 fF/um2 area, 0.19 fF/um perimeter, the kit's Magic generator figures).
couple_unit_um = 30.0
couple_units = 11
store_unit_um = 30.0
store_units = 11
