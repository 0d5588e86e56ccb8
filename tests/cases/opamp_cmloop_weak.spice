* stand-in op-amp whose common-mode loop gain is 0.66 (-3.6 dB) at DC, so the loop has no unity-gain frequency and cmloop must fail
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param gd=1u rd=100k rn=66k fn=2meg
bp OUTP VSS V=v(N1) + 5e3*v(INP,INN)
bn OUTN VSS V=v(N2) - 5e3*v(INP,INN)
rbias IBIAS VSS 100k

* detector
bdetect VSS CMG I=gd*((v(OUTP)+v(OUTN))/2-v(VCM))
rdetect CMG BIAS {rd}
cdetect CMG VSS 600p
bbias BIAS VSS V=1

* sinks, 25 uA each at CMG = 1 V, so the output common mode sits at VCM
rn1 VDD N1 {rn}
rn2 VDD N2 {rn}
cn1 N1 VSS {1/(6.283185307179586*rn*fn)}
cn2 N2 VSS {1/(6.283185307179586*rn*fn)}
M9_1 N1 CMG VSS VSS nmos_square W=2u L=1u
M9_2 N2 CMG VSS VSS nmos_square W=2u L=1u
.ends opamp

* square law, gm 100 uS at 25 uA, and 200 pF of gate overlap on each sink
.model nmos_square nmos level=1 vto=0.5 kp=100u cgso=1e-4
