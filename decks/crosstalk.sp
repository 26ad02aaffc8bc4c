* udspine crosstalk run: {{ title }}
* ------------------------------------------------------------------------------
* crosstalk.sp  spine rows driven from their driver cells
* ------------------------------------------------------------------------------
.include "{{ models }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.include "{{ network }}"
.temp {{ temp }}

* supply and inputs
vvdd vdd 0 {{ vdd }}
vin in 0 pwl(0 0 1 0)
vaggressor aggressor 0 pwl(0 0 1 0)

* rows
{% for line in instances %}
{{ line }}
{% endfor %}

* step and tolerances
.option klu {{ setting.options }} chgtol=1e-16
.end
{% macro step(victim_pwl, aggressor_pwl, tstop_ns, nodes, t) %}
alter @vin[pwl] = [ {{ victim_pwl }} ]
alter @vaggressor[pwl] = [ {{ aggressor_pwl }} ]
tran {{ setting.tran(tstop_ns) }}
{% for name, node in nodes %}
meas tran {{ name }}_delay_rise trig v(in) val={{ t.vin_rise }} rise=1 targ v({{ node }}) val={{ t.vout_rise }} rise=1
meas tran {{ name }}_delay_fall trig v(in) val={{ t.vin_fall }} fall=1 targ v({{ node }}) val={{ t.vout_fall }} fall=1
meas tran {{ name }}_slew_rise trig v({{ node }}) val={{ t.slew_low_rise }} rise=1 targ v({{ node }}) val={{ t.slew_high_rise }} rise=1
meas tran {{ name }}_slew_fall trig v({{ node }}) val={{ t.slew_high_fall }} fall=1 targ v({{ node }}) val={{ t.slew_low_fall }} fall=1
{% endfor %}
destroy all
{% endmacro %}
