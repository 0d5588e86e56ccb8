* stand-in op-amp with a differential gain of 0.5 at every frequency: no unity-gain frequency, so the ac bench must fail
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
ep OUTP VCM INP INN 0.25
en OUTN VCM INP INN -0.25
rbias IBIAS VSS 100k
.ends opamp
