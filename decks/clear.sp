* udspine asynchronous clear delay and slew of a flop
* ------------------------------------------------------------------------------
* clear.sp  clear-to-output delay and slew in one side state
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
meas tran fall_transition trig v({{ output|lower }}) val={{ t.slew_high_fall }} fall=1 targ v({{ output|lower }}) val={{ t.slew_low_fall }} fall=1
destroy all
{% endmacro %}
