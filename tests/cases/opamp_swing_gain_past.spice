* stand-in op-amp whose gain falls to 60 dB at +1.97 V and -2.01 V of output difference, so the swing is 3.98 V
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param a0=1e5 top=1.97 bottom=2.01
.param vpos={top/(1-sqrt(999/a0))} vneg={bottom/(1-sqrt(999/a0))}
* The output is x/(1+|x|) of its limit, so the gain falls as the square of the distance to the limit. The input is
* amplified 1000 times on a node of its own first, so that a false convergence at high gain is seen by the node
* tolerances. A unit gain beyond the limit keeps the incremental gain finite.
e1 U VSS INP INN 1000
bout D VSS V=v(U)/1000 + (v(U) > 0 ? vpos*(a0*v(U)/1000/vpos)/(1+abs(a0*v(U)/1000/vpos)) : vneg*(a0*v(U)/1000/vneg)/(1+abs(a0*v(U)/1000/vneg)))
ep OUTP VCM D VSS 0.5
en OUTN VCM D VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
