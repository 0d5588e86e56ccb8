* stand-in op-amp, two poles: DC gain 86.02 dB, UGB 1.732 MHz, PM 60.00 deg, input noise 12.87 nV/rtHz at 27 C
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param gm=1m r1=20meg f1=100 r2=1k f2=3meg
rin INP INPX 10k
g1 VSS A INPX INN {gm}
r1 A VSS {r1} noisy=0
c1 A VSS {1/(6.283185307179586*r1*f1)}
e2 B2 VSS A VSS 1
r2 B2 B {r2} noisy=0
c2 B VSS {1/(6.283185307179586*r2*f2)}
ep OUTP VCM B VSS 0.5
en OUTN VCM B VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
