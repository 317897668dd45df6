* offset: trip points of wake_comp on slow ramps of VIN up and down around {vwake}
{%- import "benches/comp_measure.j2" as cm %}
* Rendered by discus_pump from templates/benches/offset.sp.j2; do not edit.
* VDD rises to {vdd} over {{ power_us }} us. VIN starts {{ span_mv }} mV below {vwake}, ramps to
* {{ span_mv }} mV above it in {{ ramp_us }} us from t = {{ start_us }} us, and back down in as long.
* At {{ rate }} mV/us a delay of 1 us moves each trip point by {{ rate }} mV; the two moves cancel in vos_mv.
Xdut vin vref wake vdd 0 wake_comp
Vdd vdd 0 PWL(0 0 {{ power_us }}u {vdd})
Vref vref 0 {vwake}
Vin vin 0 PWL(0 {vwake - {{ span }}} {{ start_us }}u {vwake - {{ span }}} {{ top_us }}u {vwake + {{ span }}} {{ down_us }}u {vwake - {{ span }}})
{{ cm.comp_csparams() }}
.tran {{ step_us }}u {{ down_us }}u 0 {{ step_us }}u
{{ cm.offset_control(up=start, top=top, down=down) }}
.end
