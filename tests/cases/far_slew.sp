* udspine driver cell into a hand spine ladder, far-end slew
* ------------------------------------------------------------------------------
* far_slew.sp  far-end 20-80% slew of a spine driven by a kit cell
* ------------------------------------------------------------------------------
.lib "{model_file}" {section}
.include "{netlist}"
{ladder}
.temp {temp}

* supplies
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvpb  vpb  0 {vdd}
vvpwr vpwr 0 {vdd}

* driver and spine
va a 0 pwl(0 0 1n 0 {ramp_end}n {vdd} 20n {vdd} {fall_start}n {vdd} {fall_end}n 0)
xdriver {driver_ports} {driver}
xspine {spine_ports} spine

.option klu method=gear reltol=1e-4
.control
tran 5p 40n
meas tran far_rise trig v({far}) val={low} rise=1 targ v({far}) val={high} rise=1
meas tran far_fall trig v({far}) val={high} fall=1 targ v({far}) val={low} fall=1
quit
.endc
.end
