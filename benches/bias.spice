beta_ref operating point with TAIL at 0.3 V and SINK at vcm

* REFERENCE
* VTAIL and VSINK stand for the op-amp's tail node and its output in the
* follower
VDD vdd 0 {vdd}
VTAIL tail 0 0.3
VSINK sink 0 {vcm}
XDUT vdd 0 vbn tail sink beta_ref

.control
* No nodeset, so the operating point is the one the start-up branch finds
op

* FIGURES
* A source's current flows from its positive node through the source, so
* the current into the cell is minus the current of its source
let iref_ua = -i(vtail)*1e6
let isink_ua = -i(vsink)*1e6
let vbn_mv = v(vbn)*1000
let idd_ua = -i(vdd)*1e6
* The device names hold on the schematic only, since extraction renumbers
* devices
let istart_ua = (abs(@n.xdut.xpull.xa_r1c1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xstart.xa_r1c1.nsg13_lv_nmos[ids]))*1e6
* Unit device of the core, whose branch the PMOS mirror copies
let icore_ua = abs(@n.xdut.xpair.xa_r2c2.nsg13_lv_nmos[ids])*1e6
print iref_ua
print isink_ua
print vbn_mv
print idd_ua
print istart_ua
print icore_ua
.endc
.end
