opamp differential output swing
.lib cornerMOShv.lib mos_tt
.include ../../cells/opamp.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 5u

x1 vdd 0 inp inn outp outn vcm ibias opamp
cp outp 0 5p
cn outn 0 5p

* differential feedback closed at DC only: the DC level of vdm sets the output
* difference, and the gain at 1 mHz is the incremental DC gain there
eout fb 0 outp outn 1
rfb fb fbl 1meg noisy=0
cfb fbl 0 1meg
vdm dm 0 dc 0 ac 1
einp inp vcm dm fbl 0.5
einn inn vcm fbl dm 0.5

* Each side is swept at DC in 4 mV steps of the output difference. The gain is
* then checked out from zero every 100 mV, and after a miss again from the last
* pass every 20 mV and then every 4 mV, until the gain falls below 60 dB or the
* common mode leaves VCM by 50 mV. The edge is interpolated in the last step.
* Each check solves its operating point afresh, which a steep stage can place
* off the swept curve, so a check more than 5 mV from the sweep is an error.
* A search that fails prints no figure, so that the row cannot pass on it.
.control
set num_threads=1
* the search state is kept in the const plot, which the analyses leave alone
let vd = 0
let cm = 0
let k = 0
let stride = 0
let last = 0
let gain = 0
let open = 0
let edge = 0
let top = 0
let step = 0
let failed = 0
foreach end 3.4 -3.4
  let const.step = $end/850
  set step = "$&const.step"
  dc vdm 0 $end $step
  let const.vd = v(outp,outn)
  let const.cm = abs((v(outp)+v(outn))/2-v(vcm))
  let const.k = 0
  let const.stride = 25
  let const.last = 0
  let const.edge = 0
  let const.open = 1
  repeat 60
    if const.k > 850
      break
    end
    alter vdm dc = const.k*const.step
    op
    if abs(v(outp,outn)-const.vd[const.k]) > 0.005
      echo "Error: the operating point at a check lies off the DC sweep"
      let const.failed = 1
      break
    end
    ac lin 1 1m 1m
    let here = vdb(outp,outn)
    if here >= 60 & const.cm[const.k] <= 0.05
      let const.last = const.k
      let const.gain = here
      let const.edge = const.vd[const.k]
    else
      if const.k = 0
        let const.open = 0
        break
      end
      if const.stride = 1
        let part = 1
        if here < 60
          let part = (const.gain-60)/(const.gain-here)
        end
        if const.cm[const.k] > 0.05
          let cmpart = (0.05-const.cm[const.last])/(const.cm[const.k]-const.cm[const.last])
          if cmpart < part
            let part = cmpart
          end
        end
        let const.edge = const.vd[const.last] + part*(const.vd[const.k]-const.vd[const.last])
        let const.open = 0
        break
      end
      let const.stride = const.stride/5
      let const.k = const.last
    end
    let const.k = const.k + const.stride
    destroy all
  end
  if const.failed = 0 & const.open
    echo "Error: the search for the edge of the output range did not end"
    let const.failed = 1
  end
  if $end > 0
    let const.top = const.edge
  end
  destroy all
end
if const.failed = 0
  let vout_pp_v = const.top - const.edge
  print vout_pp_v
end
.endc
.end
