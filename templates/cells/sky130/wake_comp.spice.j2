* wake_comp: continuous-time comparator, WAKE high while VIN is above VREF
* Rendered by discus_pump from templates/cells/sky130/wake_comp.spice.j2; do not edit.
* The input pair is the native 5 V nfet_05v0_nvt, so its gates stand the multiplier's
* no-load output. Every other device sees no more than VDD.
* Matched devices are written one instance a unit, never with m=, because the kit
* draws one mismatch sample an instance and m= would give every unit the same one.
.subckt wake_comp VIN VREF WAKE VDD VSS

* BIAS
* Beta multiplier in weak inversion, I = n VT ln({{ ref_ratio }}) / R, made from VDD alone.
{%- for k in range(1, bias.units + 1) %}
XMN{{ k }} vn vn VSS VSS sky130_fd_pr__nfet_01v8 W={{ bias.w }} L={{ bias.l }}
{%- endfor %}
{%- for k in range(1, bias.units * ref_ratio + 1) %}
XMK{{ k }} vp vn r0 VSS sky130_fd_pr__nfet_01v8 W={{ bias.w }} L={{ bias.l }}
{%- endfor %}
{%- for k in range(resistor_segments) %}
XR{{ k + 1 }} r{{ k }} {{ "VSS" if loop.last else "r" ~ (k + 1) }} VSS sky130_fd_pr__res_xhigh_po W={{ resistor_w }} L={{ resistor_l }}
{%- endfor %}
XMP1 vp vp VDD VDD sky130_fd_pr__pfet_01v8 W={{ reference_pmos.w }} L={{ reference_pmos.l }}
XMP2 vn vp VDD VDD sky130_fd_pr__pfet_01v8 W={{ reference_pmos.w }} L={{ reference_pmos.l }}

* START-UP
* While the reference is off, the PMOS chain holds x high and the native MS1 draws
* current from vp into vn. Once vn is up, MS2 holds x low, and MS1 stays off with its
* gate below its source.
XMS1 vp x vn VSS sky130_fd_pr__nfet_05v0_nvt W={{ startup_native.w }} L={{ startup_native.l }}
XMS2 x vn VSS VSS sky130_fd_pr__nfet_01v8 W={{ bias.w }} L={{ bias.l }}
{%- for k in range(1, startup_pmos.units + 1) %}
XMU{{ k }} {{ "x" if loop.last else "u" ~ k }} {{ "x" if loop.last else "u" ~ k }} {{ "VDD" if loop.first else "u" ~ (k - 1) }} VDD sky130_fd_pr__pfet_01v8 W={{ startup_pmos.w }} L={{ startup_pmos.l }}
{%- endfor %}

* INPUT STAGE
{%- for k in range(1, tail_units + 1) %}
XMT{{ k }} tail vn VSS VSS sky130_fd_pr__nfet_01v8 W={{ bias.w }} L={{ bias.l }}
{%- endfor %}
{%- for k in range(1, pair.units + 1) %}
XMA{{ k }} da VIN tail VSS sky130_fd_pr__nfet_05v0_nvt W={{ pair.w }} L={{ pair.l }}
XMB{{ k }} db VREF tail VSS sky130_fd_pr__nfet_05v0_nvt W={{ pair.w }} L={{ pair.l }}
{%- endfor %}
* The mirror's diode is on the VIN side, so db rises with VIN.
{%- for k in range(1, mirror.units + 1) %}
XMLA{{ k }} da da VDD VDD sky130_fd_pr__pfet_01v8_lvt W={{ mirror.w }} L={{ mirror.l }}
XMLB{{ k }} db da VDD VDD sky130_fd_pr__pfet_01v8_lvt W={{ mirror.w }} L={{ mirror.l }}
{%- endfor %}

* GAIN STAGE
* The PMOS runs at the mirror's current density, so the input stage trips with db at
* the mirror's own gate voltage.
{%- for k in range(1, stage2_units + 1) %}
XMG{{ k }} o2 db VDD VDD sky130_fd_pr__pfet_01v8_lvt W={{ mirror.w }} L={{ mirror.l }}
{%- endfor %}
{%- for k in range(1, sink_units + 1) %}
XMH{{ k }} o2 vn VSS VSS sky130_fd_pr__nfet_01v8 W={{ bias.w }} L={{ bias.l }}
{%- endfor %}

* OUTPUT
XMON WAKE o2 VSS VSS sky130_fd_pr__nfet_01v8 W={{ output_nmos.w }} L={{ output_nmos.l }}
XMOP WAKE o2 VDD VDD sky130_fd_pr__pfet_01v8 W={{ output_pmos.w }} L={{ output_pmos.l }}
.ends wake_comp
