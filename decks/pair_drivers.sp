* udspine pair drivers into their reduced spines: {{ title }}
* ------------------------------------------------------------------------------
* pair_drivers.sp  both driver pins of a pair, sampled
* ------------------------------------------------------------------------------
.include "{{ models }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}

* supply, macro pins and drivers
vvpwr vpwr 0 {{ vdd }}
{% for pin in pins %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
{% for line in instances %}
{{ line }}
{% endfor %}

* pi model of each spine, and the coupling between their far ends
{% for pin in pins %}
cnear_{{ pin|lower }} driver_{{ pin|lower }} 0 1f
rpi_{{ pin|lower }} driver_{{ pin|lower }} far_{{ pin|lower }} 1
cfar_{{ pin|lower }} far_{{ pin|lower }} 0 1f
{% endfor %}
ccouple far_{{ pins[0]|lower }} far_{{ pins[1]|lower }} 1f

* step and tolerances
.option klu {{ setting.options }} chgtol=1e-16
.end
{% macro step(pwls, elements, tstop_ns, table, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for name, value in elements.items() %}
alter {{ name }} = {{ "%.9e"|format(value) }}
{% endfor %}
tran {{ setting.tran(tstop_ns) }}
wrdata {{ table }}{% for pin in pins %} v(driver_{{ pin|lower }}){% endfor %}


destroy all
{% endmacro %}
