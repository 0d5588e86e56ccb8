opamp common-mode detector gain across the output range
.lib cornerMOShv.lib mos_tt
.include ../../cells/opamp.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

* outputs held at a common mode and a difference, so the loop is open at the
* outputs and CMG carries the detector's answer
x1 vdd 0 inp inn outp outn vcm ibias opamp
vin inp vcm 0
vim inn vcm 0
vcmo cmo 0 dc 1.65 ac 1
vdiff diff 0 0
eoutp outp cmo diff 0 0.5
eoutn outn cmo diff 0 -0.5

* gain from the output common mode to CMG, every 0.2 V of output difference
* out to 2.1 V on each side (0.6 V to 2.7 V on each output), against the gain
* at zero difference
.control
set num_threads=1
let centre = 0
let ratio = 1
ac lin 1 1 1
let const.centre = abs(v(x1.cmg))
destroy all
foreach difference -2.1 -1.9 -1.7 -1.5 -1.3 -1.1 -0.9 -0.7 -0.5 -0.3 -0.1 0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9 2.1
  alter vdiff dc = $difference
  ac lin 1 1 1
  let here = abs(v(x1.cmg))/const.centre
  if here < const.ratio
    let const.ratio = here
  end
  destroy all
end
let detect_gain = const.centre
let detect_ratio_min = const.ratio
print detect_gain detect_ratio_min
.endc
.end
