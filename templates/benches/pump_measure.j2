{#- The measurement block of the pump bench, shared by templates/benches/pump.sp.j2
    and by the decks of tests/test_pump_bench.py. Nothing in it knows the multiplier.

    pump_csparams(): netlist lines that hand the carrier frequency {frf} to the control script.
    pump_control(...): the whole .control block: saves, the transient run, the figures.

    Windows: "late" is the last `periods` RF periods of the run, ending at tstop;
    "early" is as many periods ending drift_us earlier. Every average is a trapezoidal
    integral over the simulator's own time points, cut at the window edges with the
    integrand interpolated linearly, divided by the window length.
    Figures, printed as "name = number":
      vout        mean of v(out) over the late window, V
      vout_prev   mean of v(out) over the early window, V
      drift_pct   |vout - vout_prev| / vout * 100
      t_settle_us last time v(out) is outside vout +- 10 %, interpolated to the band edge, us;
                  refused (not printed, the reason echoed) when drift_pct exceeds drift_max
      p_rf_uw     mean power that rf_source delivers into the rf node over the late window, uW
      p_dc_uw     mean of v(out) * i(sink_source) over the late window, uW
      eta_pct     p_dc_uw / p_rf_uw * 100; refused when p_rf_uw is not positive
    rf_source has its + terminal on the rf node and - on ground; sink_source is the
    zero-volt source in series with the load sink, its + terminal on the out node. -#}

{%- macro pump_csparams() -%}
.csparam pm_frf = {frf}
{%- endmacro %}

{#- The running integral of the three integrands at time `x`, into pm_v_NAME, pm_r_NAME, pm_d_NAME. -#}
{%- macro _edge(name, x) %}
let pm_k = vecmax((pm_t le {{ x }}) * pm_idx)
if pm_k gt pm_n - 2
  let pm_k = pm_n - 2
end
let pm_d = {{ x }} - pm_t[pm_k]
let pm_u = pm_d / (pm_t[pm_k + 1] - pm_t[pm_k])
{%- for q in ("v", "r", "d") %}
let pm_{{ q }}_{{ name }} = pm_i{{ q }}[pm_k] + pm_d * (2 * pm_f{{ q }}[pm_k] + pm_u * (pm_f{{ q }}[pm_k + 1] - pm_f{{ q }}[pm_k])) / 2
{%- endfor %}
{%- endmacro %}

{%- macro pump_control(tstop_us, periods=100, drift_us=2, drift_max=1, out="vout", rf="rf", rf_source="vrf", sink_source="vsink") -%}
.control
set num_threads=1
save v({{ out }}) v({{ rf }}) i({{ rf_source }}) i({{ sink_source }})
run
* -- pump measurement block (templates/benches/pump_measure.j2) --
let pm_t = time
let pm_n = length(pm_t)
let pm_idx = vector(pm_n)
let pm_tper = 1 / pm_frf
let pm_b1 = {{ tstop_us }}e-6
let pm_a1 = pm_b1 - {{ periods }} * pm_tper
let pm_b0 = pm_b1 - {{ drift_us }}e-6
let pm_a0 = pm_b0 - {{ periods }} * pm_tper
let pm_fv = v({{ out }})
let pm_fr = -v({{ rf }}) * i({{ rf_source }})
let pm_fd = v({{ out }}) * i({{ sink_source }})
let pm_iv = integ(pm_fv)
let pm_ir = integ(pm_fr)
let pm_id = integ(pm_fd)
{{- _edge("a1", "pm_a1") }}
{{- _edge("b1", "pm_b1") }}
{{- _edge("a0", "pm_a0") }}
{{- _edge("b0", "pm_b0") }}
let pm_vout = (pm_v_b1 - pm_v_a1) / (pm_b1 - pm_a1)
let pm_vprev = (pm_v_b0 - pm_v_a0) / (pm_b0 - pm_a0)
let pm_prf = (pm_r_b1 - pm_r_a1) / (pm_b1 - pm_a1)
let pm_pdc = (pm_d_b1 - pm_d_a1) / (pm_b1 - pm_a1)
let pm_ok = 1
let pm_drift = 0
let pm_ts = 0
if pm_vout gt 0
  let pm_drift = 100 * abs(pm_vout - pm_vprev) / pm_vout
  let pm_band = 0.1 * pm_vout
  let pm_out = abs(pm_fv - pm_vout) gt pm_band
  let pm_k = vecmax(pm_out * pm_idx)
  if pm_out[pm_k] gt 0
    let pm_ts = pm_t[pm_k]
    if pm_k lt pm_n - 1
      let pm_lvl = pm_vout + pm_band
      if pm_fv[pm_k] lt pm_vout
        let pm_lvl = pm_vout - pm_band
      end
      let pm_ts = pm_t[pm_k] + (pm_lvl - pm_fv[pm_k]) / (pm_fv[pm_k + 1] - pm_fv[pm_k]) * (pm_t[pm_k + 1] - pm_t[pm_k])
    end
  end
else
  let pm_ok = 0
end
set pm_plot = $curplot
setplot new
let vout = {$pm_plot}.pm_vout
let vout_prev = {$pm_plot}.pm_vprev
let p_rf_uw = 1e6 * {$pm_plot}.pm_prf
let p_dc_uw = 1e6 * {$pm_plot}.pm_pdc
print vout
print vout_prev
print p_rf_uw
print p_dc_uw
let pm_ok = {$pm_plot}.pm_ok
let pm_ts = {$pm_plot}.pm_ts
if pm_ok gt 0
  let drift_pct = {$pm_plot}.pm_drift
  print drift_pct
  if drift_pct gt {{ drift_max }}
    echo "t_settle_us: not measured, drift_pct = $&drift_pct exceeds {{ drift_max }}, the run has not settled"
  else
    let t_settle_us = 1e6 * pm_ts
    print t_settle_us
  end
else
  echo "drift_pct: not measured, vout = $&vout is not positive"
  echo "t_settle_us: not measured, vout = $&vout is not positive"
end
if p_rf_uw gt 0
  let eta_pct = 100 * p_dc_uw / p_rf_uw
  print eta_pct
else
  echo "eta_pct: not measured, p_rf_uw = $&p_rf_uw is not positive"
end
.endc
{%- endmacro %}
