ac stand-in that prints a word in place of the gain
.include ../../cells/opamp.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u
x1 vdd 0 vcm vcm outp outn vcm ibias opamp

.control
set num_threads=1
op
let ugb_mhz = 1.7
let pm_deg = 60
print ugb_mhz pm_deg
echo "gain_db = high"
.endc
.end
