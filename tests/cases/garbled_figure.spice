bench that prints a garbled figure
VDD vdd 0 {vdd}
RLOAD vdd 0 1k
.control
op
echo "pm_deg = 62.3.4"
.endc
.end
