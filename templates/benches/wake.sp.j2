* wake: the flag of wake_comp at {vwake} + {dvwake} and at {vwake} - {dvwake}, each reached from 100 mV on the far side
{%- import "benches/comp_measure.j2" as cm %}
* Rendered by discus_pump from templates/benches/wake.sp.j2; do not edit.
* VDD rises to {vdd} over {{ power_us }} us, with VIN at {vwake} - 100 mV. VIN ramps in {{ ramp_us }} us to
* {vwake} + {dvwake}, held {{ hold_us }} us; to {vwake} + 100 mV, held {{ hold_us }} us; to {vwake} - {dvwake},
* held {{ hold_us }} us. The longest delay_us of the {{ delay_run }} was {{ delay_us }} us.
Xdut vin vref wake vdd 0 wake_comp
Vdd vdd 0 PWL(0 0 {{ power_us }}u {vdd})
Vref vref 0 {vwake}
Vin vin 0 PWL(0 {vwake - 0.1} {{ t1_us }}u {vwake - 0.1} {{ rise_us }}u {vwake + dvwake} {{ above_us }}u {vwake + dvwake}
+ {{ t2_us }}u {vwake + 0.1} {{ t3_us }}u {vwake + 0.1} {{ fall_us }}u {vwake - dvwake} {{ below_us }}u {vwake - dvwake})
{{ cm.comp_csparams() }}
.tran {{ step_us }}u {{ below_us }}u 0 {{ step_us }}u
{{ cm.wake_control(ramp=ramp, rise=rise, above=above, fall=fall, below=below, window=window) }}
.end
