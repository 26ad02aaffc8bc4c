* udspine macro row: {{ title }}
* ------------------------------------------------------------------------------
* macro.sp  macro pins into the extracted pair row, every tap probed
* ------------------------------------------------------------------------------
{% from "_probes.sp" import measure %}
.include "{{ models }}"
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.include "{{ macro }}"
.temp {{ temp }}

* supply and macro pins
vvpwr vpwr 0 {{ vdd }}
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}

* macro and its output loads
xmacro {{ ports|join(" ")|lower }} {{ subckt }}
{% for pin in outputs %}
c{{ pin|lower }} {{ pin|lower }} 0 {{ "%.9e"|format(load_pf * 1e-12) }}
{% endfor %}

* step and tolerances
.option klu {{ setting.options }} chgtol=1e-16
.end
{% macro step(pwls, tstop_ns, probes, t) %}
{% for name, pwl in pwls.items() %}
alter @v{{ name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ setting.tran(tstop_ns) }}
{{ measure(probes, t) }}
destroy all
{% endmacro %}
