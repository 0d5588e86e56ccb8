opamp differential slew rate
.lib cornerMOShv.lib mos_tt
.include ../../cells/opamp.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

x1 vdd 0 inp inn outp outn vcm ibias opamp
cp outp 0 5p
cn outn 0 5p

* Unity-gain differential follower driven by 2 V steps, each level held for
* 8 us. A slow tail of the rising step still slows the falling step, by 0.07 %
* after 6 us and by 0.03 % after 8 us (typical corner, schematic).
eout fb 0 outp outn 1
vdm dm 0 pulse(-1 1 1u 1n 1n 8u 18u)
einp inp vcm dm fb 0.5
einn inn vcm fb dm 0.5

.control
set num_threads=1
tran 5n 17u
let vout = v(outp,outn)
* 20 % to 80 % of each step
meas tran rise_start when vout=-0.6 rise=1
meas tran rise_end when vout=0.6 rise=1
meas tran fall_start when vout=0.6 fall=1
meas tran fall_end when vout=-0.6 fall=1
let rising = 1.2/(rise_end-rise_start)/1e6
let falling = 1.2/(fall_end-fall_start)/1e6
* the smaller of the two
let sr_v_per_us = (rising+falling-abs(rising-falling))/2
print sr_v_per_us
.endc
.end
