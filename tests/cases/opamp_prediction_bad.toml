[block]
name = "opamp"

[prediction.tt]
ugb_mhz = 2.0
ugb_eq9_mhz = "2.1 MHz"

[prediction.slow_hot]
pm_deg = 65.0

[prediction.fast_cold]
ugb_mhz = 2.0
ugb_eq9_mhz = 0

[prediction.slow_fast]
ugb_eq9_mhz = 2.1

[prediction.fast_slow]
ugb_mhz = "2.0 MHz"
ugb_eq9_mhz = 2.1

[prediction.eq9_missing]
ugb_mhz = 2.0

[prediction.node_nan]
ugb_mhz = nan
ugb_eq9_mhz = 2.1

[prediction.eq9_true]
ugb_mhz = 2.0
ugb_eq9_mhz = true
