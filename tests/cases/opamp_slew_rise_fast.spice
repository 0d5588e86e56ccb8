* stand-in op-amp, slew-limited: rising 10 V/us, falling 4 V/us, so the slew rate is 4 V/us
.subckt opamp VDD VSS INP INN OUTP OUTN VCM IBIAS
.param gm=1m cs=1p rise=10e6 fall=4e6
bslew VSS S I=min(max(gm*v(INP,INN), -fall*cs), rise*cs)
cs S VSS {cs}
rs S VSS 1g
ep OUTP VCM S VSS 0.5
en OUTN VCM S VSS -0.5
rbias IBIAS VSS 100k
.ends opamp
