* stand-in op-amp with M9 sinks of 25 uA (N1) and 37.5 uA (N2), an offset of 1.5 mV in series with INP, outputs centred 12 mV above VCM and 10 kohm from VDD to VSS: idd_ua 167.5 plus 100 for each volt of VDD, vos_mv 1.5, m9_ua 25, vocm_err_mv 12
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
bp OUTP VCM V=12m+5e4*(v(INP,INN)+1.5m)
bn OUTN VCM V=12m-5e4*(v(INP,INN)+1.5m)
bsupply VDD VSS I=100u
rbias IBIAS VSS 100k
rsupply VDD VSS 10k
bcmg CMG VSS V=1
rn1 VDD N1 20k
rn2 VDD N2 20k
M9_1 N1 CMG VSS VSS nmos_square W=2u L=1u
M9_2 N2 CMG VSS VSS nmos_square W=3u L=1u
.ends opamp

* square law, 12.5 uA for each unit of W/L at a gate voltage of 1 V
.model nmos_square nmos level=1 vto=0.5 kp=100u
