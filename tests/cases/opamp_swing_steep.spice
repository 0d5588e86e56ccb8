* stand-in op-amp whose gain falls to 60 dB at +2.03 V and -1.99 V of output difference in one step of gain 1e5, so the swing is 4.02 V
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param a0=1e5 top=2.03 bottom=1.99
.param vpos={top/(1-sqrt(999/a0))} vneg={bottom/(1-sqrt(999/a0))}
bout D VSS V=v(INP,INN) + (v(INP,INN) > 0 ? vpos*(a0*v(INP,INN)/vpos)/(1+abs(a0*v(INP,INN)/vpos)) : vneg*(a0*v(INP,INN)/vneg)/(1+abs(a0*v(INP,INN)/vneg)))
ep OUTP VCM D VSS 0.5
en OUTN VCM D VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
