* provisional two-stage Miller op-amp with ideal bias, for bench and pole-zero tests
.subckt miller_opamp VDD VSS INP INN OUT
IB VDD VBN 5u
XMB VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XM5 TAIL VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XM1 MIRROR INN TAIL VSS sg13_lv_nmos w=8u l=2u ng=4
XM2 X INP TAIL VSS sg13_lv_nmos w=8u l=2u ng=4
XM3 MIRROR MIRROR VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM4 X MIRROR VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM6 OUT X VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20
XM7 OUT VBN VSS VSS sg13_lv_nmos w=40u l=2u ng=20
XRZ1 X RZ1 VSS rppd w=1u l=4u b=0
XRZ2 RZ1 RZ2 VSS rppd w=1u l=4u b=0
XRZ3 RZ2 RC VSS rppd w=1u l=4u b=0
XCC OUT RC cap_cmim w=15.8u l=15.8u
.ends
