* udspine second input capacitance by small-signal input current
* ------------------------------------------------------------------------------
* pin_cap_ac.sp  input capacitance from AC current over DC bias
* ------------------------------------------------------------------------------
.lib "{{ model_file }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

* supplies
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {{ vdd }}
vvpwr vpwr 0 {{ vdd }}

* cell under test and its load
xdut {{ ports|join(" ")|lower }} {{ cell }}
v{{ pin|lower }} {{ pin|lower }} 0 dc 0 ac 1
c{{ output|lower }} {{ output|lower }} 0 1f

* one AC point per bias, printed as bias and capacitance
.control
foreach bias {{ biases|join(" ") }}
  alter @v{{ pin|lower }}[dc] = $bias
  ac lin 1 {{ frequency }} {{ frequency }}
  let farads = -imag(i(v{{ pin|lower }})) / (2 * pi * {{ frequency }})
  echo bias_capacitance $bias $&farads
end
quit
.endc
.end
