* dickson: {{ n }}-stage Dickson multiplier of diode-connected nfet_01v8_lvt
* Rendered by discus_pump from templates/cells/sky130/dickson.spice.j2; do not edit.
* Stage k: diode DkA from the previous stage's output (VSS for k = 1) to the
* middle node mk, diode DkB from mk to the stage output (VOUT for k = {{ n }}),
* coupling capacitor CCk from RF to mk, storage capacitor CSk from the output to VSS.
* Diode: drain = gate = anode, source = cathode. Each finger carries the source and
* drain diffusion that the layout draws, so its junctions are in the schematic too.
{%- if body_tie == "gate" %}
* Body tie "gate": each diode sits in its own isolated p-well over deep n-well,
* the p-well tied to the anode; the deep n-well is tied to VOUT in the layout.
{%- else %}
* Body tie "vss": every diode's body is the substrate, VSS.
{%- endif %}
{%- if not uniform %}
* Sized by stage: each stage's diodes have their own length and finger count, and
* its capacitors their own unit counts.
{%- endif %}
* MIM capacitors: first pin the top plate (capm), second the bottom plate (met3).
.subckt dickson RF VOUT VSS
{%- for s in stages_list %}
XD{{ s.k }}A {{ s.prev }} {{ s.prev }} {{ s.mid }} {{ s.body_a }} sky130_fd_pr__nfet_01v8_lvt L={{ s.l }} W={{ w }} nf=1 m={{ s.fingers }} {{ s.diffusion }}
XD{{ s.k }}B {{ s.mid }} {{ s.mid }} {{ s.out }} {{ s.body_b }} sky130_fd_pr__nfet_01v8_lvt L={{ s.l }} W={{ w }} nf=1 m={{ s.fingers }} {{ s.diffusion }}
XCC{{ s.k }} {{ s.mid }} RF sky130_fd_pr__cap_mim_m3_1 W={{ cc_unit }} L={{ cc_unit }} m={{ s.cc_units }}
XCS{{ s.k }} {{ s.out }} VSS sky130_fd_pr__cap_mim_m3_1 W={{ cs_unit }} L={{ cs_unit }} m={{ s.cs_units }}
{%- endfor %}
.ends dickson
