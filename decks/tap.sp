* udspine macro tap cell on its modelled pin waveforms
* ------------------------------------------------------------------------------
* tap.sp  one tap cell driven as the row drives it
* ------------------------------------------------------------------------------
{% from "_probes.sp" import measure %}
{% include "_cell.sp" %}
.end
{% macro step(output, pwls, load_pf, tstop_ns, probes, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
{{ measure(probes, t) }}
destroy all
{% endmacro %}
