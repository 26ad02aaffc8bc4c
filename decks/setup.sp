* udspine setup search step of a data pin
* ------------------------------------------------------------------------------
* setup.sp  clock-to-output push-out after a data change
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(clock, output, edge, pwls, load_pf, tstop_ns, from_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran clk_to_q trig v({{ clock|lower }}) val={{ t.vin_rise }} rise=1 td={{ "%.6f"|format(from_ns) }}n targ v({{ output|lower }}) val={{ t["vout_" ~ edge] }} {{ edge }}=1 td={{ "%.6f"|format(from_ns) }}n
destroy all
{% endmacro %}
