* stand-in op-amp whose output common mode drifts by +50 mV at +2.2 V and -50 mV at -1.7 V of output difference, so the swing is 3.9 V
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param a0=1e5 vsat=3 top=2.2 bottom=1.7
e1 U VSS INP INN 1000
bout D VSS V=v(U)/1000 + vsat*tanh(a0*v(U)/1000/vsat)
bcm C VSS V=v(D) > 0 ? 0.05*(v(D)/top)^2 : -0.05*(v(D)/bottom)^2
bp OUTP VCM V=v(C) + 0.5*v(D)
bn OUTN VCM V=v(C) - 0.5*v(D)
rbias IBIAS VSS 100k
.ends opamp
