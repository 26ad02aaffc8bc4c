* udspine hold search step of a data pin
* ------------------------------------------------------------------------------
* hold.sp  output held through the edge, new data captured next
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(output, held, pwls, load_pf, tstop_ns, from_ns, to_ns, t, clock=None, from_clock_ns=None, band_v=None) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
{% if clock %}
{% set edge = "fall" if held == "low" else "rise" %}
meas tran q_delay trig v({{ clock|lower }}) val={{ t.vin_rise }} rise=1 td={{ "%.6f"|format(from_clock_ns) }}n targ v({{ output|lower }}) val={{ t["vout_" ~ edge] }} {{ edge }}=1 td={{ "%.6f"|format(from_clock_ns) }}n
meas tran q_settle trig v({{ clock|lower }}) val={{ t.vin_rise }} rise=1 td={{ "%.6f"|format(from_clock_ns) }}n targ v({{ output|lower }}) val={{ band_v }} {{ edge }}=1 td={{ "%.6f"|format(from_clock_ns) }}n
{% else %}
meas tran q_held {{ "min" if held == "high" else "max" }} v({{ output|lower }}) from={{ "%.6f"|format(from_ns) }}n to={{ "%.6f"|format(to_ns) }}n
meas tran q_end find v({{ output|lower }}) at={{ "%.6f"|format(tstop_ns) }}n
{% endif %}
destroy all
{% endmacro %}
