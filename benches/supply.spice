miller_opamp unity follower, quiescent current from VDD at vcm

* FOLLOWER
VDD vdd 0 {vdd}
VIN inp 0 {vcm}
XDUT vdd 0 inp out out miller_opamp
CLOAD out 0 {cload}

.control
* A failed op leaves a plot of empty vectors, and ngspice flags the failure
* in sim_status
op
if $sim_status eq 0
  let idd_ua = -i(vdd)*1e6
  print idd_ua
else
  echo "supply: the operating point failed, so no figure is printed"
end
.endc
.end
