# design point with predictions for the ugb_error.py tests; the simulated ugb_mhz of ac_run.txt is 2.0
# the eq. 9 form and the node form differ at tt and fast_cold, in both orders, so a swapped key shows

[block]
name = "opamp"
ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]

[prediction.tt]
ugb_mhz = 2.4
ugb_eq9_mhz = 2.502

[prediction.slow_hot]
ugb_mhz = 2.1
ugb_eq9_mhz = 2.498

[prediction.fast_cold]
ugb_mhz = 1.9
ugb_eq9_mhz = 1.5

[prediction.slow_fast]
ugb_mhz = 2.0
ugb_eq9_mhz = 2.0

[prediction.fast_slow]
ugb_mhz = 2.0
ugb_eq9_mhz = 2.0
