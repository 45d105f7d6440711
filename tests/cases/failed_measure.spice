bench whose measure finds no crossing
VDD vdd 0 {vdd}
RLOAD vdd 0 1k
.control
tran 1n 10n
meas tran never when v(vdd)=5
.endc
.end
