* dickson: {{ n }}-stage Dickson multiplier of diode-connected sg13_lv_nmos
* Rendered by discus_pump from templates/cells/sg13g2/dickson.spice.j2; do not edit.
* Stage k: diode DkA from the previous stage's output (VSS for k = 1) to the
* middle node mk, diode DkB from mk to the stage output (VOUT for k = {{ n }}),
* coupling capacitor CCk from RF to mk, storage capacitor CSk from the output to VSS.
* Diode: drain = gate = anode, source = cathode; one device of its stage's fingers,
* whose source and drain diffusion the kit's subcircuit works out from ng.
{%- if body_tie == "gate" %}
* Body tie "gate": every diode but D1A sits in its own isolbox (an isolated p-well
* over nBuLay), the p-well tied to the anode; the layout ties each isolbox's ring to
* VOUT. The isolboxes' junctions are the bench's, as the netlist holds no well.
{%- else %}
* Body tie "vss": every diode's body is the substrate, VSS.
{%- endif %}
* cap_cmim: first pin the top plate (TopMetal1), second the bottom plate (Metal5).
.subckt dickson RF VOUT VSS
{%- for s in stages_list %}
XD{{ s.k }}A {{ s.prev }} {{ s.prev }} {{ s.mid }} {{ s.body_a }} sg13_lv_nmos w={{ s.w }}u l={{ s.l }}u ng={{ s.fingers }} m=1
XD{{ s.k }}B {{ s.mid }} {{ s.mid }} {{ s.out }} {{ s.body_b }} sg13_lv_nmos w={{ s.w }}u l={{ s.l }}u ng={{ s.fingers }} m=1
XCC{{ s.k }} {{ s.mid }} RF cap_cmim w={{ cc_unit }}u l={{ cc_unit }}u m={{ s.cc_units }}
XCS{{ s.k }} {{ s.out }} VSS cap_cmim w={{ cs_unit }}u l={{ cs_unit }}u m={{ s.cs_units }}
{%- endfor %}
.ends dickson
