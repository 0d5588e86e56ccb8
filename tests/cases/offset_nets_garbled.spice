* stand-in op-amp of offset_nets_ground_leads.spice with a wiring resistor that has lost its value
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
rv1 VSS__1 VSS 50
rv2 VSS__2 VSS
itail VDD TAIL 20u
rt1 TAIL TAIL__1 10
rt2 TAIL TAIL__2 20
ri INP INP__1 100
g1 TAIL__1 P1 TAIL__1 INP__1 100u
g2 TAIL__2 P2 TAIL__2 INN 100u
rl1 P1 VSS__1 10k
rl2 P2 VSS__2 10k
cw1 P1 VSS__1 10f
bp OUTP VCM V=5e5*v(P2,P1)
bn OUTN VCM V=-5e5*v(P2,P1)
rbias IBIAS VSS 100k
bcmg CMG VSS V=1
rn1 VDD N1 20k
rn2 VDD N2 20k
M9_1 N1 CMG VSS VSS nmos_square W=2u L=1u
M9_2 N2 CMG VSS VSS nmos_square W=3u L=1u
.ends opamp

.model nmos_square nmos level=1 vto=0.5 kp=100u
