* udspine delay and slew table of one combinational arc
* ------------------------------------------------------------------------------
* delay.sp  delay and slew table of one arc
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(input, output, input_pwl, load_pf, tstop_ns, t) %}
alter @v{{ input|lower }}[pwl] = [ {{ input_pwl }} ]
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran cell_rise trig v({{ input|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ t.vout_rise }} rise=1
meas tran cell_fall trig v({{ input|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ t.vout_fall }} fall=1
meas tran rise_transition trig v({{ output|lower }}) val={{ t.slew_low_rise }} rise=1 targ v({{ output|lower }}) val={{ t.slew_high_rise }} rise=1
meas tran fall_transition trig v({{ output|lower }}) val={{ t.slew_high_fall }} fall=1 targ v({{ output|lower }}) val={{ t.slew_low_fall }} fall=1
destroy all
{% endmacro %}
