* udspine input pin charge in bands of its ramp
* ------------------------------------------------------------------------------
* crossing_cap.sp  input pin charge in bands up to each crossing
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(pin, pwls, tstop_ns, step_ns, windows, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ "%.6f"|format(step_ns / 10) }}n {{ "%.6f"|format(tstop_ns) }}n 0 {{ "%.6f"|format(step_ns) }}n
{% for name, start, stop in windows %}
meas tran {{ name }} integ i(v{{ pin|lower }}) from={{ "%.6f"|format(start) }}n to={{ "%.6f"|format(stop) }}n
{% endfor %}
destroy all
{% endmacro %}
