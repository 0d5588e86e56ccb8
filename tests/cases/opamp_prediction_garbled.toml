[block]
name = "opamp"

[prediction.tt
ugb_mhz = 2.0
