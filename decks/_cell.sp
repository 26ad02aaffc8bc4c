* ------------------------------------------------------------------------------
* _cell.sp  kit models, cell under test, supplies and options
* ------------------------------------------------------------------------------
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

* supplies
{% for port in ports %}
{% if port in grounds %}
v{{ port|lower }} {{ port|lower }} 0 0
{% elif port in powers %}
v{{ port|lower }} {{ port|lower }} 0 {{ vdd }}
{% endif %}
{% endfor %}

* cell under test
xdut {{ ports|join(" ")|lower }} {{ cell }}

* stimuli and loads
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
{% for pin in outputs %}
c{{ pin|lower }} {{ pin|lower }} 0 1f
{% endfor %}

* step and tolerances
.option klu {{ setting.options }} chgtol=1e-16
