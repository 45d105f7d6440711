* linear two-pole stand-in for miller_opamp with a trap between the stages, so that the loop gain crosses 0 dB three times
.subckt miller_opamp VDD VSS INP INN OUT gm1=100u r1=10meg c1=3.5p lt=16u ct=176p rp=3k rt=100 gm2=5m r2=4k c2=0.2p rin=4k cin=0.3p
G1 VSS X INP INN {gm1}
R1 X VSS {r1}
C1 X VSS {c1}
E1 XB VSS X VSS 1
LT XB Y {lt}
CT XB Y {ct}
RP XB Y {rp}
RT Y VSS {rt}
G2 VSS OUT Y VSS {gm2}
R2 OUT VSS {r2}
C2 OUT VSS {c2}
RIN INN INP {rin}
CIN INN VSS {cin}
.ends
