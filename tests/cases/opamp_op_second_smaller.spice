* stand-in op-amp with M9 sinks of 50 uA (N1) and 18.75 uA (N2) and an offset of -0.8 mV in series with INP, outputs centred 7 mV below VCM: idd_ua 173.75, vos_mv -0.8, m9_ua 18.75, vocm_err_mv -7
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
bp OUTP VCM V=-7m+5e4*(v(INP,INN)-0.8m)
bn OUTN VCM V=-7m-5e4*(v(INP,INN)-0.8m)
bsupply VDD VSS I=100u
rbias IBIAS VSS 100k
bcmg CMG VSS V=1
rn1 VDD N1 20k
rn2 VDD N2 20k
M9_1 N1 CMG VSS VSS nmos_square W=4u L=1u
M9_2 N2 CMG VSS VSS nmos_square W=1.5u L=1u
.ends opamp

* square law, 12.5 uA for each unit of W/L at a gate voltage of 1 V
.model nmos_square nmos level=1 vto=0.5 kp=100u
