* wakeup: the front end's flag with RF off, with RF on at {vwake} - {dvwake} and {vwake} + {dvwake}, and after RF stops
{%- import "benches/comp_measure.j2" as cm %}
* Rendered by discus_pump from templates/benches/wakeup.sp.j2; do not edit.
* signoff supplies .param frf vrf iload cload vwake dvwake vdd, the models, the temperature
* and the frontend netlist; discus_pump.wellbench adds the pump's well junctions.
* Cold start (uic). VDD rises to {vdd} over {{ power_us }} us, VREF sits at {vwake}, RF is off
* and the flag must stay low until {{ quiet_us }} us. Then RF runs at {vrf} and {frf}, and a
* shunt clamp holds VOUT at {vwake} - {dvwake} until {{ below_us }} us and at {vwake} + {dvwake}
* until {{ above_us }} us. Then RF and the clamp stop, and a sink of ten times {iload} pulls
* VOUT down until {{ off_us }} us. Each flag is judged over the last {{ window_us }} us of its
* phase. The later phases are held {{ holds }} us, each longer than the comparator's
* slow-cold delay, and the one that raises the flag longer than its delay at any corner
* ({{ delay_note }}).
* The clamp and the sink are bench elements. The clamp acts as a source behind {{ clamp_ohm }} ohm,
* switched in and out with RF over {{ edge_us }} us (a switch element stopped the run on a time step
* too small when it opened), so the pump's current offsets VOUT by a millivolt or so, and RF
* still reaches VOUT through the upper p-wells' junctions and the diodes.
Xdut RF VOUT VREF WAKE VDD 0 frontend
Vdd VDD 0 PWL(0 0 {{ power_us }}u {vdd})
Vref VREF 0 {vwake}
Vrfon rfon 0 PWL(0 0 {{ quiet_us }}u 0 {{ quiet_on_us }}u 1 {{ above_us }}u 1 {{ above_off_us }}u 0)
Brf RF 0 V = v(rfon) * {vrf} * sin(2 * pi * {frf} * (time - {{ quiet_us }}u))
Vset vset 0 PWL(0 {vwake - dvwake} {{ below_us }}u {vwake - dvwake} {{ below_step_us }}u {vwake + dvwake})
Bclamp VOUT 0 I = v(rfon) * (v(VOUT) - v(vset)) / {{ clamp_ohm }}
Vsinkon sinkon 0 PWL(0 0 {{ above_us }}u 0 {{ above_off_us }}u 1)
Bsink VOUT 0 I = 10 * {iload} * v(sinkon) * min(max(v(VOUT) / 0.01, 0), 1)
Cload VOUT 0 {cload}
{{ cm.comp_csparams() }}
.option method=gear rshunt=1e12
.tran {1 / ({{ steps_per_period }} * frf)} {{ off_us }}u 0 {1 / ({{ steps_per_period }} * frf)} uic
{{ cm.wakeup_control(quiet=quiet_us ~ "u", below=below_us ~ "u", above=above_us ~ "u", off=off_us ~ "u", window=window_us ~ "u") }}
.end
