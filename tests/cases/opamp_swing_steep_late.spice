* stand-in op-amp whose gain falls to 60 dB at +2.7 V and -2.7 V of output difference in one step of gain 1e5; the check that goes off the swept curve lies inside the last coarse step, so the bisection must report an error
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param a0=1e5 top=2.7 bottom=2.7
.param vpos={top/(1-sqrt(999/a0))} vneg={bottom/(1-sqrt(999/a0))}
bout D VSS V=v(INP,INN) + (v(INP,INN) > 0 ? vpos*(a0*v(INP,INN)/vpos)/(1+abs(a0*v(INP,INN)/vpos)) : vneg*(a0*v(INP,INN)/vneg)/(1+abs(a0*v(INP,INN)/vneg)))
ep OUTP VCM D VSS 0.5
en OUTN VCM D VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
