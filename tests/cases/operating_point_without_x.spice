* the 30 dB and 40 dB stand-in for miller_opamp with its first stage on FIRST, so XCORE has no X
.subckt miller_core VDD VSS INP INN OUT VBN VBC
G1 VDD FIRST INP INN 316.23u
R1 FIRST VSS 100k
G2 VDD OUT FIRST VSS 10m
R2 OUT VSS 10k
RMIRROR VDD MIRROR 40k
RTAIL MIRROR TAIL 45k
ROC TAIL OC 10k
RSINK OC VSS 25k
.ends

.subckt miller_opamp VDD VSS INP INN OUT
XCORE VDD VSS INP INN OUT VBN VBC miller_core
RVBC VDD VBC 70k
RVBN VBC VBN 20k
RBIAS VBN VSS 30k
RSUPPLY VDD VSS 24k
.ends
