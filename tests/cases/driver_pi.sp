* udspine second driver pin slew: the driver cell into a pi load
* ------------------------------------------------------------------------------
* driver_pi.sp  driver cell into a pi load, pin slew crossings
* ------------------------------------------------------------------------------
.lib "{{ model_file }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

* supplies, input ramp rising at 1 ns, driver and pi load
vvdd vdd 0 {{ vdd }}
vin in 0 pwl(0 0 1n 0 {{ 1 + ramp_ns }}n {{ vdd }})
xdriver in 0 0 vdd vdd driver {{ cell }}
cnear driver 0 {{ near_farad }}
rpi driver far {{ ohm }}
cfar far 0 {{ far_farad }}

.option klu method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16
.control
tran 1p 10n 0 5p
meas tran pin_slew trig v(driver) val={{ low }} rise=1 targ v(driver) val={{ high }} rise=1
quit
.endc
.end
