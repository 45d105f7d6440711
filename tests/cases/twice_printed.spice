bench that prints one figure twice
VDD vdd 0 {vdd}
RLOAD vdd 0 1k
.control
op
let dc_gain_db = 60
print dc_gain_db
let dc_gain_db = 65
print dc_gain_db
.endc
.end
