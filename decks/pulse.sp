* udspine asynchronous pulse on a flop holding one
* ------------------------------------------------------------------------------
* pulse.sp  clear pulse, output delay and level after it
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(pin, output, pwls, load_pf, tstop_ns, from_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran q_before find v({{ output|lower }}) at={{ "%.6f"|format(from_ns) }}n
meas tran cell_fall trig v({{ pin|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ t.vout_fall }} fall=1
meas tran q_end find v({{ output|lower }}) at={{ "%.6f"|format(tstop_ns) }}n
destroy all
{% endmacro %}
