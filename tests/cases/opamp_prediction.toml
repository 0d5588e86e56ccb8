# design point with predictions for the ugb_error.py tests; the simulated ugb_mhz of ac_run.txt is 2.0

[block]
name = "opamp"
ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]

[prediction.tt]
ugb_mhz = 2.502

[prediction.slow_hot]
ugb_mhz = 2.498

[prediction.fast_cold]
ugb_mhz = 1.5

[prediction.slow_fast]
ugb_mhz = 2.0

[prediction.fast_slow]
ugb_mhz = 2.0
