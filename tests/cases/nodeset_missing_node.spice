bench whose nodeset names a node that the circuit lacks
VDD vdd 0 {vdd}
RLOAD vdd 0 1k
.nodeset v(nothere)=0.5
.control
op
print v(vdd)
.endc
.end
