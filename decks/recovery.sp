* udspine recovery search step of an asynchronous pin
* ------------------------------------------------------------------------------
* recovery.sp  clock-to-output push-out after async release
* ------------------------------------------------------------------------------
{% include "_cell.sp" %}
.end
{% macro step(clock, output, pwls, load_pf, tstop_ns, from_ns, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter c{{ output|lower }} = {{ "%.9e"|format(load_pf * 1e-12) }}
tran {{ setting.tran(tstop_ns) }}
meas tran clk_to_q trig v({{ clock|lower }}) val={{ t.vin_rise }} rise=1 targ v({{ output|lower }}) val={{ t.vout_rise }} rise=1 td={{ "%.6f"|format(from_ns) }}n
destroy all
{% endmacro %}
