beta_ref operating point with TAIL at 0.3 V and SINK at vcm, and a cascoded copy on VBC

* REFERENCE
* VTAIL and VSINK stand for the op-amp's tail node and its output in the
* follower. VSTART holds the start-up branch's own ground pin at 0 V, and
* the branch's current after start flows through it.
VDD vdd 0 {vdd}
VSTART vss_start 0 0
VTAIL tail 0 0.3
VSINK sink 0 {vcm}
XDUT vdd 0 vss_start vbn vbc tail sink beta_ref

* CASCODED COPY
* Stands for the output stage. VCASC stands for OUT and is moved to 0.5 V,
* vcm and VDD - 0.2 V in turn.
VCASC casc 0 0.5
XCOPY casc vbn vbc 0 cascode_copy

* Four units of MB, each under one M7C unit, so that both devices run at the
* output stage's density
.subckt cascode_copy D VBN VBC VSS
XM7_1 OC VBN VSS VSS sg13_lv_nmos w=2u l=3u ng=1
XM7_2 OC VBN VSS VSS sg13_lv_nmos w=2u l=3u ng=1
XM7_3 OC VBN VSS VSS sg13_lv_nmos w=2u l=3u ng=1
XM7_4 OC VBN VSS VSS sg13_lv_nmos w=2u l=3u ng=1
XM7C_1 D VBC OC VSS sg13_lv_nmos w=2u l=0.75u ng=1
XM7C_2 D VBC OC VSS sg13_lv_nmos w=2u l=0.75u ng=1
XM7C_3 D VBC OC VSS sg13_lv_nmos w=2u l=0.75u ng=1
XM7C_4 D VBC OC VSS sg13_lv_nmos w=2u l=0.75u ng=1
.ends

.control
* No nodeset, so the operating point is the one the start-up branch finds
op
set low_run = $curplot

* FIGURES
* A source's current flows from its positive node through the source, so
* the current into the cell is minus the current of its source, and the
* current out of the cell's VSS_START is plus the current of VSTART
let iref_ua = -i(vtail)*1e6
let isink_ua = -i(vsink)*1e6
let vbn_mv = v(vbn)*1000
let vbc_mv = v(vbc)*1000
let idd_ua = -i(vdd)*1e6
let istart_ua = i(vstart)*1e6

* COPY AT THE STEP'S LOW LEVEL
* Node OC and each device's drain-source voltage above its saturation
* voltage, with the copy's drain at 0.5 V. The copy's devices are the
* bench's own, so these names hold after extraction too.
let oc_mv = v(xcopy.oc)*1000
let m7_margin_mv = (v(xcopy.oc) - @n.xcopy.xm7_1.nsg13_lv_nmos[vdss])*1000
let m7c_margin_mv = (0.5 - v(xcopy.oc) - @n.xcopy.xm7c_1.nsg13_lv_nmos[vdss])*1000
let icasc_low_ua = -i(vcasc)*1e6

* COPY AT VCM AND AT VDD - 0.2 V
* VSINK holds vcm and VDD holds vdd, which the control block cannot read as
* parameters
let level = v(sink)
alter vcasc = $&level
op
set middle_run = $curplot
setplot $low_run
let level = v(vdd) - 0.2
alter vcasc = $&level
op
set high_run = $curplot
setplot $low_run
let icasc_ua = -{$middle_run}.i(vcasc)*1e6
let icasc_high_ua = -{$high_run}.i(vcasc)*1e6
let cascode_change_pct = 100*(icasc_high_ua/icasc_low_ua - 1)
let cascode_match_pct = 100*(icasc_ua/iref_ua - 1)

print iref_ua
print isink_ua
print vbn_mv
print vbc_mv
print idd_ua
print istart_ua
print oc_mv
print m7_margin_mv
print m7c_margin_mv
print icasc_low_ua
print icasc_ua
print icasc_high_ua
print cascode_change_pct
print cascode_match_pct
.endc
.end
