* udspine removal search step of an asynchronous pin
* ------------------------------------------------------------------------------
* removal.sp  output held through the edge, captured on the next
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(output, pwls, load_pf, tstop_ns, from_ns, to_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran q_peak max v({{ output|lower }}) from={{ "%.6f"|format(from_ns) }}n to={{ "%.6f"|format(to_ns) }}n
meas tran q_end find v({{ output|lower }}) at={{ "%.6f"|format(tstop_ns) }}n
destroy all
{% endmacro %}
