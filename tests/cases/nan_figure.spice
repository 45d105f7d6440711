bench that prints a figure that is not a number
VDD vdd 0 {vdd}
RLOAD vdd 0 1k
.control
op
echo "ugf_mhz = nan"
.endc
.end
