* udspine driver output crossings into a capacitive load
* ------------------------------------------------------------------------------
* driver.sp  output crossings of a buffer for the ramp-plus-resistance fit
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(input, output, input_pwl, load_pf, tstop_ns, t, late, end) %}
alter @v{{ input|lower }}[pwl] = [ {{ input_pwl }} ]
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran rise_low trig v({{ input|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ t.slew_low_rise }} rise=1
meas tran rise_middle trig v({{ input|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ t.vout_rise }} rise=1
meas tran rise_high trig v({{ input|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ t.slew_high_rise }} rise=1
meas tran rise_late trig v({{ input|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ late.rise }} rise=1
meas tran rise_end trig v({{ input|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ end.rise }} rise=1
meas tran fall_late trig v({{ input|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ late.fall }} fall=1
meas tran fall_end trig v({{ input|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ end.fall }} fall=1
meas tran fall_high trig v({{ input|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ t.slew_high_fall }} fall=1
meas tran fall_middle trig v({{ input|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ t.vout_fall }} fall=1
meas tran fall_low trig v({{ input|lower }}) val={{ t.vin_fall }} fall=1 targ v({{ output|lower }}) val={{ t.slew_low_fall }} fall=1
destroy all
{% endmacro %}
