bench with a resistor line that has no value, which ngspice drops with only a warning
VDD vdd 0 {vdd}
RLOAD vdd
.control
op
print v(vdd)
.endc
.end
