* stand-in op-amp whose gain stays above 60 dB out to 3.4 V of output difference, so the swing search cannot end and must report an error
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param a0=1e5 vsat=5
e1 U VSS INP INN 1000
bout D VSS V=v(U)/1000 + vsat*tanh(a0*v(U)/1000/vsat)
ep OUTP VCM D VSS 0.5
en OUTN VCM D VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
