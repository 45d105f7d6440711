bench with a misspelt control command
VDD vdd 0 {vdd}
RLOAD vdd 0 1k
.control
op
pritn v(vdd)
.endc
.end
