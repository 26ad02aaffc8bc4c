* udspine Elmore delay of an RC network as low-frequency group delay
* ------------------------------------------------------------------------------
* elmore_ac.sp  AC run of a network for its first moments
* ------------------------------------------------------------------------------
{subcircuit}
vin in 0 dc 0 ac 1
xnet {ports} looped

.control
ac lin 1 {frequency} {frequency}
foreach node n1 n2 n3 n4 n5
  let seconds = -imag(v($node)) / (2 * pi * {frequency})
  echo elmore $node $&seconds
end
quit
.endc
.end
