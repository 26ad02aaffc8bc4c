* udspine pulse width search step of a flop pin
* ------------------------------------------------------------------------------
* pulse_width.sp  output delay and held level after a pin pulse
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(pin, output, pwls, load_pf, tstop_ns, edge, output_edge, active_ns, before_ns, band_v, from_ns, to_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran q_before find v({{ output|lower }}) at={{ "%.6f"|format(before_ns) }}n
meas tran delay trig v({{ pin|lower }}) val={{ t["vin_" ~ edge] }} {{ edge }}=1 td={{ "%.6f"|format(active_ns) }}n targ v({{ output|lower }}) val={{ t["vout_" ~ output_edge] }} {{ output_edge }}=1 td={{ "%.6f"|format(active_ns) }}n
meas tran settle trig v({{ pin|lower }}) val={{ t["vin_" ~ edge] }} {{ edge }}=1 td={{ "%.6f"|format(active_ns) }}n targ v({{ output|lower }}) val={{ band_v }} {{ output_edge }}=1 td={{ "%.6f"|format(active_ns) }}n
meas tran extreme {{ "min" if output_edge == "rise" else "max" }} v({{ output|lower }}) from={{ "%.6f"|format(from_ns) }}n to={{ "%.6f"|format(to_ns) }}n
destroy all
{% endmacro %}
