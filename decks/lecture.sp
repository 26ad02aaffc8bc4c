* udspine lecture wire claims: {{ title }}
* ------------------------------------------------------------------------------
* lecture.sp  RC lines under a fast step
* ------------------------------------------------------------------------------

* step at the near end of every line
vin in 0 pwl(0 0 1p 1)

* lines under test, far ends open
{% for line in lines %}
{% if line.kind == "urc" %}
.model {{ line.name }}_model urc k={{ line.k }} rperl={{ "%.9g"|format(ohm) }} cperl={{ "%.9e"|format(farad) }}
u{{ line.name }} in {{ line.name }} 0 {{ line.name }}_model l=1 n={{ line.lumps }}
{% else %}
{{ line.subcircuit }}x{{ line.name }} in {{ line.name }} {{ line.name }}_line
{% endif %}

{% endfor %}
* step and tolerances
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.end
{% macro step(names, thresholds) %}
tran 1p 20n 0 1p
{% for name in names %}
meas tran {{ name }}_delay trig v(in) val={{ thresholds.delay[0] }} rise=1 targ v({{ name }}) val={{ thresholds.delay[1] }} rise=1
meas tran {{ name }}_slew_10_90 trig v({{ name }}) val={{ thresholds.slew_10_90[0] }} rise=1 targ v({{ name }}) val={{ thresholds.slew_10_90[1] }} rise=1
meas tran {{ name }}_slew_20_80 trig v({{ name }}) val={{ thresholds.slew_20_80[0] }} rise=1 targ v({{ name }}) val={{ thresholds.slew_20_80[1] }} rise=1
{# area between input and output, the first moment of the impulse response #}
let {{ name }}_above = v(in) - v({{ name }})
meas tran {{ name }}_elmore integ {{ name }}_above from=0 to=20n
{% endfor %}
destroy all
{% endmacro %}
