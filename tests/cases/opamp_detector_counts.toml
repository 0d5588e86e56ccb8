# layout case: designs/opamp.toml as it stood before commit e128d6f, with MC1, MC2, MC5, MC6 and MC10 at two instances and MC9, MC11, MC12 and MC13 at four, each of half the width

[block]
name = "opamp"
ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]
method = "layout case"

[[device]]
name = "M0"
kind = "pmos"
group = "tail"
w = 40.0
l = 2.0
ng = 4
count = 8
pins = { d = "TAIL", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "M1"
kind = "pmos"
group = "input pair"
w = 100.0
l = 0.8
ng = 10
count = 12
pins = { d = "P1", g = "INP", s = "TAIL", b = "VDD" }

[[device]]
name = "M2"
kind = "pmos"
group = "input pair"
w = 100.0
l = 0.8
ng = 10
count = 12
pins = { d = "P2", g = "INN", s = "TAIL", b = "VDD" }

[[device]]
name = "M3"
kind = "nmos"
group = "diode load"
w = 8.0
l = 2.0
ng = 1
count = 1
pins = { d = "P1", g = "P1", s = "VSS", b = "VSS" }

[[device]]
name = "M4"
kind = "nmos"
group = "diode load"
w = 8.0
l = 2.0
ng = 1
count = 1
pins = { d = "P2", g = "P2", s = "VSS", b = "VSS" }

[[device]]
name = "M3B"
kind = "nmos"
group = "bleed"
w = 10.0
l = 10.0
ng = 1
count = 14
pins = { d = "P1", g = "NB", s = "VSS", b = "VSS" }

[[device]]
name = "M4B"
kind = "nmos"
group = "bleed"
w = 10.0
l = 10.0
ng = 1
count = 14
pins = { d = "P2", g = "NB", s = "VSS", b = "VSS" }

[[device]]
name = "M5_1"
kind = "nmos"
group = "mirror feed"
w = 1.1
l = 10.0
ng = 1
count = 2
pins = { d = "G7_1", g = "P1", s = "VSS", b = "VSS" }

[[device]]
name = "M5_2"
kind = "nmos"
group = "mirror feed"
w = 1.1
l = 10.0
ng = 1
count = 2
pins = { d = "G7_2", g = "P2", s = "VSS", b = "VSS" }

[[device]]
name = "M6_1"
kind = "nmos"
group = "output sink"
w = 1.1
l = 10.0
ng = 1
count = 1
pins = { d = "N1", g = "P1", s = "VSS", b = "VSS" }

[[device]]
name = "M6_2"
kind = "nmos"
group = "output sink"
w = 1.1
l = 10.0
ng = 1
count = 1
pins = { d = "N2", g = "P2", s = "VSS", b = "VSS" }

[[device]]
name = "M6C_1"
kind = "nmos"
group = "output cascode"
w = 2.0
l = 2.0
ng = 1
count = 1
pins = { d = "OUTP", g = "VCN", s = "N1", b = "VSS" }

[[device]]
name = "M6C_2"
kind = "nmos"
group = "output cascode"
w = 2.0
l = 2.0
ng = 1
count = 1
pins = { d = "OUTN", g = "VCN", s = "N2", b = "VSS" }

[[device]]
name = "M7_1"
kind = "pmos"
group = "mirror diode"
w = 1.5
l = 1.0
ng = 1
count = 2
pins = { d = "G7_1", g = "G7_1", s = "VDD", b = "VDD" }

[[device]]
name = "M7_2"
kind = "pmos"
group = "mirror diode"
w = 1.5
l = 1.0
ng = 1
count = 2
pins = { d = "G7_2", g = "G7_2", s = "VDD", b = "VDD" }

[[device]]
name = "M8_1"
kind = "pmos"
group = "output source"
w = 1.5
l = 1.0
ng = 1
count = 1
pins = { d = "Q1", g = "G7_2", s = "VDD", b = "VDD" }

[[device]]
name = "M8_2"
kind = "pmos"
group = "output source"
w = 1.5
l = 1.0
ng = 1
count = 1
pins = { d = "Q2", g = "G7_1", s = "VDD", b = "VDD" }

[[device]]
name = "M8C_1"
kind = "pmos"
group = "output cascode"
w = 2.0
l = 2.0
ng = 1
count = 1
pins = { d = "OUTP", g = "VCP", s = "Q1", b = "VDD" }

[[device]]
name = "M8C_2"
kind = "pmos"
group = "output cascode"
w = 2.0
l = 2.0
ng = 1
count = 1
pins = { d = "OUTN", g = "VCP", s = "Q2", b = "VDD" }

[[device]]
name = "M9_1"
kind = "nmos"
group = "common-mode sink"
w = 1.0
l = 8.0
ng = 1
count = 1
pins = { d = "N1", g = "CMG", s = "VSS", b = "VSS" }

[[device]]
name = "M9_2"
kind = "nmos"
group = "common-mode sink"
w = 1.0
l = 8.0
ng = 1
count = 1
pins = { d = "N2", g = "CMG", s = "VSS", b = "VSS" }

[[device]]
name = "M10_1"
kind = "pmos"
group = "fixed source"
w = 1.0
l = 8.0
ng = 1
count = 1
pins = { d = "Q1", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "M10_2"
kind = "pmos"
group = "fixed source"
w = 1.0
l = 8.0
ng = 1
count = 1
pins = { d = "Q2", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "MC1"
kind = "pmos"
group = "cmfb"
w = 4.0
l = 2.0
ng = 1
count = 2
pins = { d = "CP1", g = "CP1", s = "VDD", b = "VDD" }

[[device]]
name = "MC2"
kind = "nmos"
group = "cmfb"
w = 4.0
l = 1.0
ng = 1
count = 2
pins = { d = "CP1", g = "VBX", s = "XS", b = "VSS" }

[[device]]
name = "MC3"
kind = "nmos"
group = "cmfb"
w = 2.0
l = 10.0
ng = 1
count = 1
pins = { d = "XS", g = "OUTP", s = "VSS", b = "VSS" }

[[device]]
name = "MC4"
kind = "nmos"
group = "cmfb"
w = 2.0
l = 10.0
ng = 1
count = 1
pins = { d = "XS", g = "OUTN", s = "VSS", b = "VSS" }

[[device]]
name = "MC5"
kind = "pmos"
group = "cmfb"
w = 4.0
l = 2.0
ng = 1
count = 2
pins = { d = "CP2", g = "CP2", s = "VDD", b = "VDD" }

[[device]]
name = "MC6"
kind = "nmos"
group = "cmfb"
w = 4.0
l = 1.0
ng = 1
count = 2
pins = { d = "CP2", g = "VBX", s = "XR", b = "VSS" }

[[device]]
name = "MC7"
kind = "nmos"
group = "cmfb"
w = 2.0
l = 10.0
ng = 1
count = 1
pins = { d = "XR", g = "VCM", s = "VSS", b = "VSS" }

[[device]]
name = "MC8"
kind = "nmos"
group = "cmfb"
w = 2.0
l = 10.0
ng = 1
count = 1
pins = { d = "XR", g = "VCM", s = "VSS", b = "VSS" }

[[device]]
name = "MC9"
kind = "pmos"
group = "cmfb"
w = 4.0
l = 2.0
ng = 1
count = 4
pins = { d = "CMG", g = "CP1", s = "VDD", b = "VDD" }

[[device]]
name = "MC10"
kind = "nmos"
group = "cmfb"
w = 1.0
l = 4.0
ng = 1
count = 2
pins = { d = "CMG", g = "CMG", s = "VSS", b = "VSS" }

[[device]]
name = "MC11"
kind = "pmos"
group = "cmfb"
w = 4.0
l = 2.0
ng = 1
count = 4
pins = { d = "CR", g = "CP2", s = "VDD", b = "VDD" }

[[device]]
name = "MC12"
kind = "nmos"
group = "cmfb"
w = 2.0
l = 2.0
ng = 1
count = 4
pins = { d = "CR", g = "CR", s = "VSS", b = "VSS" }

[[device]]
name = "MC13"
kind = "nmos"
group = "cmfb"
w = 2.0
l = 2.0
ng = 1
count = 4
pins = { d = "CMG", g = "CR", s = "VSS", b = "VSS" }

[[device]]
name = "MC14"
kind = "pmos"
group = "cmfb"
w = 2.0
l = 4.0
ng = 1
count = 1
pins = { d = "CMG", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "MB1"
kind = "nmos"
group = "bias"
w = 20.0
l = 1.0
ng = 2
count = 1
pins = { d = "IBIAS", g = "IBIAS", s = "VSS", b = "VSS" }

[[device]]
name = "MB2"
kind = "nmos"
group = "bias"
w = 20.0
l = 1.0
ng = 2
count = 4
pins = { d = "PB", g = "IBIAS", s = "RW", b = "VSS" }

[[device]]
name = "RB"
kind = "rppd"
group = "bias"
w = 1.0
l = 38.0
ng = 1
count = 1
pins = { a = "RW", b = "VSS", bn = "VSS" }

[[device]]
name = "MB3"
kind = "pmos"
group = "bias"
w = 10.0
l = 2.0
ng = 1
count = 1
pins = { d = "PB", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "MB4"
kind = "pmos"
group = "bias"
w = 10.0
l = 2.0
ng = 1
count = 1
pins = { d = "NB", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "MB5"
kind = "nmos"
group = "bias"
w = 10.0
l = 10.0
ng = 1
count = 1
pins = { d = "NB", g = "NB", s = "VSS", b = "VSS" }

[[device]]
name = "MB6"
kind = "pmos"
group = "bias"
w = 10.0
l = 2.0
ng = 1
count = 1
pins = { d = "VCN", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "MB7"
kind = "nmos"
group = "bias"
w = 1.0
l = 2.0
ng = 1
count = 1
pins = { d = "VCN", g = "VCN", s = "VSS", b = "VSS" }

[[device]]
name = "MB8"
kind = "nmos"
group = "bias"
w = 10.0
l = 10.0
ng = 1
count = 1
pins = { d = "VCP", g = "NB", s = "VSS", b = "VSS" }

[[device]]
name = "MB9"
kind = "pmos"
group = "bias"
w = 2.0
l = 2.0
ng = 1
count = 1
pins = { d = "VCP", g = "VCP", s = "VDD", b = "VDD" }

[[device]]
name = "MB10"
kind = "pmos"
group = "bias"
w = 10.0
l = 2.0
ng = 1
count = 1
pins = { d = "VBX", g = "PB", s = "VDD", b = "VDD" }

[[device]]
name = "MB11"
kind = "nmos"
group = "bias"
w = 2.0
l = 4.0
ng = 1
count = 1
pins = { d = "VBX", g = "VBX", s = "VSS", b = "VSS" }
