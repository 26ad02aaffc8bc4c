* udspine input pin capacitance by charge over swing
* ------------------------------------------------------------------------------
* pin_cap.sp  input pin capacitance, charge over swing
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(pin, pwls, tstop_ns, rise_from_ns, rise_to_ns, fall_from_ns, fall_to_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ setting.tran(tstop_ns) }}
meas tran charge_rise integ i(v{{ pin|lower }}) from={{ "%.6f"|format(rise_from_ns) }}n to={{ "%.6f"|format(rise_to_ns) }}n
meas tran charge_fall integ i(v{{ pin|lower }}) from={{ "%.6f"|format(fall_from_ns) }}n to={{ "%.6f"|format(fall_to_ns) }}n
destroy all
{% endmacro %}
