* the 30 dB and 40 dB stand-in for miller_opamp flattened, so it has no XCORE
.subckt miller_opamp VDD VSS INP INN OUT
G1 VDD X INP INN 316.23u
R1 X VSS 100k
G2 VDD OUT X VSS 10m
R2 OUT VSS 10k
RMIRROR VDD MIRROR 40k
RTAIL MIRROR TAIL 45k
ROC TAIL OC 10k
RSINK OC VSS 25k
RVBC VDD VBC 70k
RVBN VBC VBN 20k
RBIAS VBN VSS 30k
RSUPPLY VDD VSS 24k
.ends
