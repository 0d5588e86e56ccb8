* stand-in op-amp, slew-limited: rising 3 V/us, falling 8 V/us, so the slew rate is 3 V/us
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param gm=1m cs=1p rise=3e6 fall=8e6
bslew VSS S I=min(max(gm*v(INP,INN), -fall*cs), rise*cs)
cs S VSS {cs}
rs S VSS 1g
ep OUTP VCM S VSS 0.5
en OUTN VCM S VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
