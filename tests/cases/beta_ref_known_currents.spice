* stand-ins for beta_ref whose currents are set by ideal sources, for the bias bench
* beta_ref gives iref_ua = 4, isink_ua = 6, vbn_mv = 310, vbc_mv = 615,
* istart_ua = istart and idd_ua = 7 + istart, 7.15 at the default
.subckt beta_ref VDD VSS VSS_START VBN VBC TAIL SINK istart=0.15u
ITAIL TAIL VSS 4u
ISINK SINK VSS 6u
IDD VDD VSS 7u
* The start-up current leaves through VSS_START, as the branch's does
ISTART VDD VSS_START {istart}
VVBN VBN VSS 0.31
VVBC VBC VSS 0.615
.ends

* START-UP GROUND OPEN
* As the reference without its start-up branch, VSS_START reaches nothing
* inside, so istart_ua = 0 and idd_ua = 7
.subckt beta_ref_open_start VDD VSS VSS_START VBN VBC TAIL SINK
ITAIL TAIL VSS 4u
ISINK SINK VSS 6u
IDD VDD VSS 7u
VVBN VBN VSS 0.31
VVBC VBC VSS 0.615
.ends

* PORTS BEFORE VSS_START
.subckt beta_ref_without_start_ground VDD VSS VBN VBC TAIL SINK
ITAIL TAIL VSS 4u
ISINK SINK VSS 6u
IDD VDD VSS 7.15u
VVBN VBN VSS 0.31
VVBC VBC VSS 0.615
.ends
