* stand-ins for the cascoded copy of the bias bench, whose current is known at each drain level
* The copy draws icopy plus V(D)/rcopy. Its kit devices sit alike, off, on
* the ideal source of OC, so that they carry none of that current and have
* the same saturation voltage.
.subckt cascode_copy_known D VBN VBC VSS icopy=4u rcopy=10meg
ICOPY D VSS {icopy}
RCOPY D VSS {rcopy}
VOC OC VSS 0.2
XM7_1 OC VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM7C_1 OC VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends

* MISSING NODES AND DEVICES
.subckt cascode_copy_without_oc D VBN VBC VSS
ICOPY D VSS 4u
XM7_1 D VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM7C_1 D VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
.subckt cascode_copy_without_m7 D VBN VBC VSS
ICOPY D VSS 4u
VOC OC VSS 0.2
XM7C_1 OC VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
.subckt cascode_copy_without_m7c D VBN VBC VSS
ICOPY D VSS 4u
VOC OC VSS 0.2
XM7_1 OC VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
