* frontend: the Dickson multiplier feeding the wake-up comparator
* Rendered by discus_pump from templates/cells/sky130/frontend.spice.j2; do not edit.
* The multiplier's output is the comparator's input; WAKE is high while VOUT is above VREF.
.subckt frontend RF VOUT VREF WAKE VDD VSS
XP RF VOUT VSS dickson
XC VOUT VREF WAKE VDD VSS wake_comp
.ends frontend
