* common-source stage with an rppd load, for the linearisation tests
.subckt miller_opamp VDD VSS INP INN OUT
XM1 OUT INN VSS VSS sg13_lv_nmos w=10u l=1u ng=4
XRL VDD OUT VSS rppd w=0.5u l=20u b=0
.ends
