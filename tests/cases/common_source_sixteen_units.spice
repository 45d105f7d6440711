* common-source stage of 16 parallel PMOS units of M6's size with an rppd load, for the merging test
.subckt miller_opamp VDD VSS INP INN OUT
XM1 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM2 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM3 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM4 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM5 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM6 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM7 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM8 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM9 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM10 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM11 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM12 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM13 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM14 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM15 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM16 OUT INN VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XRL OUT VSS VDD rppd w=0.5u l=20u b=0
.ends
