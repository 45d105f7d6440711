* linear one-pole stand-in for miller_opamp whose loop gain is still about 32 dB at 10 GHz
.subckt miller_opamp VDD VSS INP INN OUT gm1=100u r1=10meg gm2=5m r2=4k c2=0.2p rin=4k cin=0.3p
G1 VSS X INP INN {gm1}
R1 X VSS {r1}
G2 VSS OUT X VSS {gm2}
R2 OUT VSS {r2}
C2 OUT VSS {c2}
RIN INN INP {rin}
CIN INN VSS {cin}
.ends
