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

* Each side is swept at DC in 8 steps of 425 mV of vdm, and the gain is checked
* at each step out from zero until it falls below 60 dB or the common mode
* leaves VCM by 50 mV. The step that holds the edge is then swept again in 128
* steps of 3.3 mV and bisected in 7 checks, and the edge is interpolated in the
* last interval. Each check solves its operating point afresh, which a steep
* stage can place off the swept curve, so a check more than 5 mV from the sweep
* is an error. A search that fails prints no figure, so that the row cannot
* pass on it.
.control
set num_threads=1
* The ac analysis keeps its operating point as the plot before its own, so
* that a check solves one operating point, not two.
option keepopinfo
* the search state is kept in the const plot, which the analyses leave alone
let swept_vd = 0
let swept_cm = 0
let base = 0
let step = 0
let index = 0
let low = 0
let high = 0
let coarse = 0
let here = 0
let gain = 0
let loss = 0
let open = 0
let edge = 0
let top = 0
let failed = 0
foreach end 3.4 -3.4
  let const.edge = 0
  let const.low = -1
  let const.open = 0
  if const.failed = 0

    * coarse sweep
    let const.step = $end/8
    set step = "$&const.step"
    dc vdm 0 $end $step
    let const.swept_vd = v(outp,outn)
    let const.swept_cm = abs((v(outp)+v(outn))/2-v(vcm))
    destroy all
    let const.base = 0
    let const.index = 0
    let const.coarse = 1
    let const.open = 1

    * checks out from zero, then bisection of the step that holds the edge
    repeat 16
      alter vdm dc = const.base + const.index*const.step
      ac lin 1 1m 1m
      let const.here = vdb(outp,outn)
      setplot previous
      if abs(v(outp,outn)-const.swept_vd[const.index]) > 0.005
        echo "Error: the operating point at a check lies off the DC sweep"
        let const.failed = 1
        break
      end
      destroy all
      if const.here >= 60 & const.swept_cm[const.index] <= 0.05
        let const.low = const.index
        let const.gain = const.here
      else
        let const.high = const.index
        let const.loss = const.here
        if const.index = 0
          let const.open = 0
          break
        end
        if const.coarse
          let const.base = const.low*const.step
          let const.step = const.step/128
          set base = "$&const.base"
          set step = "$&const.step"
          * The sweep takes its start and step as printed, so the checks take
          * the printed values too. Its stop lies half a step beyond the 129th
          * point, so that rounding cannot drop that point.
          let const.base = $base
          let const.step = $step
          let stop = const.base + 128.5*const.step
          set stop = "$&stop"
          dc vdm $base $stop $step
          let const.swept_vd = v(outp,outn)
          let const.swept_cm = abs((v(outp)+v(outn))/2-v(vcm))
          destroy all
          let const.low = 0
          let const.high = 128
          let const.coarse = 0
        end
      end
      if const.coarse
        let const.index = const.low + 1
        if const.index > 8
          break
        end
      else
        if const.high - const.low = 1
          let const.open = 0
          break
        end
        let const.index = (const.low+const.high)/2
      end
    end
    if const.failed = 0 & const.open
      echo "Error: the search for the edge of the output range did not end"
      let const.failed = 1
    end
  end

  * edge within the last interval
  if const.failed = 0 & const.low >= 0
    let part = 1
    if const.loss < 60
      let part = (const.gain-60)/(const.gain-const.loss)
    end
    let cm_low = const.swept_cm[const.low]
    let cm_high = const.swept_cm[const.high]
    if cm_high > 0.05
      let cm_part = (0.05-cm_low)/(cm_high-cm_low)
      if cm_part < part
        let part = cm_part
      end
    end
    let vd_low = const.swept_vd[const.low]
    let const.edge = vd_low + part*(const.swept_vd[const.high]-vd_low)
  end

  if $end > 0
    let const.top = const.edge
  end
end
if const.failed = 0
  let vout_pp_v = const.top - const.edge
  print vout_pp_v
end
.endc
.end
