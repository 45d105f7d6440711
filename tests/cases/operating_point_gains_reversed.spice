* ideal stand-in for miller_opamp with stage gains of 40 dB and then 30 dB
*
* HAND FIGURES AT TT (VDD 1.2 V, VCM 0.6 V)
* first stage     gm1 r1 = 1 mS x 100 kohm = 100, or 40.000 dB
* second stage    gm2 r2 = 3.1623 mS x 10 kohm = 31.623, or 30.000 dB
* loop gain       100 x 31.623 = 3162.3
* out             0.6 V x 3162.3 / 3163.3 = 599.810 mV
* x               599.810 mV / 31.623 = 18.968 mV
* vbc, vbn        1.2 V x 50k / 120k = 500 mV, 1.2 V x 30k / 120k = 300 mV
* mirror          1.2 V x 80k / 120k = 800 mV
* tail            1.2 V x 35k / 120k = 350 mV
* oc              1.2 V x 25k / 120k = 250 mV
* idd             the two 120 kohm ladders draw 10 uA each and RSUPPLY 50 uA.
*                 G1 draws x / r1 = 0.190 uA and G2 out / r2 = 59.981 uA from
*                 VDD, so 130.171 uA in all.
.subckt miller_core VDD VSS INP INN OUT VBN VBC
G1 VDD X INP INN 1m
R1 X VSS 100k
G2 VDD OUT X VSS 3.1623m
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
