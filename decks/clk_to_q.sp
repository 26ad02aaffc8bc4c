* udspine clock-to-output table of a flop
* ------------------------------------------------------------------------------
* clk_to_q.sp  clock-to-output delay and slew of a flop
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(clock, output, pwls, load_pf, tstop_ns, t) %}
{% for pin, pwl in pwls.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran cell_rise trig v({{ clock|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ t.vout_rise }} rise=1
meas tran cell_fall trig v({{ clock|lower }}) val={{ t.vin_rise }} rise=2 targ v({{ output|lower }}) val={{ t.vout_fall }} fall=1
meas tran rise_transition trig v({{ output|lower }}) val={{ t.slew_low_rise }} rise=1 targ v({{ output|lower }}) val={{ t.slew_high_rise }} rise=1
meas tran fall_transition trig v({{ output|lower }}) val={{ t.slew_high_fall }} fall=1 targ v({{ output|lower }}) val={{ t.slew_low_fall }} fall=1
destroy all
{% endmacro %}
