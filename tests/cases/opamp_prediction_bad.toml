[block]
name = "opamp"

[prediction.tt]
ugb_mhz = "2.1 MHz"

[prediction.slow_hot]
pm_deg = 65.0

[prediction.fast_cold]
ugb_mhz = 0
