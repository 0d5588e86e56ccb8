Front-end op-amp
================

The op-amp is the fully differential amplifier of the first integrator of a single-bit delta-sigma modulator, after the low-noise integrator paper (Section 5). A PMOS input pair drives diode loads with bleed sources (the preamplifier), and the two preamplifier nodes drive a class-AB output stage whose only compensation is the 5 pF load on each output. Every device is a ``sg13_hv_nmos`` or ``sg13_hv_pmos`` of IHP SG13G2, apart from one ``rppd`` resistor in the bias. The design point is designs/opamp.toml, written by ``frame-sizer size opamp`` from the design basis (specs/basis.toml) and the tool's own gm/ID tables (The sizing tool). Its predictions at every corner of the specification are made from the tables alone. The hand-sized point that preceded it is kept as tests/cases/opamp_hand.toml, and it is the search's starting point.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - INP, INN
     - input
     - differential input, common mode 1.65 V
   * - OUTP, OUTN
     - output
     - differential output, 5 pF on each in every bench
   * - VCM
     - input
     - output common-mode reference, 1.65 V
   * - IBIAS
     - input
     - 5 uA reference current, sourced into the pin from VDD

Operation
---------

IBIAS flows into the diode MB1. MB2, four times MB1 with RB (about 10 kohm of rppd) in its source, forms a degenerated mirror. Its current (5.6 uA at tt) is set by RB and the logarithm of the mirror ratio, in the manner of a constant-gm reference. The input pair's transconductance ranges from 1.48 mS at slow_hot to 2.07 mS at fast_cold (designs/opamp.toml), and its unity-gain frequency with it. The PMOS diode MB3 turns this current into PB, from which the tail M0 (32 units, 178 uA), the NMOS bias NB for the bleeds, the cascode biases VCN and VCP, the detector bias VBX and the fixed sources M10 are derived.

The input pair M1 and M2 (12 instances of 100/0.8 um each) runs in weak inversion at gm/ID 19 (tt). The bleeds M3B and M4B take 78.7 uA of the 89.3 uA of each side, so the diodes M3 and M4 carry 10.7 uA. The preamplifier gain, gm1 over the conductance of P1, is 19.8 (20.9 with gm3 alone). Each output is sunk by M6 from its own side (gate P1 for OUTP) and sourced by M8, which mirrors the diode M7 of the opposite side. M5 feeds M7 at twice the M6 current, which moves the mirror pole away from the unity-gain frequency. Both output paths are cascoded (M6C, M8C). M10 sources a fixed 0.14 uA at each output, so the common-mode sinks M9 carry a designed current in every mismatch sample.

The common-mode detector senses the outputs with a pair of NMOS devices in triode (MC3, MC4), whose summed conductance follows the output common mode and not the difference. A reference pair at VCM (MC7, MC8) sets the target. Both pairs sit under cascodes (MC2, MC6) that hold their drains between 0.21 V and 0.29 V over the corners, in the table-based operating points of designs/opamp.toml. The difference of the two branch currents, on a standing current from MC14, flows into the diode MC10 that drives the M9 gates.

Unity-gain frequency follows eq. 9 of the low-noise integrator paper, wt = 2 gm1 gm6 / (gm3 Cout), with gm3 the transconductance of the diode load M3, gm6 the mean of the sink and source path transconductances and Cout the load plus the output node's own capacitance. The node P1 is held by more than gm3, because the output conductances of M3, the bleed M3B and the input device M1 load it too. The sizer therefore uses the node form wt = 2 gm1 gm6 / (gP Cout), with gP the conductance of P1. At tt gP is 86.79 uS against a gm3 of 82.22 uS (designs/opamp.toml), so eq. 9 as the paper writes it reads 5.5 % higher (2.701 MHz against 2.559 MHz), and 5.5 % to 5.7 % higher over the five corners. The design point carries both forms at every corner, with and without the wiring estimate.

.. list-table::
   :header-rows: 1

   * - form
     - with the wiring estimate
     - without wiring
   * - eq. 9 as written (gm3)
     - ugb_eq9_mhz, wt_eq9_mrad_s
     - ugb_eq9_schematic_mhz
   * - node form (gP)
     - ugb_mhz, wt_mrad_s
     - ugb_schematic_mhz

The sizer's rows and search use the node form. The ugb_prediction row of the specification judges eq. 9 as written, and the ac bench's post script prints the error of the node form beside it (Unity-gain frequency in two forms).

Devices
-------

Widths and lengths are in um and belong to one instance. Count instances are placed in parallel. Currents and gm/ID are those of the whole device at tt, from the table-based operating point of designs/opamp.toml.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - role
     - W/L
     - fingers
     - count
     - current (uA)
     - gm/ID (1/V)
   * - M0
     - pmos
     - tail
     - 40/2
     - 4
     - 8
     - 179
     - 6.6
   * - M1, M2
     - pmos
     - input pair
     - 100/0.8
     - 10
     - 12
     - 89.3
     - 19
   * - M3, M4
     - nmos
     - diode loads
     - 8/2
     - 1
     - 1
     - 10.7
     - 7.7
   * - M3B, M4B
     - nmos
     - bleeds
     - 10/10
     - 1
     - 14
     - 78.7
     - 5.6
   * - M5_1, M5_2
     - nmos
     - mirror feeds
     - 1.1/10
     - 1
     - 2
     - 0.585
     - 7.2
   * - M6_1, M6_2
     - nmos
     - output sinks
     - 1.1/10
     - 1
     - 1
     - 0.284
     - 7.2
   * - M6C_1, M6C_2
     - nmos
     - sink cascodes
     - 2/2
     - 1
     - 1
     - 0.427
     - 15
   * - M7_1, M7_2
     - pmos
     - mirror diodes
     - 1.5/1
     - 1
     - 2
     - 0.585
     - 14
   * - M8_1, M8_2
     - pmos
     - output sources
     - 1.5/1
     - 1
     - 1
     - 0.29
     - 14
   * - M8C_1, M8C_2
     - pmos
     - source cascodes
     - 2/2
     - 1
     - 1
     - 0.427
     - 10
   * - M9_1, M9_2
     - nmos
     - common-mode sinks
     - 1/8
     - 1
     - 1
     - 0.143
     - 9.9
   * - M10_1, M10_2
     - pmos
     - fixed sources
     - 1/8
     - 1
     - 1
     - 0.137
     - 6.7
   * - MC1 to MC14
     - mixed
     - common-mode detector
     - 2/10 to 8/1
     - 1
     - 1
     - 0.54 to 12
     - 1.2 to 10
   * - MB1 to MB11, RB
     - mixed
     - bias
     - see designs/opamp.toml
     - 1 to 2
     - 1 to 4
     - 5.0 to 5.7
     - 3.2 to 25

Sizing
------

``frame-sizer size opamp`` chose the sizes of the input pair, tail, bleeds, diodes, output sinks and sources, the mirror ratio and the detector's mirrors and cascodes (MC1, MC2, MC5, MC6, MC9, MC11, MC12 and MC13) by a deterministic search from the starting sizes of specs/opamp.toml, with every other device kept (The sizing tool, Sizing). Every binding row holds at every corner in the table-based predictions with the design margins of specs/basis.toml (noise at most 17 nV/rtHz, phase margin with the wiring estimate and common-mode phase margin at least 68 and 53 degrees, DC gain at least 83 dB, supply current at most 320 uA), and so do the goals held in signoff/opamp.toml (UGB at least 2.058 MHz, 3-sigma offset estimate at most 1.6 mV, area at most 36 000 um2). The rows of the detector's budget hold too (The sizing tool, Sizing). Among the points that hold, the search minimised the worst-corner supply current plus the input pair area at 100 um2 a microampere and the gate area of the detector's sized devices. The rows judged over mismatch samples and ugb_prediction are left to signoff. The table gives the [sizing] tables of designs/opamp.toml as ``make views`` wrote them on commit fcd2159 (committed as 990787f), with the tables of key f535e4ba84615c5a. The detector's devices and the budget of its output common mode are given under Predicted spread of the output common mode and in The sizing tool (Sizing).

.. list-table::
   :header-rows: 1

   * - row
     - target
     - predicted, worst corner
     - slack
   * - phase_margin
     - at least 68 deg
     - 68.23 deg, fast_cold
     - 0.3 %
   * - noise
     - at most 17 nV/rtHz
     - 16.88 nV/rtHz, slow_hot
     - 0.7 %
   * - ugb (goal)
     - at least 2.058 MHz
     - 2.154 MHz, slow_hot
     - 4.7 %
   * - supply_current
     - at most 320 uA
     - 302.8 uA, fast_cold
     - 5.4 %
   * - area (goal)
     - at most 36 000 um2
     - 34 237 um2 as drawn
     - 4.9 %
   * - offset (goal, 3 sigma)
     - at most 1.6 mV
     - 1.165 mV, fast_slow
     - 27 %
   * - dc_gain
     - at least 83 dB
     - 117.3 dB, fast_cold
     - 41 %
   * - cm_phase_margin
     - at least 53 deg
     - 88.19 deg, fast_cold
     - 66 %

The share of the cascode MC2 in the sigma of the output common mode at fast_cold binds the point (2.993 mV against 3 mV), and among the rows of the specification the phase margin at fast_cold and the noise at slow_hot have the least slack. The tail current stayed at 8 instances (179 uA at tt). Against the point of commit 6603138, the last one sized before the detector, the search took the input pair from 12 to 10 instances of 100/0.8 um, the mirror ratio k from 2 to 1 and the mirror devices M7 and M8 from 1.5/1 um to 2/1.5 um, with the P node pole at 128 Mrad/s at tt. The pair's count takes even values only, so that each half of its mirrored common-centroid rows holds as many units of M1 as of M2. The fixed sources M10 stayed at 1/8 um.

The stretch rows still open were raised from the chosen point with every held row kept. The predicted output swing already exceeds 4 V at every corner (4.41 V at slow_hot), but the prediction counts only the saturation of the output devices, and the swing bench stops where the common-mode detector loses the output common mode (Predictions against simulation). The slew rate could not be raised above the point's 0.72 V/us at fast_cold, because each step that would raise it misses the noise row at slow_hot, the supply current at fast_cold, the output swing at tt, the detector's current at tt, the phase margin at fast_cold, the rest point at slow_hot or the share of one detector device at fast_cold. The slew row needs another circuit (a class-AB input stage or a slew boost), not other sizes.

The noise efficiency factor, NEF = vn sqrt(2 Itot / (pi UT 4kT)) with vn the thermal input noise density and Itot the whole supply current, is 6.07 at tt and 5.90 to 6.46 over the corners (designs/opamp.toml). The low-noise integrator paper (Sections 1 and 5) gives its op-amp an input-referred noise floor of -171 dB and its whole integrator 2.8 mW from 3.0 V. Read as a density of -171 dB relative to 1 V2/Hz (2.8 nV/rtHz) with all of the integrator's 0.93 mA in the op-amp at 300 K, that op-amp's NEF would be at most 3.3. The paper does not give the op-amp's own current, so this is a bound from the integrator's power, not the op-amp's figure.

Figures
-------

The figures below come from ``make signoff`` on commit 990787f with the fault patch of commit 2a11558, held to two cores (``taskset -c 2,3``), which ended in SIGNOFF FAIL only because signoff/pending still held the output_cm_error row that the run met. The CI run of ``.ci/run`` on commit 848c7b9 (a clean clone with an empty HOME, ``taskset -c 0,1``), with that row gone, ended in SIGNOFF OPEN with every row of the table below at the same figures to the digits printed. Every row is judged on the netlist that signoff extracted from the layout with wire resistance and capacitance (``parasitics = "rc"``, 2 510 fF and 1 885 resistors of wiring, 34 237 um2), at the five corners of the specification, over 10 mismatch samples at tt (20 for the offset) and over 20 samples at each of tt, fast_cold and slow_hot for the output common mode. The worst corner is given.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - result
     - worst at
   * - dc_gain
     - at least 80 dB
     - 114.6 dB
     - fast_cold
   * - noise (10 kHz, input referred)
     - at most 20 nV/rtHz
     - 17.05 nV/rtHz
     - slow_hot
   * - phase_margin
     - at least 60 deg
     - 68.5 deg
     - fast_cold
   * - supply_current
     - at most 400 uA
     - 299.9 uA
     - fast_cold
   * - ugb_prediction (eq. 9 as written)
     - at most 25 %
     - 8.94 %
     - slow_fast
   * - cm_phase_margin
     - at least 45 deg
     - 84.7 deg
     - fast_cold
   * - dc_gain_mc
     - at least 80 dB
     - 114.1 dB
     - tt, sample 1
   * - phase_margin_mc
     - at least 60 deg
     - 68.0 deg
     - tt, sample 9
   * - output_cm_error (mean plus and minus 3 sigma)
     - -50 mV to +50 mV
     - -28.8 mV to +20.4 mV
     - fast_cold
   * - ugb (stretch)
     - at least 1.96 MHz
     - 2.09 MHz
     - slow_hot
   * - offset (stretch, 3 sigma)
     - at most 2 mV
     - 1.15 mV (mean less 3 sigma -1.59 mV)
     - tt
   * - area (stretch)
     - at most 40 000 um2
     - 34 237 um2
     - 
   * - output_swing (stretch)
     - at least 4.0 V
     - 3.54 V, unmet
     - fast_cold
   * - slew (stretch)
     - at least 3.3 V/us
     - 0.711 V/us, unmet
     - fast_cold

The quarter_input_pair fault (the input pair's width divided by four in the design point, netlist and layout rebuilt from it) was caught by the noise row, at 27.8 nV/rtHz at slow_hot. The offset without mismatch is -5.2e-5 mV to -5.5e-5 mV at the five corners.

The table-based predictions of designs/opamp.toml (the unity-gain frequency in the node form and the phase margin, both with the wiring estimate) against the extracted netlist of the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - UGB predicted
     - UGB extracted
     - deviation
     - noise predicted
     - noise extracted
     - deviation
     - phase margin predicted
     - phase margin extracted
   * - tt
     - 2.450 MHz
     - 2.373 MHz
     - +3.23 %
     - 14.48 nV/rtHz
     - 14.64 nV/rtHz
     - -1.07 %
     - 69.10 deg
     - 69.38 deg
   * - slow_hot
     - 2.154 MHz
     - 2.086 MHz
     - +3.28 %
     - 16.88 nV/rtHz
     - 17.05 nV/rtHz
     - -0.97 %
     - 69.50 deg
     - 69.75 deg
   * - fast_cold
     - 2.836 MHz
     - 2.753 MHz
     - +3.01 %
     - 11.81 nV/rtHz
     - 11.97 nV/rtHz
     - -1.30 %
     - 68.23 deg
     - 68.53 deg
   * - slow_fast
     - 2.468 MHz
     - 2.389 MHz
     - +3.29 %
     - 14.32 nV/rtHz
     - 14.48 nV/rtHz
     - -1.14 %
     - 68.94 deg
     - 69.24 deg
   * - fast_slow
     - 2.433 MHz
     - 2.357 MHz
     - +3.24 %
     - 14.61 nV/rtHz
     - 14.79 nV/rtHz
     - -1.23 %
     - 69.22 deg
     - 69.53 deg

Extraction lowers the unity-gain frequency by about 3 % against the prediction with the wiring estimate, within the UGB margin of 5 %, and the phase-margin prediction with the wiring estimate, which was fitted on the hand-sized point's layout, lies 0.25 to 0.31 degrees below the extracted phase margin. The slew bench gives 0.711 V/us to 0.735 V/us, 1.2 % to 1.6 % below the predictions. The extracted DC gain (114.6 dB to 116.8 dB) lies 2.3 dB to 2.7 dB below the schematic's 117.3 dB to 119.1 dB (``frame-sizer check opamp`` in the same run), and the common-mode phase margin (84.7 deg to 85.4 deg) about 3 degrees below the schematic's. The layout before the detector's common-centroid rows gave 117.3 dB and 88.6 deg after extraction (CI run on commit 6603138) on the point of that commit. The wiring that lowers the gain has not been traced with benches/opamp/offset_nets.py or another study.

The CI run on commit 52c5a5f, whose layout split the detector's sensing pair between the halves (Layout), gave 129.1 dB to 133.0 dB of DC gain and an output common-mode spread of -46.5 mV to +55.6 mV at fast_cold.

In the runs on commits 5528229 and 52c5a5f the ugb_prediction row judged the node form (ugb_mhz, 2.42 % and 1.84 %). It now judges eq. 9 as written (ugb_eq9_mhz), 8.71 % to 8.94 % in the run of the table above (Unity-gain frequency in two forms).

Output common mode at rest
~~~~~~~~~~~~~~~~~~~~~~~~~~

The op bench prints vocm_err_mv, the output common mode less VCM, at every corner and mismatch sample. In the run above it lies between -7.84 mV (slow_hot) and -4.43 mV (fast_cold) at the five corners without mismatch. Over the mismatch samples the figures are as follows.

.. list-table::
   :header-rows: 1

   * - corner
     - least
     - greatest
     - mean
     - sigma
     - mean less 3 sigma
     - mean plus 3 sigma
   * - tt
     - -18.3 mV
     - 8.2 mV
     - -5.9 mV
     - 7.5 mV
     - -28.5 mV
     - 16.6 mV
   * - fast_cold
     - -18.1 mV
     - 10.7 mV
     - -4.2 mV
     - 8.2 mV
     - -28.8 mV
     - 20.4 mV
   * - slow_hot
     - -19.1 mV
     - 5.3 mV
     - -7.7 mV
     - 6.8 mV
     - -28.1 mV
     - 12.7 mV

The output_cm_error row is met at the three corners with 21 mV of room. The sigma is read from the 20 samples of each corner with the divisor 19, as signoff reads it. Before the detector was sized (the point of commit 6603138, MC12 and MC13 of 4/2 um) the same row spanned -96.4 mV to +81.8 mV at fast_cold with 26.4 mV to 29.7 mV of sigma (CI run on commit 7ab72f4), 14 mV of it from each of MC12 and MC13. The M9 current stays between 0.101 uA and 0.171 uA over the 60 samples and five corners of the run above, so M9 sinks a designed current in every sample.

Predicted spread of the output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``frame-sizer spread opamp`` predicts the output common mode at rest and its sigma over threshold mismatch from the tables alone, at tt, fast_cold and slow_hot. The table-based solution of the bias and of the common-mode loop's rest point (Predictions against simulation) is solved again with the threshold of one device raised and then lowered by 2 mV, and the difference of the two rest points gives that device's sensitivity. The devices of the two sides, which the solution holds equal, are shifted as a pair, and each device of a pair carries half of the pair's sensitivity. Each sensitivity is multiplied by the threshold sigma that the kit's coefficient (sg13g2_hv_nmos_delvto_mm or sg13g2_hv_pmos_delvto_mm) gives the device's area of all its instances, the coefficient that ``frame-sizer size`` reads for the offset estimate, and the contributions are summed in power. The mean is the rest point less VCM. Beside each contribution the command prints the one that ``frame-sizer size`` takes from the equations of the common-mode loop (The sizing tool, Sizing), which do not solve the bias again and leave out the preamplifier, the tail and the bias devices, and it prints the sigma of those equations under the sigma of the shifted solutions. The last line compares the largest magnitude of the mean plus 3.9 sigma with the window of 50 mV. The command took 32.5 s on one core in the run below.

The detector of the sized point (``make views`` on commit fcd2159, written as commit 990787f) has the following devices, with MC3, MC4, MC7 and MC8 (2/10 um), MC10 (2/4 um) and MC14 (2/4 um) as before. ``frame-sizer spread opamp`` on commit 990787f, with the tables of key f535e4ba84615c5a, gives the contributions below. Each cell of a corner gives the contribution of the shifted solutions first and that of the equations of the sizing second, and the devices of the two sides give one row each.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um) and count
     - sensitivity at tt (mV/mV)
     - threshold sigma (mV)
     - contribution at tt (mV)
     - contribution at fast_cold (mV)
     - contribution at slow_hot (mV)
   * - MC13 (copy sink)
     - 2/8, 4
     - -2.969
     - 0.875
     - 2.598, 2.615
     - 2.810, 2.824
     - 2.389, 2.357
   * - MC12 (copy diode)
     - 2/8, 4
     - +2.960
     - 0.875
     - 2.590, 2.608
     - 2.803, 2.816
     - 2.381, 2.349
   * - MC2 (sense cascode)
     - 8/2, 2
     - +1.905
     - 1.237
     - 2.358, 2.454
     - 2.946, 2.993
     - 2.009, 1.963
   * - MC6 (reference cascode)
     - 8/2, 2
     - -1.892
     - 1.237
     - 2.341, 2.439
     - 2.937, 2.982
     - 2.045, 1.947
   * - MC1 (sense load)
     - 1/6, 2
     - -1.161
     - 1.299
     - 1.508, 1.536
     - 1.507, 1.547
     - 1.468, 1.460
   * - MC5 (reference load)
     - 1/6, 2
     - +1.151
     - 1.299
     - 1.495, 1.519
     - 1.500, 1.537
     - 1.450, 1.437
   * - MC9 (sense copy)
     - 1/6, 4
     - +1.174
     - 0.919
     - 1.079, 1.088
     - 1.080, 1.096
     - 1.050, 1.034
   * - MC11 (reference copy)
     - 1/6, 4
     - -1.164
     - 0.919
     - 1.070, 1.076
     - 1.075, 1.089
     - 1.037, 1.018
   * - M8_1, M8_2 (output sources)
     - 2/1.5, 1
     - -0.382
     - 2.598
     - 0.992, 0.977
     - 0.861, 0.895
     - 1.015, 1.013
   * - M7_1, M7_2 (mirror diodes)
     - 2/1.5, 1
     - +0.381
     - 2.598
     - 0.991, 0.975
     - 0.860, 0.894
     - 1.013, 1.011
   * - MC3, MC4 (sensing pair)
     - 2/10, 1
     - +0.500
     - 1.565
     - 0.783, 0.783
     - 0.783, 0.783
     - 0.783, 0.783
   * - MC7, MC8 (reference pair)
     - 2/10, 1
     - -0.495
     - 1.565
     - 0.775, 0.770
     - 0.779, 0.776
     - 0.771, 0.764
   * - MC10 (CMG diode)
     - 2/4, 1
     - -0.259
     - 2.475
     - 0.641, 0.641
     - 0.593, 0.598
     - 0.665, 0.643
   * - M5_1, M5_2 (bleeds)
     - 1.1/10, 1
     - -0.206
     - 2.111
     - 0.434, 0.443
     - 0.375, 0.383
     - 0.474, 0.471
   * - M6_1, M6_2 (output sinks)
     - 1.1/10, 1
     - +0.202
     - 2.111
     - 0.425, 0.435
     - 0.366, 0.375
     - 0.466, 0.463
   * - M9_1, M9_2 (common-mode sinks)
     - 1/8, 1
     - +0.141
     - 2.475
     - 0.349, 0.352
     - 0.312, 0.315
     - 0.374, 0.366

Every other device contributes less than 0.3 mV at each corner. The diode MC10 and the sinks M9 give 0.31 mV to 0.67 mV, a quarter of the 3 mV that a single mirror or cascode device may take, so the search leaves their shapes as the topology gives them (M9 through the fitted M10, The sizing tool, Sizing).

.. list-table::
   :header-rows: 1

   * - corner
     - mean predicted
     - sigma predicted (shifted solutions, equations)
     - threshold study, rest and sigma
     - signoff samples, mean and sigma
     - sigma predicted against the samples
   * - tt
     - -4.65 mV
     - 6.26 mV, 6.35 mV
     - -4.56 mV, 6.37 mV
     - -5.94 mV, 7.51 mV
     - -16.7 %
   * - fast_cold
     - -2.47 mV
     - 6.82 mV, 6.91 mV
     - -2.49 mV, 6.92 mV
     - -4.20 mV, 8.20 mV
     - -16.9 %
   * - slow_hot
     - -6.96 mV
     - 5.86 mV, 5.76 mV
     - -6.52 mV, 5.78 mV
     - -7.70 mV, 6.81 mV
     - -14.0 %

The threshold study on the schematic of the same point (``taskset -c 4,5 .venv/bin/python benches/opamp/threshold_sensitivity.py --corner CORNER --jobs 2`` for tt, fast_cold and slow_hot, on commit 990787f with build/cells/opamp.spice written by ``make views``) places 1 mV in series with each of the 118 gates in turn, in 39 s, 53 s and 32 s on two cores. Its sigma lies 1.8 % (tt) and 1.5 % (fast_cold) above and 1.4 % (slow_hot) below the prediction of the shifted solutions, within the 20 % that the detector work asks for, and its rest point lies within 0.44 mV of the predicted mean. Its four instances of MC13 at tt give 1.313 mV each, 2.627 mV summed in power, against 2.598 mV predicted, and its two instances of MC2 give 1.744 mV each, 2.467 mV summed, against 2.358 mV. A shift in series with an NMOS gate lowers that device's threshold, so the study's sensitivities of the NMOS devices have the opposite sign of those above. The signoff samples are those of the run under Figures (20 samples at each corner after RC extraction), and the prediction of the shifted solutions lies 14.0 % to 16.9 % below them, within the 25 % that the detector work asks for. The samples also vary the current factor, which the prediction leaves out, and their estimate of sigma from 20 samples scatters by about a sixth. Without mismatch the extracted netlist rests 1.3 mV to 1.9 mV lower than the schematic in the threshold study (-6.12 mV at tt, -4.43 mV at fast_cold and -7.84 mV at slow_hot).

tests/test_spread.py holds the contribution of MC13 at tt within 5 % of its closed form, gm13 / gm9 x gm1 / Gdet times the threshold sigma, with gm from the table-based operating point and Gdet the detector transconductance of the common-mode loop prediction. tests/test_detector.py holds every contribution of the equations above 0.3 mV within 5 % of the shifted solutions and their sigma within 3 %, checks the sense of every large sensitivity, and holds the devices that the equations leave out below 0.15 mV in the shifted solutions.

The point of commit 6603138, before the detector was sized (MC12 and MC13 of 4/2 um, one instance each), gave 22.4 mV to 24.6 mV of sigma predicted and 94 mV to 100 mV of |mean| + 3.9 sigma, 14 mV each from MC12 and MC13. The threshold study gave 23.77 mV at tt on that point, and the signoff samples of the CI run on commit 7ab72f4 gave 26.4 mV to 29.7 mV (prediction 15 % to 17 % below).

Systematic offset with wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section describes the layout of the hand-sized point, which the mirrored layout (Layout) replaced. With wire resistance that op-amp had an input offset of 1.03 mV at tt without mismatch (1.00 mV to 1.06 mV over the corners, op bench of the run above), where the schematic and the capacitance-only extraction give less than 1e-8 mV (``signoff sim signoff/opamp.toml op --corner tt`` on each netlist, commit 82d0411). It comes from the VSS wiring under the bleeds M3B and M4B. ``benches/opamp/offset_nets.py`` (run on commit b939fe4, on the tt folder of ``signoff sim signoff/opamp.toml op --corner tt`` with RC extraction of the same layout) shorts the wiring resistance of each net in turn. Shorting VSS removes 1.24 mV, and with VSS as the only resistive net the offset is 1.23 mV. The VDD wiring of the mirror diodes M7 takes back 0.19 mV, and no other net moves the offset by more than 0.07 mV. The sources of the P1-side bleeds sit closer to the VSS port than those of the P2-side bleeds, while the diode that sets their gate NB sits further along the VSS wiring than both, so the P1-side bleeds sink more current, which the input pair must supply. Operating points printed from a copy of the tt run folder of the study (not committed) put the P1-side bleed sources 3.5 mV above the port on average, the P2-side ones 6.9 mV and the NB diode's source 7.35 mV, and give the P1-side bleeds 1.96 uA more current. The wiring of the two halves must be symmetric in resistance to remove it, which belongs to the layout of the sized point.

Predictions against simulation
------------------------------

The predictions of designs/opamp.toml are made from the gm/ID tables alone (The sizing tool). ``frame-sizer point opamp`` solves the bias at each corner from the tables: the IBIAS diode MB1, the constant-gm loop of MB2 and RB (RB from the kit's rppd model at the corner's resistor corner and temperature, tabulated beside the transistors), the mirrors from PB, NB, VCN, VBX and VCP, the tail and P nodes, the mirror node G7, the detector and reference branches, the node CMG, and the output cascode nodes. The output common mode is the rest point of the common-mode loop, where the sourced and sunk output currents are equal. Every node is a bracketed one-dimensional solution inside the tables, and a node without a solution there is an error that names it. Every device's operating point then feeds the hand equations (frame_sizer/equations.py), the same ones that ``frame-sizer check`` feeds with ngspice operating points.

``frame-sizer check opamp`` prints three columns at every corner: the table-based prediction of the design point, the same equations fed with an ngspice ``.op`` of the whole schematic, and the schematic's ``.ac``, ``.noise`` and common-mode loop bench. The schematic carries no wiring, so the unity-gain frequency and phase margin are compared with the predictions made without the wiring estimate. The thermal noise is compared with a ``.noise`` run at the frequency where the predicted flicker falls to 2 % of the thermal power (680 kHz to 748 kHz over the five corners of the sized point, in ``make signoff`` on commit 990787f, the run under Figures). The check fails ``make build`` when the table-based column is beyond 10 % (unity-gain frequency and noise), 3 dB (gain), 5 degrees (both phase margins) or 2 % (supply current). The goals inside that gate are 5 % on the unity-gain frequency and 10 % on noise. Every deck that the check writes carries the load, VCM and IBIAS of the design basis and names them in its second line. The line after ugb_schematic_mhz gives ugb_eq9_schematic_mhz, eq. 9 as written without the wiring estimate, against the same ``.ac``. It is neither gated nor marked, and the gate and the goal on the unity-gain frequency apply to ugb_schematic_mhz, the sizer's form. The table shows tt from ``frame-sizer check opamp`` in that run. Each figure is printed under its key in the design point, given in the first column.

.. list-table::
   :header-rows: 1

   * - figure
     - tables
     - op-point
     - schematic
     - tables deviation
   * - unity-gain frequency (ugb_schematic_mhz)
     - 2.460 MHz
     - 2.454 MHz
     - 2.443 MHz
     - +0.70 %
   * - DC gain (gain_db)
     - 118.2 dB
     - 118.3 dB
     - 118.3 dB
     - -0.09 dB
   * - phase margin (pm_schematic_deg)
     - 76.61 deg
     - 76.62 deg
     - 76.26 deg
     - +0.35 deg
   * - noise at 10 kHz (vn_10k_nv)
     - 14.48 nV/rtHz
     - 14.47 nV/rtHz
     - 14.49 nV/rtHz
     - -0.08 %
   * - thermal noise at 711 kHz (vn_thermal_nv)
     - 9.305 nV/rtHz
     - 9.312 nV/rtHz
     - 9.398 nV/rtHz
     - -0.99 %
   * - supply current (idd_ua)
     - 286.7 uA
     - 285.8 uA
     - 285.8 uA
     - +0.30 %
   * - common-mode phase margin (cm_pm_deg)
     - 88.37 deg
     - 88.37 deg
     - 88.03 deg
     - +0.34 deg

Over the five corners of the same run the table-based column is within +0.60 % to +0.76 % on the unity-gain frequency, -0.09 dB to +0.02 dB on gain, +0.31 to +0.39 degree on phase margin, -0.08 % to -0.21 % on noise at 10 kHz, -0.93 % to -1.06 % on thermal noise (680 kHz to 748 kHz), +0.13 % to +0.30 % on supply current and +0.31 to +0.37 degree on the common-mode phase margin. Every corner and figure is inside its goal. The hand-sized point (tests/cases/opamp_hand.toml) gave similar spreads in the same kind of run on commit 3033f8f. The output common mode at rest in the table-based solution is not gated.

The common-mode loop is predicted from the detector's transconductance (MC3 and MC4 under the cascode MC2), the mirror MC9 against MC1, the conductance of the node CMG, the gm of both M9 devices and the common-mode output resistance and capacitance, with poles at the outputs, XS, CP1, CMG and the N nodes. At tt its DC gain is 94.3 dB, its unity-gain frequency 155 kHz and its phase margin 88.4 degrees (designs/opamp.toml of commit 990787f). The output pole dominates, and the next pole (CMG, 69 Mrad/s) lies about 71 times above the loop's unity-gain frequency (0.97 Mrad/s), so the 5 degree gate tests the dominant pole and little else. The noise efficiency factor is given under Sizing.

The noise prediction sums the thermal and 10 kHz flicker drain noise of every device that reaches the differential output, each referred by its own gain. Flicker is taken from the PSP density at 1 Hz with the kit's flicker exponents (1.0 for NMOS, 1.152 for PMOS). Bias, tail and detector devices act on the common mode only and drop out. At slow_hot the prediction for the design point of commit 696ba45 splits as follows (nV/rtHz at 10 kHz): input pair 7.7, diode loads and bleeds 5.7, output sinks and sources 10.5, mirror path 7.4, common-mode sinks and fixed sources 4.4, output cascodes 0.05.

The phase-margin prediction takes the P node pole, the mirror doublet (pole gm7/C7 and zero at twice that frequency), the cascode nodes and the gm/cdg zero of each device in the signal path. The last term was 5.6 degrees at fast_cold in the operating point of the design point of commit 696ba45, summed over the input pair and the long weak-inversion devices M5, M6 and M8. The prediction with wiring (pm_deg in the design point) adds an effective wiring capacitance to each node of 20 fF plus 0.15 fF for each um of device width on the node. The estimate was fitted to the capacitance-only extraction of the layout of the hand-sized point, where the P nodes carried about 340 fF of wiring. For that point it predicted 67.3 deg at fast_cold against 66.9 deg with capacitance alone and 64.7 deg with wire resistance, because the estimate carries no resistance. It was kept unchanged for the sized point, whose layout it did not see, so the sized point's extraction tests it (Figures). It puts 194 fF of wiring on each P node of the point of commit 990787f, and 224 fF on those of the point of commit 6603138.

The capacitance of a node is the sum of the terms of the devices on it, with the wiring estimate added or left out. A gate adds cgg, which the kit's PSP instance reports without its overlaps, and each overlap whose other pin is not on the node: gate-source (cgsol), gate-drain (cgdol) and gate-bulk (cgbol, the instance's lp_cgbov once for each finger, zero for the PMOS). A drain adds its junction cjd and the gate-drain overlap. A diode's drain adds its junction and cdd less cdg, because the node carries the drain charge beside the gate charge and the drain charge falls as the gate rises, and its gate-drain overlap joins two pins on the node and counts nowhere. A source adds its junction cjs and cgs. The gate-source overlap is not added there, because N1, which holds the source of the cascode M6C, already reads 7.9 % above its ``.ac`` with cgs alone (table below).

``opamp.node_capacitance`` measures the differential capacitance of a node in the schematic at one corner, with the load, VCM and IBIAS of the design basis. An ac current of 1 A flows into the node and an opposite one into its image on the other side (P2 for P1), with the input signal off, so that the bias nets shared by both sides stay at rest. A current into P1 alone would also move NB through the gate-drain capacitance of the bleeds, which the NB mirror multiplies below the pole of NB. The capacitance is Im(Y)/w at 1 kHz, 10 kHz, 100 kHz and 1 MHz, and the measurement fails when these differ by more than 0.1 %. N1 is not flat below a few megahertz, so it is read at 10 MHz and 100 MHz with 0.5 % allowed between them. The table gives the figures at tt of ``taskset -c 4,5 .venv/bin/python -m pytest -q -s tests/test_node_capacitance.py`` on commit 6603138 (2 cores, the tables of key f535e4ba84615c5a), for the device sizes of designs/opamp.toml and the table-based operating point, without wiring. The landed terms are cgg alone at a gate, cjd and cgdol at every drain and cjs and cgs at a source. The test holds P1 and G7_1 within 5 %.

.. list-table::
   :header-rows: 1

   * - node
     - ``.ac``
     - equations
     - landed terms
   * - P1
     - 575.37 fF
     - 574.42 fF (-0.16 %)
     - 578.54 fF (+0.55 %)
   * - G7_1
     - 13.40 fF
     - 13.19 fF (-1.56 %)
     - 14.64 fF (+9.29 %)
   * - N1
     - 8.52 fF
     - 9.19 fF (+7.9 %)
     - 9.19 fF (+7.9 %)

P1 is mostly the drains of the input pair and the bleeds. The landed terms leave out the gate overlaps of M5_1 and M6_1 and take the diode M3 without the fall of its drain charge (cdg) but with its gate-drain overlap, and at P1 the two nearly cancel. Without any overlap P1 would read 301.29 fF. With cgsol added at the source, N1 would read 10.00 fF.

The slew rate is predicted from a slewing state solved with the tables. The whole tail current flows in one input device, and both outputs are held at their common mode at rest, the middle of the slew bench's 20 % to 80 % window. The driven P node follows from its diode and bleed, the bleed pulls the starved P node to VSS, and the mirror gate and the nodes under the four cascodes (N and Q) are solved with VCN, VCP, PB and CMG at rest. The cascodes pull N and Q so far that M6 and M8 leave saturation at the peak. At tt M6 carries 1.68 uA and M8 2.10 uA, where (I0 - Ib)/r gives 2.67 uA, and their VDS lies 0.30 V and 0.08 V below VDSAT. The differential slew rate is the current of each output's driven device less the idle M9 or M10 current on the same output, summed over both outputs and divided by Cout. Both steps are solved, and the slower one is kept, as the bench keeps the slower of rise and fall. The solution takes about 14 ms per corner.

The output swing is predicted as the differential range in which M6, M6C, M8 and M8C stay in saturation (VDS at least the VDSAT of the tables). N and Q stay at rest while the outputs move, so each output spans from the VDS of M6 plus the VDSAT of M6C up to VDD less the VSD of M8 and the VDSAT of M8C. The outputs move in opposite directions about their common mode at rest, and the swing is twice the sum of the differences reached in the two directions. With M6 or M8 in triode at rest the swing is zero. The swing bench stops where the output common mode leaves VCM by 50 mV, which the prediction does not model. The detector loses the common mode before the output devices leave saturation, so the prediction lies 8 % to 41 % above the bench.

The table gives the predictions of designs/opamp.toml beside ``signoff sim signoff/opamp.toml slew swing --schematic -j 4`` on the same sizes (commit 119ef80, which gave the same bench figures as commit 52c5a5f).

.. list-table::
   :header-rows: 1

   * - corner
     - slew predicted
     - slew bench
     - swing predicted
     - swing bench
   * - tt
     - 0.7420 V/us
     - 0.7384 V/us
     - 4.675 V
     - 3.998 V
   * - slow_hot
     - 0.7513 V/us
     - 0.7486 V/us
     - 4.410 V
     - 4.064 V
   * - fast_cold
     - 0.7227 V/us
     - 0.7211 V/us
     - 4.966 V
     - 3.517 V
   * - slow_fast
     - 0.7427 V/us
     - 0.7393 V/us
     - 4.681 V
     - 3.858 V
   * - fast_slow
     - 0.7402 V/us
     - 0.7379 V/us
     - 4.669 V
     - 4.099 V

With RC extraction the slew bench gives 0.714 V/us to 0.740 V/us (Figures), 1 % below the schematic. The slew row is open.

Unity-gain frequency in two forms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both forms of eq. 9 (Operation) are held to the ``.ac`` unity-gain frequency. The figures below come from ``make signoff`` on commit 990787f, the run under Figures, which sized the op-amp again into build/designs/opamp.toml with the same figures as designs/opamp.toml. On the schematic, ``frame-sizer check opamp`` compared the forms without the wiring estimate.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic
     - eq. 9 as written
     - deviation
     - node form
     - deviation
   * - tt
     - 2.443 MHz
     - 2.592 MHz
     - +6.10 %
     - 2.460 MHz
     - +0.70 %
   * - slow_hot
     - 2.148 MHz
     - 2.280 MHz
     - +6.17 %
     - 2.163 MHz
     - +0.72 %
   * - fast_cold
     - 2.831 MHz
     - 3.005 MHz
     - +6.14 %
     - 2.848 MHz
     - +0.60 %
   * - slow_fast
     - 2.459 MHz
     - 2.614 MHz
     - +6.29 %
     - 2.478 MHz
     - +0.76 %
   * - fast_slow
     - 2.426 MHz
     - 2.572 MHz
     - +6.01 %
     - 2.443 MHz
     - +0.70 %

After extraction, the ac bench of ``signoff run signoff/opamp.toml`` in the same run (RC extraction) printed ugb_error_pct for eq. 9 as written, which the ugb_prediction row judges, and ugb_node_error_pct for the node form, both with the wiring estimate.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted
     - eq. 9 as written
     - ugb_error_pct
     - node form
     - ugb_node_error_pct
   * - tt
     - 2.373 MHz
     - 2.581 MHz
     - 8.75 %
     - 2.450 MHz
     - 3.23 %
   * - slow_hot
     - 2.086 MHz
     - 2.271 MHz
     - 8.89 %
     - 2.154 MHz
     - 3.28 %
   * - fast_cold
     - 2.753 MHz
     - 2.993 MHz
     - 8.71 %
     - 2.836 MHz
     - 3.01 %
   * - slow_fast
     - 2.389 MHz
     - 2.603 MHz
     - 8.94 %
     - 2.468 MHz
     - 3.29 %
   * - fast_slow
     - 2.357 MHz
     - 2.562 MHz
     - 8.71 %
     - 2.433 MHz
     - 3.24 %

Eq. 9 as written lies 5.3 % to 5.5 % above the node form at every corner, the ratio of the three output conductances on P1 to gm3, and its error is larger by about that much. Every figure lies within the 25 % of the ugb_prediction row, whose worst figure is 8.94 % at slow_fast. The CI run on commit 6603138, on the point and layout before the detector was sized, printed 7.56 % to 7.99 % for eq. 9 as written and 1.84 % to 2.29 % for the node form after extraction. An earlier run of the ac bench on commit 5233bd5, before the tables' rework, printed 7.88 % to 8.13 % for eq. 9 as written and 2.08 % to 2.42 % for the node form after extraction, and over the 10 mismatch samples at tt 5.15 % to 10.11 % and 0.10 % to 4.32 %. ``signoff sim signoff/opamp.toml ac --schematic -j 2`` on that commit held the predictions with the wiring estimate to the schematic, and printed 6.11 % to 6.31 % for eq. 9 as written and 0.43 % to 0.71 % for the node form.

Layout
------

``frame-sizer layout opamp`` draws the layout from the design point with the kit's SG13_dev PCells. The two halves of the op-amp are mirror images about one vertical axis. Devices whose pins are mirror images under the net map grown from the input pair (M1 and M2, P1 and P2, OUTP and OUTN) are placed as mirrored pairs, the right device drawn as the mirror of the left one. A device that is its own mirror image and has several instances is split between the halves, and the rest sit in rows on the axis. The detector's sensing pair MC3 and MC4, which differ only in their gates and share their drain, is kept together in ABBA order at the centre of a row on the axis, and so is its reference pair MC7 and MC8. Split into the two halves, its differential current flowed in the VSS wiring of each half, which the output sinks share, and the positive feedback on the output conductance raised the extracted DC gain. In the CI run on commit 52c5a5f, whose layout split the pair, the extracted gain at tt was 129.9 dB against 118.5 dB on the schematic.

The detector's mirrors and cascodes are drawn in common-centroid rows. A matched set holds the devices of one group, kind, length and body, each with an even count of instances on nets that are their own mirror images, and each sharing its gate or source net with another device of the set. On the committed point the sets are the cascodes MC2 and MC6, the NMOS mirror MC12 and MC13, and the PMOS loads and copies MC1, MC5, MC9 and MC11. A device of the same group, kind and body with a length of its own joins the set with which it shares most nets other than the supplies, as MC10 does where it has an even count (tests/cases/opamp_detector_counts.toml). Half of each device's instances lie in the left half of its row, spread over it in proportion to the device's count, and the other half in the mirror places, so that the centroid of each device lies on the axis. Each row ends in a one-finger dummy at each side, tied to the body. A pair joins the set of its well without a pair with which it shares most nets other than the supplies, or the first such set where it shares none. The sensing pair joins the row of the cascodes. The reference pair shares its drain net XR with the cascodes too, but their row holds the sensing pair already, so it joins the row of the NMOS mirror, with which it shares no net. Mirrored pairs of other devices fill the room at the outer ends of those rows. The route description lists each row with its sets, its pairs and its box, and tests/test_layout.py checks, on the committed point and on two cases with other counts and larger devices (tests/cases/opamp_detector_counts.toml and opamp_detector_large.toml), that the instances of each set lie in its row with each device's centroid within 10 nm of the axis, that each row ends in a dummy whose pins lie on the body, that each pair is one run of adjacent instances centred on the axis, and that each net whose pins all lie in those rows (CP1, CP2, CR, XS and XR on the committed point) has at least one track, with its tracks centred on the axis and its columns in mirrored places. Within the left half of a row, the mean place of each device's instances must lie within 0.75 of the row's instance pitch of the mean of the whole set, which fails where a device's instances are gathered together. The committed point and the counts case hold it within 0.50 pitch. The large case misses it, because instances of equal ideal place are ordered as their devices are listed in the set (MC10 0.94 pitch and MC1 1.5 pitches from the mean of their sets), and tests/test_layout.py lists that case as a miss. Each of those checks fails on a route description drawn wrong in that one respect (tests/test_layout.py).

The input pair's rows hold ABBA sequences in each half, with the other half as their mirror image with the devices swapped, and a one-finger dummy at each end of each row, tied to the body. The pair count is even, so each half holds as many units of M1 as of M2. The rows go in twos of opposite sequences, which cancel at each distance from the axis. Where the last row has no partner, or is longer than its partner, its unpartnered places cancel four at a time, and two places left over hold each device on both sides of the axis, so that M1 and M2 share their centroid at every row length. tests/test_layout.py checks eleven row lengths, of which six put the centroid of M1 214 nm to 500 nm off the axis before commit 5e08d15. The layouts of the committed and the starting point came out unchanged (route descriptions compared with ``cmp``). NMOS rows sit in a ptap ring and PMOS rows in an ntap ring, with a tap strip over every row. VSS and VDD have a two-slot track in every channel and a 1.4 um Metal4 spine on the axis, joined by via arrays, and their ports are labelled on the axis. Every other net has a Metal3 track in the channel below each row it touches, and Metal4 columns join the tracks. The generator writes a route description beside the GDS (build/gds/opamp.routes.json), from which tests/test_layout.py checks the mirrored instance boxes, the common centroid of the input pair, the supply ports on the axis and equal supply path squares of the two halves.

The layout of the hand-sized point had the sources of the P1-side bleeds nearer the VSS port than those of the P2-side bleeds, which gave 1.03 mV of input offset at tt with wire resistance and no mismatch (Systematic offset with wire resistance). In the mirrored layout the op bench gives -3.3e-5 mV at tt, slow_hot and fast_cold (RC extraction, CI run on commit 52c5a5f).

The first layout of an earlier design point (mirror devices of 4 um, mirror current ratio 2) lost 8 degrees of phase margin at fast_cold to its P node wiring. Shortening the mirror devices M7 and M8 to 2 um and raising the mirror current ratio to 3 recovered 5 degrees in the same kind of run, which the hand-sized point kept.

Verification
------------

.. list-table::
   :header-rows: 1

   * - check
     - tool and deck
     - result on the layout of commit 990787f (``make signoff``, the run under Figures)
   * - DRC
     - signoff, with the kit's KLayout deck ihp-sg13g2.drc (front end and back end) and its sg13g2_maximal.drc
     - no violation
   * - antennas
     - ``frame-sizer antenna opamp``, the kit's rule_decks/antenna.drc through the kit's run_drc.py (``--antenna_only``)
     - no violation in any of the deck's 31 rule categories, 3.7 s on 1 thread
   * - LVS
     - signoff, Magic and Netgen
     - match, 119 devices and 8 ports (48 devices and 8 ports after Netgen merges parallel devices)
   * - extraction
     - signoff, Magic with wire resistance and capacitance
     - 2.51 pF and 1 885 resistors of wiring
   * - density and fill
     - not run
     - they apply to a finished tile only

signoff does not judge antennas, so ``make signoff`` runs the antenna check first and stops on any violation, a missing layout, or a report that is missing, unreadable or lacks any rule category of the deck. A minimum nmosHV gate on a 100 um Metal1 wire with no diode (tests/cases/antenna_planted.py) fails it on Ant.b at a ratio of 742 against 200.

Before any simulation, netlist or layout, every device's L, W per finger and ng are compared with the minima and maxima of the kit's PCell technology file, and a device outside them stops the command with its name, the figure and the kit's limit.

Run time
--------

``.ci/run`` on a clean clone with an empty HOME, held to 2 cores (``taskset -c 0,1`` on a machine of 8 cores whose other cores ran other work):

.. list-table::
   :header-rows: 1

   * - commit
     - extraction
     - extraction step
     - spec step
     - fault step
     - whole run
   * - 82d0411
     - capacitance
     - 4 s
     - 390 s
     - 13 s
     - 492 s
   * - 09fde5c
     - resistance and capacitance
     - 185 s
     - 568 s
     - 189 s
     - 851 s
   * - f4cb769
     - resistance and capacitance
     - 183 s
     - 556 s
     - 180 s
     - 1016 s
   * - 52c5a5f
     - resistance and capacitance
     - 314 s
     - 868 s
     - 240 s
     - 1679 s
   * - 848c7b9
     - resistance and capacitance
     - 302 s
     - 1078 s
     - 219 s
     - 2395 s

The RC extraction takes 3 to 5 minutes, once for the run and once for the fault's rebuilt layout. In the run on commit 848c7b9 the tests took 315 s, and the sizing of ``make build`` evaluated 580 candidates with the detector's variables (215 s in a run of its own on two cores, The sizing tool, Run time). The run was not timed step by step beyond the table above. From commit 52c5a5f ``make build`` sizes the op-amp again from the tables (about 3 minutes on 2 cores), and the tests run two further sizings. From commit f4cb769 the run also sweeps the gm/ID tables from nothing (about 3 minutes on 2 cores) and runs their checks against direct ngspice runs in the tests. The swing and slew benches were shortened for it. The swing bench checks each side in 8 DC steps of 425 mV, sweeps the step that holds the edge in 128 points and bisects it in 7 checks, and takes each check's operating point from its ``.ac`` run. The slew bench holds each level for 8 us. On the schematic (``signoff sim signoff/opamp.toml swing --schematic`` and ``slew --schematic`` on commits 82d0411 and 8052923) the figures moved by at most 0.0004 % (swing) and 0.034 % (slew) at every corner, and the two commands took 27 s and 14 s on 2 cores against 90 s and 30 s before.

Crossings
---------

The rows bind at 3.3 V at the five corners of the limits file. The crossings of the specification's ranges were run once, outside CI, on the RC-extracted netlist of the run under Figures (commit 990787f), with ``taskset -c 0,1,4,5 python3 benches/opamp/crossings.py --netlist build/crossings_input/opamp.spice`` (a copy of build/signoff/opamp/netlists/opamp.spice of that run) with its default of two parallel runs, in 7 min 53 s. The runner writes a corner header for each case and runs the ac, noise, op and cmloop benches (and cmdetect where named) in their own folders, one ngspice thread each. The cases are slow (ss, wcs) at -40 C, fast (ff, bcs) at 85 C, each of the five corners at 3.0 V and at 3.6 V, ff at -40 C with the resistors at wcs and ss at 85 C with the resistors at bcs. The sf and fs cases take the kit's typical diode corner, because the kit has no skewed one. At the five corners themselves the runner gave the figures of the signoff run to the digits printed.

.. list-table::
   :header-rows: 1

   * - figure
     - least over corners and crossings
     - greatest over corners and crossings
     - limit of the row
   * - DC gain
     - 114.55 dB (ff, res wcs, -40 C)
     - 116.93 dB (ss, res bcs, 85 C)
     - at least 80 dB
   * - unity-gain frequency
     - 2.049 MHz (slow_hot at 3.0 V)
     - 2.793 MHz (fast_cold at 3.6 V)
     - at least 1.96 MHz (stretch)
   * - phase margin
     - 68.40 deg (fast_cold at 3.0 V)
     - 69.77 deg (slow_hot at 3.6 V)
     - at least 60 deg
   * - noise at 10 kHz
     - 11.95 nV/rtHz (fast_cold at 3.0 V)
     - 17.11 nV/rtHz (slow_hot at 3.0 V)
     - at most 20 nV/rtHz
   * - supply current
     - 254.7 uA (ss, -40 C)
     - 315.6 uA (ff, 85 C)
     - at most 400 uA
   * - common-mode phase margin
     - 84.68 deg (ss, -40 C)
     - 86.55 deg (ff, 85 C)
     - at least 45 deg
   * - output common mode less VCM at rest
     - -15.85 mV (ff, 85 C)
     - -2.70 mV (ss, -40 C)
     - row judged over mismatch samples only

No crossing misses a limit. The rest point at ff and 85 C lies 8 mV below the lowest of the five corners. With the sigma of fast_cold (8.2 mV) about it, the mean less 3 sigma would lie near -40 mV, but no mismatch samples were run at that crossing. The detector bench (cmdetect) keeps 10.7 % of its centre gain at 0.6 V and 2.7 V on an output at ss and -40 C, and 46.0 % at ff and 85 C, against 16.5 % to 29.2 % at the five corners. Not run at the crossings: the swing, slew and offset benches, every statistic over mismatch samples, the detector bench at 3.0 V, 3.6 V and the resistor crossings, and ugb_prediction, for which the design point holds no prediction at those conditions. The benches keep VCM at 1.65 V and IBIAS at 5 uA at every supply.

The run on the netlist of commit 5528229, before the detector was sized, gave the same kind of table with 117.06 dB to 119.30 dB of DC gain, 68.71 to 70.34 degrees of phase margin, 230.7 uA to 289.6 uA of supply current and -8.66 mV to -1.22 mV at rest.

Open items
----------

The open items are listed in signoff/pending.

- The slew stretch row is unmet (0.711 V/us at fast_cold against 3.3 V/us). The output cascodes push M6 and M8 into triode at the peak, and ``frame-sizer size`` cannot raise the predicted 0.72 V/us with the held rows kept, so the row needs a class-AB input stage or a slew boost.
- The output_swing stretch row is unmet at fast_cold (3.54 V), slow_fast (3.83 V) and tt (3.98 V). On the layout of commit 5528229 the output common mode left the 50 mV window at the swing bench's edge, because the NMOS triode detector loses gain near 0.6 V on an output (Crossings). The bench prints the swing alone, so the run under Figures does not show which of its two conditions set the edge. The complementary PMOS sensing pair named in the architecture is not built.
- The crossings were run once on the sized point, and the benches named under Crossings were not run there.
