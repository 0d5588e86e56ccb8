* stand-in op-amp whose detector gain is 20 at zero output difference and falls to 0.51 of that at +2.1 V and 0.75 at -2.1 V
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param gain=20 top=3 bottom=4.2
bshape K VSS V=v(OUTP,OUTN) > 0 ? 1-(v(OUTP,OUTN)/top)^2 : 1-(v(OUTP,OUTN)/bottom)^2
bdetect CMG VSS V=1 + gain*v(K)*((v(OUTP)+v(OUTN))/2-v(VCM))
rbias IBIAS VSS 100k
.ends opamp
