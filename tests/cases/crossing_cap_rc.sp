* udspine second crossing capacitance by a step behind a resistance
* ------------------------------------------------------------------------------
* crossing_cap_rc.sp  input crossings behind a resistance from a step
* ------------------------------------------------------------------------------
.lib "{{ model_file }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

* supplies
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {{ vdd }}
vvpwr vpwr 0 {{ vdd }}

* cell under test, its input behind a resistance from a step that rises at 1 ns and falls at 11 ns
xdut {{ ports|join(" ")|lower }} {{ cell }}
vstep step 0 pwl(0 0 1n 0 1.001n {{ vdd }} 11n {{ vdd }} 11.001n 0)
rdrive step {{ pin|lower }} {{ ohm }}
{% for port, volts in ties.items() %}
v{{ port|lower }} {{ port|lower }} 0 {{ volts }}
{% endfor %}
{% for port in outputs %}
c{{ port|lower }} {{ port|lower }} 0 1f
{% endfor %}

.option klu method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16
.control
tran 0.1p 20n 0 2p
{% for share in shares.rise %}
meas tran rise_{{ loop.index0 }} trig v(step) val={{ vdd / 2 }} rise=1 targ v({{ pin|lower }}) val={{ share * vdd }} rise=1
{% endfor %}
{% for share in shares.fall %}
meas tran fall_{{ loop.index0 }} trig v(step) val={{ vdd / 2 }} fall=1 targ v({{ pin|lower }}) val={{ (1 - share) * vdd }} fall=1
{% endfor %}
quit
.endc
.end
