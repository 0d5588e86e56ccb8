opamp supply current, offset, output common mode and M9 current
.lib cornerMOShv.lib mos_tt
.include opamp_probe.spice
.param vdd=3.3

* the reference current is drawn from vdd, so idd_ua counts it
vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

x1 vdd 0 inp inn outp outn vcm ibias n1 n2 m9d1 m9d2 cmg cmg opamp_probe
vm9_1 n1 m9d1 0
vm9_2 n2 m9d2 0
cp outp 0 5p
cn outn 0 5p

* unity-gain differential feedback, so the output difference is the offset
* of a source in series with inp
einp inp vcm outn outp 0.5
einn inn vcm outp outn 0.5

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let vos_mv = v(outp,outn)*1e3
* output common mode less VCM, signed
let vocm_err_mv = ((v(outp)+v(outn))/2-v(vcm))*1e3
* the smaller of the two sink currents
let m9_ua = (i(vm9_1)+i(vm9_2)-abs(i(vm9_1)-i(vm9_2)))/2*1e6
print idd_ua vos_mv m9_ua vocm_err_mv
.endc
.end
