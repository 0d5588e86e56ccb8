* stand-in op-amp with a DC gain of 50 dB at every output difference, so that no output range holds 60 dB and the swing is 0 V
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
bout D VSS V=316*v(INP,INN)
ep OUTP VCM D VSS 0.5
en OUTN VCM D VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
