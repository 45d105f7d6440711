* common-source stage of two parallel units with an rppd load, for the merging test
.subckt miller_opamp VDD VSS INP INN OUT
XM1 OUT INN VSS VSS sg13_lv_nmos w=5u l=1u ng=2
XM2 OUT INN VSS VSS sg13_lv_nmos w=5u l=1u ng=2
XRL VDD OUT VSS rppd w=0.5u l=20u b=0
.ends
