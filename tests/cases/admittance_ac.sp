* udspine driving-point admittance of an RC network at low frequencies
* ------------------------------------------------------------------------------
* admittance_ac.sp  AC source current of a network for its first moments
* ------------------------------------------------------------------------------
{subcircuit}
vin in 0 dc 0 ac 1
xnet {ports} looped

.control
foreach frequency {frequencies}
  ac lin 1 $frequency $frequency
  let real_part = real(-i(vin))
  let imag_part = imag(-i(vin))
  echo admittance $frequency $&real_part $&imag_part
end
quit
.endc
.end
