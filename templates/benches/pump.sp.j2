* pump: cold start of the {{ n }}-stage Dickson multiplier, sine of {vrf} at {frf} on RF, {iload} and {cload} on VOUT
{%- import "benches/pump_measure.j2" as pm %}
* Rendered by discus_pump from templates/benches/pump.sp.j2; do not edit.
* signoff supplies .param frf vrf iload cload vwake dvwake vdd, the models, the
* temperature and the dickson netlist; this deck takes its conditions from those params.
* Cold start: uic, every node at 0 V. The RF source sits straight on the RF pin.
* The sink draws {iload} from VOUT and fades to zero below 10 mV, so it cannot pull
* VOUT below VSS. Vsink is its ammeter, in series.
* Run: {{ tstop_us }} us, time step at most 1/{{ steps_per_period }} of an RF period.
{%- if estimates %}
* The run is four times the longest settle estimate (integral model, eq. 12 tail), at least 100 us:
{%- for line in estimates %}
*   {{ line }}
{%- endfor %}
{%- endif %}
* Figures (templates/benches/pump_measure.j2): vout, drift_pct, t_settle_us, eta_pct,
* and vout_prev, p_rf_uw, p_dc_uw; averages over the last {{ periods }} RF periods,
* drift_pct against the {{ periods }} periods ending {{ drift_us }} us earlier.
Xdut RF VOUT 0 dickson
Vrf RF 0 SIN(0 {vrf} {frf})
Vsink VOUT vsink 0
Bsink vsink 0 I = {iload} * min(max(v(VOUT) / 0.01, 0), 1)
Cload VOUT 0 {cload}
{{ pm.pump_csparams() }}
* Gear integration: with the well junctions added, a trapezoidal run's vout moved by
* 1.3 % when the time step was cut by four (fast_hot, 10 us, studies/pump_integration),
* and Gear's by 0.02 %. Gear's own damping adds to p_rf_uw (49 uW at this step, 24 uW
* at a quarter of it), so eta_pct reads low.
* rshunt: a 1 Tohm shunt on every node. Without it the slow_cold run of attempt 1's
* extraction stopped at 0.77 us on a time step too small at a diode's internal source
* node; with it the tt run moved by 5 uV (studies/pump_shunt).
.option method=gear rshunt=1e12
.tran {1 / ({{ steps_per_period }} * frf)} {{ tstop_us }}u 0 {1 / ({{ steps_per_period }} * frf)} uic
{{ pm.pump_control(tstop_us=tstop_us, periods=periods, drift_us=drift_us, drift_max=drift_max, out="vout", rf="rf", rf_source="vrf", sink_source="vsink") }}
.end
