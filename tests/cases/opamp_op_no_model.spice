* stand-in op-amp whose M9 sinks name a model that is defined nowhere, so the ngspice run of a probed bench fails
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
bp OUTP VCM V=5e4*(v(INP,INN)+1.5m)
bn OUTN VCM V=-5e4*(v(INP,INN)+1.5m)
bsupply VDD VSS I=100u
rbias IBIAS VSS 100k
bcmg CMG VSS V=1
rn1 VDD N1 20k
rn2 VDD N2 20k
M9_1 N1 CMG VSS VSS nmos_undefined W=2u L=1u
M9_2 N2 CMG VSS VSS nmos_undefined W=3u L=1u
.ends opamp
