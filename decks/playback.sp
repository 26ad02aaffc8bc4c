* udspine driver model into a pi load: {{ title }}
* ------------------------------------------------------------------------------
* playback.sp  ramp behind a resistance into the pi model of a spine
* ------------------------------------------------------------------------------
vin in 0 pwl(0 0 1 0)
vramp ramp 0 pwl(0 0 1 0)
rdriver ramp driver {{ "%.9g"|format(driver_ohm) }}
cnear driver 0 {{ "%.9e"|format(near_farad) }}
rpi driver far {{ "%.9g"|format(pi_ohm) }}
cfar far 0 {{ "%.9e"|format(far_farad) }}

* step and tolerances
.option {{ setting.options }} vntol=1e-9 abstol=1e-15
.end
{% macro step(edge, input_pwl, ramp_pwl, driver_ohm, tstop_ns, level, t) %}
alter @vin[pwl] = [ {{ input_pwl }} ]
alter @vramp[pwl] = [ {{ ramp_pwl }} ]
alter rdriver = {{ "%.9g"|format(driver_ohm) }}
tran {{ setting.tran(tstop_ns) }}
{% if edge == "rise" %}
meas tran pin_crossing trig v(in) val={{ t.vin_rise }} rise=1 targ v(driver) val={{ level }} rise=1
{% else %}
meas tran pin_crossing trig v(in) val={{ t.vin_fall }} fall=1 targ v(driver) val={{ level }} fall=1
{% endif %}
destroy all
{% endmacro %}
