opamp differential gain, unity-gain frequency and phase margin
.lib cornerMOShv.lib mos_tt
.include ../../cells/opamp.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

x1 vdd 0 inp inn outp outn vcm ibias opamp
cp outp 0 5p
cn outn 0 5p

* differential unity-gain feedback through a low-pass of 1e12 s, so the loop
* sets the operating point and is open at every frequency of the sweep
eout fb 0 outp outn 1
rfb fb fbl 1meg noisy=0
cfb fbl 0 1meg
vdm dm 0 dc 0 ac 1
einp inp vcm dm fbl 0.5
einn inn vcm fbl dm 0.5

.control
set num_threads=1
ac dec 100 1m 1g
let gain = vdb(outp,outn)
let phase = cph(v(outp,outn))*180/pi
meas ac gain_db find gain at=1m
meas ac ugb_hz when gain=0
meas ac phase_ugb find phase when gain=0
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_ugb
print ugb_mhz pm_deg
.endc
.end
