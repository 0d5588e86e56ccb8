opamp common-mode loop gain
.lib cornerMOShv.lib mos_tt
.include opamp_probe.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

* The common-mode loop closes inside the cell, and only its gate net CMG
* reaches the M9 sinks. The loop is cut there, in the probed copy, and measured
* by voltage and current injection (Middlebrook), which keeps the loop closed
* at DC and counts the loading of the M9 gates on the detector.
x1 vdd 0 inp inn outp outn vcm ibias n1 n2 n1 n2 cmg m9g opamp_probe
vreturn cut cmg 0
vinject m9g cut dc 0 ac 1
iinject 0 cut dc 0 ac 0
cp outp 0 5p
cn outn 0 5p

* differential feedback closed at DC only, as in the ac bench
eout fb 0 outp outn 1
rfb fb fbl 1meg noisy=0
cfb fbl 0 1meg
einp inp vcm 0 fbl 0.5
einn inn vcm fbl 0 0.5

.control
set num_threads=1
ac dec 100 1 1g
let tv = -v(cut)/v(m9g)
alter vinject acmag=0
alter iinject acmag=1
ac dec 100 1 1g
let ti = -i(vreturn)/i(vinject)
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let gain = db(loop)
let phase = cph(loop)*180/pi
meas ac loop_ugb_hz when gain=0
meas ac phase_ugb find phase when gain=0
let pm_deg = 180 + phase_ugb
print pm_deg
.endc
.end
