* udspine second CLK high pulse width: a flop capturing a one
* ------------------------------------------------------------------------------
* pulse_clock_high.sp  CLK high pulses, clock-to-Q delay and Q low
* ------------------------------------------------------------------------------
.lib "{{ model_file }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

* supplies
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {{ vdd }}
vvpwr vpwr 0 {{ vdd }}

* flop with RESET_B high, D rising at 1.8 ns, CLK set for each case below
xdut {{ ports|join(" ")|lower }} {{ cell }}
vreset_b reset_b 0 {{ vdd }}
vd d 0 pwl(0 0 1.8n 0 1.81n {{ vdd }})
vclk clk 0 pwl(0 0 1n 0)
cq q 0 {{ load_farad }}

.option klu reltol=1e-4 trtol=0.15 chgtol=1e-16
.control
{% for case in cases %}
alter @vclk[pwl] = [ {{ case.clock }} ]
tran 20p {{ case.stop_ns }}n 0 200p
meas tran delay_{{ case.name }} trig v(clk) val={{ vdd / 2 }} rise=2 targ v(q) val={{ vdd / 2 }} rise=1
meas tran settle_{{ case.name }} trig v(clk) val={{ vdd / 2 }} rise=2 targ v(q) val={{ band_v }} rise=1
meas tran low_{{ case.name }} min v(q) from={{ case.from_ns }}n to={{ case.stop_ns }}n
destroy all
{% endfor %}
quit
.endc
.end
