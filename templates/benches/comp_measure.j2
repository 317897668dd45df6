{#- The measurement blocks of the comparator benches (offset, iq, wake), shared by their
    decks and by the decks of tests/test_comp_bench.py. Nothing in them knows the comparator:
    they read v(vin), v(wake) and the supply source's current.

    comp_csparams(): netlist lines that hand {vdd} and {vwake} to the control script.
    A crossing is where v(wake) passes vdd/2, interpolated linearly between time points.
    A crossing is only taken where v(wake) starts the window on the other side of vdd/2.

    offset_control(up, top, down): vin ramps up from t = up to t = top and back down until t = down (s).
      vos_mv   mean of the input at the rising and at the falling crossing, less vwake, mV
      hyst_mv  input at the rising crossing less that at the falling one, mV
    iq_control(low, high, window): vin below vwake until t = low, above it until t = high (s).
      idd_na   mean current out of the supply over the last `window` seconds of each part,
               printed twice: first with vin below vwake, then above it
      A flag that is not low in the first window, or not high in the second, is an error.
    wakeup_control(quiet, below, above, off, window): the front end's phases end at t = quiet
      (RF off), below (RF on, VOUT clamped at vwake - dvwake), above (clamped at vwake + dvwake)
      and off (RF off, VOUT pulled down).
      wake_quiet     1 when v(wake) stays below 0.1 vdd from the start to `quiet`
      wake_rf_below  1 when v(wake) stays below 0.1 vdd over the last `window` seconds before `below`
      wake_rf_above  1 when v(wake) stays above 0.9 vdd over the last `window` seconds before `above`
      wake_off       1 when v(wake) stays below 0.1 vdd over the last `window` seconds before `off`
    wake_control(ramp, rise, above, fall, below, window): vin ramps for `ramp` seconds to reach
      vwake + dvwake at t = rise and is held there until t = above; it ramps to reach vwake - dvwake
      at t = fall and is held until t = below.
      correct_above  1 when v(wake) stays above 0.9 vdd over the last `window` seconds before `above`
      correct_below  1 when v(wake) stays below 0.1 vdd over the last `window` seconds before `below`
      delay_us       the later of the two crossings, each counted from the end of its ramp, us -#}

{%- macro comp_csparams() -%}
.csparam cm_vdd = {vdd}
.csparam cm_vwake = {vwake}
{%- endmacro %}

{#- The first crossing of v(wake) through vdd/2 in the window [a, b], upwards when `rising`:
    sets cm_ok_NAME (1 or 0), cm_t_NAME (s) and cm_v_NAME (v(vin) there, V). -#}
{%- macro _crossing(name, a, b, rising) %}
let cm_in = (cm_t ge {{ a }}) * (cm_t le {{ b }})
let cm_hit = cm_in * (cm_w {{ "gt" if rising else "lt" }} cm_half)
let cm_k0 = vecmin(cm_in * cm_idx + (1 - cm_in) * cm_n)
let cm_k = vecmin(cm_hit * cm_idx + (1 - cm_hit) * cm_n)
let cm_ok_{{ name }} = 0
let cm_t_{{ name }} = 0
let cm_v_{{ name }} = 0
if cm_k lt cm_n
  if cm_k gt cm_k0
    let cm_u = (cm_half - cm_w[cm_k - 1]) / (cm_w[cm_k] - cm_w[cm_k - 1])
    let cm_t_{{ name }} = cm_t[cm_k - 1] + cm_u * (cm_t[cm_k] - cm_t[cm_k - 1])
    let cm_v_{{ name }} = cm_vin[cm_k - 1] + cm_u * (cm_vin[cm_k] - cm_vin[cm_k - 1])
    let cm_ok_{{ name }} = 1
  end
end
{%- endmacro %}

{%- macro _setup() %}
let cm_t = time
let cm_n = length(cm_t)
let cm_idx = vector(cm_n)
let cm_w = v(wake)
let cm_vin = v(vin)
let cm_half = cm_vdd / 2
{%- endmacro %}

{#- Every figure is printed from a plot of its own, so that no vector of the run shares its name. -#}
{%- macro _results() %}
set cm_plot = $curplot
setplot new
{%- endmacro %}

{%- macro offset_control(up, top, down) -%}
.control
set num_threads=1
save v(vin) v(wake)
run
* -- offset measurement block (templates/benches/comp_measure.j2) --
{{- _setup() }}
{{- _crossing("up", up, top, true) }}
{{- _crossing("down", top, down, false) }}
{{- _results() }}
let cm_ok = {$cm_plot}.cm_ok_up * {$cm_plot}.cm_ok_down
if cm_ok gt 0
  let vos_mv = 1000 * (({$cm_plot}.cm_v_up + {$cm_plot}.cm_v_down) / 2 - {$cm_plot}.cm_vwake)
  let hyst_mv = 1000 * ({$cm_plot}.cm_v_up - {$cm_plot}.cm_v_down)
  print vos_mv
  print hyst_mv
else
  let cm_up = {$cm_plot}.cm_ok_up
  let cm_down = {$cm_plot}.cm_ok_down
  echo "vos_mv: not measured, a crossing of vdd/2 was found on the rising ramp $&cm_up and on the falling ramp $&cm_down (1 found, 0 none)"
  echo "hyst_mv: not measured"
end
.endc
{%- endmacro %}

{%- macro iq_control(low, high, window, supply="vdd") -%}
.control
set num_threads=1
save v(vin) v(wake) i({{ supply }})
run
* -- supply current block (templates/benches/comp_measure.j2) --
meas tran cm_i_low avg i({{ supply }}) from={{ low }}-{{ window }} to={{ low }}
meas tran cm_i_high avg i({{ supply }}) from={{ high }}-{{ window }} to={{ high }}
meas tran cm_w_low max v(wake) from={{ low }}-{{ window }} to={{ low }}
meas tran cm_w_high min v(wake) from={{ high }}-{{ window }} to={{ high }}
let cm_half = cm_vdd / 2
let cm_bad_low = cm_w_low gt cm_half
let cm_bad_high = cm_w_high lt cm_half
{{- _results() }}
let idd_na = -1e9 * {$cm_plot}.cm_i_low
print idd_na
let idd_na = -1e9 * {$cm_plot}.cm_i_high
print idd_na
let cm_bad_low = {$cm_plot}.cm_bad_low
let cm_bad_high = {$cm_plot}.cm_bad_high
if cm_bad_low gt 0
  echo "Error: iq: the flag is not low with vin below vwake, so idd_na is not read with the flag low"
end
if cm_bad_high gt 0
  echo "Error: iq: the flag is not high with vin above vwake, so idd_na is not read with the flag high"
end
.endc
{%- endmacro %}

{%- macro wake_control(ramp, rise, above, fall, below, window) -%}
.control
set num_threads=1
save v(vin) v(wake)
run
* -- wake measurement block (templates/benches/comp_measure.j2) --
{{- _setup() }}
meas tran cm_w_above min v(wake) from={{ above }}-{{ window }} to={{ above }}
meas tran cm_w_below max v(wake) from={{ below }}-{{ window }} to={{ below }}
{{- _crossing("rise", rise ~ "-" ~ ramp, above, true) }}
{{- _crossing("fall", fall ~ "-" ~ ramp, below, false) }}
{{- _results() }}
let correct_above = {$cm_plot}.cm_w_above gt 0.9 * {$cm_plot}.cm_vdd
let correct_below = {$cm_plot}.cm_w_below lt 0.1 * {$cm_plot}.cm_vdd
print correct_above
print correct_below
let cm_ok = {$cm_plot}.cm_ok_rise * {$cm_plot}.cm_ok_fall
if cm_ok gt 0
  let cm_rise = {$cm_plot}.cm_t_rise - {{ rise }}
  let cm_fall = {$cm_plot}.cm_t_fall - {{ fall }}
  let delay_us = 1e6 * cm_rise
  if cm_fall gt cm_rise
    let delay_us = 1e6 * cm_fall
  end
  print delay_us
else
  echo "delay_us: not measured, the flag did not cross vdd/2 after each ramp"
end
.endc
{%- endmacro %}


{%- macro wakeup_control(quiet, below, above, off, window) -%}
.control
set num_threads=1
save v(wake) v(vout)
run
* -- wakeup measurement block (templates/benches/comp_measure.j2) --
meas tran cm_w_quiet max v(wake) from=0 to={{ quiet }}
meas tran cm_w_below max v(wake) from={{ below }}-{{ window }} to={{ below }}
meas tran cm_w_above min v(wake) from={{ above }}-{{ window }} to={{ above }}
meas tran cm_w_off max v(wake) from={{ off }}-{{ window }} to={{ off }}
meas tran cm_v_below avg v(vout) from={{ below }}-{{ window }} to={{ below }}
meas tran cm_v_above avg v(vout) from={{ above }}-{{ window }} to={{ above }}
meas tran cm_v_off max v(vout) from={{ off }}-{{ window }} to={{ off }}
{{- _results() }}
let wake_quiet = {$cm_plot}.cm_w_quiet lt 0.1 * {$cm_plot}.cm_vdd
let wake_rf_below = {$cm_plot}.cm_w_below lt 0.1 * {$cm_plot}.cm_vdd
let wake_rf_above = {$cm_plot}.cm_w_above gt 0.9 * {$cm_plot}.cm_vdd
let wake_off = {$cm_plot}.cm_w_off lt 0.1 * {$cm_plot}.cm_vdd
print wake_quiet
print wake_rf_below
print wake_rf_above
print wake_off
let vout_below = {$cm_plot}.cm_v_below
let vout_above = {$cm_plot}.cm_v_above
let vout_off = {$cm_plot}.cm_v_off
print vout_below
print vout_above
print vout_off
.endc
{%- endmacro %}
