* iq: supply current of wake_comp with VIN 50 mV below and then 50 mV above {vwake}
{%- import "benches/comp_measure.j2" as cm %}
* Rendered by discus_pump from templates/benches/iq.sp.j2; do not edit.
* VDD rises to {vdd} over {{ power_us }} us. VIN steps from {vwake} - 50 mV to {vwake} + 50 mV
* at t = {{ low_us }} us; idd_na is the mean over the last {{ window_us }} us before each step and the end.
Xdut vin vref wake vdd 0 wake_comp
Vdd vdd 0 PWL(0 0 {{ power_us }}u {vdd})
Vref vref 0 {vwake}
Vin vin 0 PWL(0 {vwake - 0.05} {{ low_us }}u {vwake - 0.05} {{ step_end_us }}u {vwake + 0.05})
{{ cm.comp_csparams() }}
.tran {{ step_us }}u {{ high_us }}u 0 {{ step_us }}u
{{ cm.iq_control(low=low, high=high, window=window) }}
.end
