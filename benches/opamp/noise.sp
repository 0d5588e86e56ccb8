opamp input-referred noise at 10 kHz
.lib cornerMOShv.lib mos_tt
.include ../../cells/opamp.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

x1 vdd 0 inp inn outp outn vcm ibias opamp
cp outp 0 5p
cn outn 0 5p

* differential feedback closed at DC only, as in the ac bench
eout fb 0 outp outn 1
rfb fb fbl 1meg noisy=0
cfb fbl 0 1meg
vdm dm 0 dc 0 ac 1
einp inp vcm dm fbl 0.5
einn inn vcm fbl dm 0.5

.control
set num_threads=1
noise v(outp,outn) vdm lin 1 10k 10k
let vn_10k_nv = inoise_spectrum*1e9
print vn_10k_nv
.endc
.end
