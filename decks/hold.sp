* udspine hold search step of a data pin
* ------------------------------------------------------------------------------
* hold.sp  output held through the edge, new data captured next
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(output, held, pwls, load_pf, tstop_ns, from_ns, to_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran q_held {{ "min" if held == "high" else "max" }} v({{ output|lower }}) from={{ "%.6f"|format(from_ns) }}n to={{ "%.6f"|format(to_ns) }}n
meas tran q_end find v({{ output|lower }}) at={{ "%.6f"|format(tstop_ns) }}n
destroy all
{% endmacro %}
