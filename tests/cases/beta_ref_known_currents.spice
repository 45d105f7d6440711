* stand-in for beta_ref whose currents are set by ideal sources, for the bias bench
* Each kit device carries the current of the source in series with it, so
* iref_ua = 4, isink_ua = 6, vbn_mv = 310, vbc_mv = 615,
* istart_ua = 0.1 + 0.05 = 0.15, icore_ua = 2.5 and
* idd_ua = 7 + 0.1 + 0.05 + 2.5 = 9.65
.subckt known_pull KICK VSS VDD
XA_R0C1 KICK VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
IPULL KICK VSS 0.1u
.ends
.subckt known_start VBP VSS VDD
XA_R0C1 VBP VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
ISTART VDD VBP 0.05u
.ends
.subckt known_pair VG VSS VDD
XA_R2C2 VG VG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
ICORE VDD VG 2.5u
.ends
.subckt beta_ref VDD VSS VBN VBC TAIL SINK
XPAIR VG VSS VDD known_pair
XPULL KICK VSS VDD known_pull
XSTART VBP VSS VDD known_start
ITAIL TAIL VSS 4u
ISINK SINK VSS 6u
IDD VDD VSS 7u
VVBN VBN VSS 0.31
VVBC VBC VSS 0.615
.ends
