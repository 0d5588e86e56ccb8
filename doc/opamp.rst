Front-end op-amp
================

The op-amp is the fully differential amplifier of the first integrator of a single-bit delta-sigma modulator, after the low-noise integrator paper (Section 5). A PMOS input pair drives diode loads with bleed sources (the preamplifier), and the two preamplifier nodes drive a class-AB output stage whose only compensation is the 5 pF load on each output. Every device is a ``sg13_hv_nmos`` or ``sg13_hv_pmos`` of IHP SG13G2, apart from one ``rppd`` resistor in the bias. The design point is designs/opamp.toml, written by ``frame-sizer size opamp`` from the design basis (specs/basis.toml) and the tool's own gm/ID tables (doc/sizer.rst). Its predictions at every corner of the specification are made from the tables alone. The hand-sized point that preceded it is kept as tests/cases/opamp_hand.toml, and it is the search's starting point.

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

``frame-sizer size opamp`` chose the sizes of the input pair, tail, bleeds, diodes, output sinks and sources and the mirror ratio by a deterministic search from the hand-sized point, with every other device kept (doc/sizer.rst, Sizing). Every binding row holds at every corner in the table-based predictions with the design margins of specs/basis.toml (noise at most 17 nV/rtHz, phase margin with the wiring estimate and common-mode phase margin at least 68 and 53 degrees, DC gain at least 83 dB, supply current at most 320 uA), and so do the goals held in signoff/opamp.toml (UGB at least 2.058 MHz, 3-sigma offset estimate at most 1.6 mV, area at most 36 000 um2). Among the points that hold, the search minimised the worst-corner supply current plus the input pair area at 100 um2 a microampere. The rows judged over mismatch samples and ugb_prediction are left to signoff. The table gives the written [sizing] tables of designs/opamp.toml, sized again on commit 6603138 with the tables of key f535e4ba84615c5a (``taskset -c 0,1 .venv/bin/python -m frame_sizer.cli size opamp --workers 2``). The devices came out as before the rework of the tables, and the predictions moved by at most 0.3 degree and 0.4 % (phase margin at fast_cold 68.46 deg before).

.. list-table::
   :header-rows: 1

   * - row
     - target
     - predicted, worst corner
     - slack
   * - phase_margin
     - at least 68 deg
     - 68.66 deg, fast_cold
     - 1.0 %
   * - noise
     - at most 17 nV/rtHz
     - 16.69 nV/rtHz, slow_hot
     - 1.8 %
   * - ugb (goal)
     - at least 2.058 MHz
     - 2.242 MHz, slow_hot
     - 8.9 %
   * - supply_current
     - at most 320 uA
     - 273.7 uA, fast_cold
     - 14.5 %
   * - area (goal)
     - at most 36 000 um2
     - 29 544 um2 as drawn
     - 17.9 %
   * - offset (goal, 3 sigma)
     - at most 1.6 mV
     - 1.230 mV, fast_slow
     - 23 %
   * - dc_gain
     - at least 83 dB
     - 117.6 dB, fast_cold
     - 42 %
   * - cm_phase_margin
     - at least 53 deg
     - 89.38 deg, fast_cold
     - 69 %

The phase margin at fast_cold binds the point. The phase margin is also the row with the least slack at tt, slow_fast and fast_slow, and noise at slow_hot. The tail current stayed at 8 instances (179 uA at tt), because no candidate with one instance less, alone or with one step of another variable, held every row. The search kept the input pair at 12 instances and shortened it from 1 um to 0.8 um, which raised the P node pole from 102 Mrad/s to 108 Mrad/s at tt, and it lowered the mirror ratio k from 3 to 2 and the mirror devices from 2/2 um to 1.5/1 um. The pair's count takes even values only, so that each half of its mirrored common-centroid rows holds as many units of M1 as of M2. The fixed sources stayed at 1/8 um, which carries 0.48 times the M6 current at tt.

The stretch rows still open were raised from the chosen point with every held row kept. The predicted output swing already exceeds 4 V at every corner (4.41 V at slow_hot), but the prediction counts only the saturation of the output devices, and the swing bench stops where the common-mode detector loses the output common mode (Predictions against simulation). The slew rate reached at most 0.98 V/us at fast_cold, where the steps that would raise it further miss the noise row at slow_hot, the supply current at fast_cold, the output swing at tt or the phase margin at fast_cold. The search keeps a stretch point only where it meets its row, so the design point stays at 0.72 V/us. The slew row needs another circuit (a class-AB input stage or a slew boost), not other sizes.

The noise efficiency factor, NEF = vn sqrt(2 Itot / (pi UT 4kT)) with vn the thermal input noise density and Itot the whole supply current, is 5.16 at tt and 5.06 to 5.43 over the corners (designs/opamp.toml). The low-noise integrator paper (Sections 1 and 5) gives its op-amp an input-referred noise floor of -171 dB and its whole integrator 2.8 mW from 3.0 V. Read as a density of -171 dB relative to 1 V2/Hz (2.8 nV/rtHz) with all of the integrator's 0.93 mA in the op-amp at 300 K, that op-amp's NEF would be at most 3.3. The paper does not give the op-amp's own current, so this is a bound from the integrator's power, not the op-amp's figure.

Figures
-------

The figures below come from ``signoff run signoff/opamp.toml`` in the CI run of ``.ci/run`` on commit 6603138 (a clean clone with an empty HOME, 2 cores), which ended in SIGNOFF OPEN. The devices and the layout are those of the signoff run on commit 5528229, and every figure but ugb_prediction came out as in that run. Every row is judged on the netlist that signoff extracted from the layout with wire resistance and capacitance (``parasitics = "rc"``, 2.38 pF and 1 767 resistors of wiring, 29 544 um2), at the five corners of the specification, over 10 mismatch samples at tt (20 for the offset) and over 20 samples at each of tt, fast_cold and slow_hot for the output common mode. The worst corner is given.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - result
     - worst at
   * - dc_gain
     - at least 80 dB
     - 117.3 dB
     - fast_cold
   * - noise (10 kHz, input referred)
     - at most 20 nV/rtHz
     - 16.82 nV/rtHz
     - slow_hot
   * - phase_margin
     - at least 60 deg
     - 68.8 deg
     - fast_cold
   * - supply_current
     - at most 400 uA
     - 269.8 uA
     - fast_cold
   * - ugb_prediction (eq. 9 as written, the node form 2.29 % beside it)
     - at most 25 %
     - 7.99 %
     - slow_hot
   * - cm_phase_margin
     - at least 45 deg
     - 88.6 deg
     - fast_cold
   * - dc_gain_mc
     - at least 80 dB
     - 116.0 dB
     - tt, sample 2
   * - phase_margin_mc
     - at least 60 deg
     - 68.6 deg
     - tt, sample 6
   * - output_cm_error (mean plus and minus 3 sigma)
     - -50 mV to +50 mV
     - -96.4 mV to +81.8 mV, unmet
     - fast_cold
   * - ugb (stretch)
     - at least 1.96 MHz
     - 2.19 MHz
     - slow_hot
   * - offset (stretch, 3 sigma)
     - at most 2 mV
     - 1.10 mV (mean less 3 sigma -1.28 mV)
     - tt
   * - area (stretch)
     - at most 40 000 um2
     - 29 544 um2
     - 
   * - output_swing (stretch)
     - at least 4.0 V
     - 3.56 V, unmet
     - fast_cold
   * - slew (stretch)
     - at least 3.3 V/us
     - 0.714 V/us, unmet
     - fast_cold

The quarter_input_pair fault (the input pair's width divided by four in the design point, netlist and layout rebuilt from it) was caught by the noise row, at 26.5 nV/rtHz at slow_hot. The offset row's samples span -1.28 mV to +1.10 mV in mean plus and minus 3 sigma, and the offset without mismatch is -3.3e-5 mV at every corner.

The table-based predictions of designs/opamp.toml (the unity-gain frequency in the node form, with the wiring estimate) against the extracted netlist of the same run:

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
     - 2.558 MHz
     - 2.501 MHz
     - +2.27 %
     - 14.31 nV/rtHz
     - 14.45 nV/rtHz
     - -0.99 %
     - 69.63 deg
     - 69.87 deg
   * - slow_hot
     - 2.242 MHz
     - 2.192 MHz
     - +2.29 %
     - 16.69 nV/rtHz
     - 16.82 nV/rtHz
     - -0.80 %
     - 70.10 deg
     - 70.32 deg
   * - fast_cold
     - 2.969 MHz
     - 2.915 MHz
     - +1.84 %
     - 11.71 nV/rtHz
     - 11.82 nV/rtHz
     - -0.95 %
     - 68.66 deg
     - 68.83 deg
   * - slow_fast
     - 2.572 MHz
     - 2.518 MHz
     - +2.15 %
     - 14.17 nV/rtHz
     - 14.29 nV/rtHz
     - -0.82 %
     - 69.51 deg
     - 69.73 deg
   * - fast_slow
     - 2.534 MHz
     - 2.484 MHz
     - +2.00 %
     - 14.49 nV/rtHz
     - 14.62 nV/rtHz
     - -0.90 %
     - 69.81 deg
     - 70.02 deg

Extraction lowers the unity-gain frequency by about 2 % against the prediction with the wiring estimate, within the UGB margin of 5 %, and the phase-margin prediction with the wiring estimate, which was fitted on the hand-sized point's layout, lies 0.17 to 0.24 degrees below the extracted phase margin of the sized point. The slew bench gives 0.714 V/us to 0.740 V/us, 1.2 % to 1.6 % below the predictions (Predictions against simulation).

The CI run on commit 52c5a5f, whose layout split the detector's sensing pair between the halves (Layout), gave 129.1 dB to 133.0 dB of DC gain and an output common-mode spread of -46.5 mV to +55.6 mV at fast_cold. Its other rows differed from the table above by at most 2.5 % (output swing 3.648 V), apart from the offset (1.54 mV) and ugb_prediction (1.84 %).

In the runs on commits 5528229 and 52c5a5f the ugb_prediction row judged the node form (ugb_mhz, 2.42 % and 1.84 %). It now judges eq. 9 as written (ugb_eq9_mhz), 7.56 % to 7.99 % in the run of the table above (Unity-gain frequency in two forms).

Output common mode at rest
~~~~~~~~~~~~~~~~~~~~~~~~~~

The op bench prints vocm_err_mv, the output common mode less VCM, at every corner and mismatch sample. In the run above it lies between -5.56 mV (slow_hot) and -3.61 mV (fast_cold) at the five corners without mismatch. Over the mismatch samples the figures are as follows.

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
     - -57.6 mV
     - 41.3 mV
     - -8.1 mV
     - 28.6 mV
     - -93.8 mV
     - 77.6 mV
   * - fast_cold
     - -56.8 mV
     - 45.2 mV
     - -7.3 mV
     - 29.7 mV
     - -96.4 mV
     - 81.8 mV
   * - slow_hot
     - -56.0 mV
     - 35.9 mV
     - -8.8 mV
     - 26.4 mV
     - -88.0 mV
     - 70.4 mV

The output_cm_error row is therefore unmet. The hand-sized point gave a sigma of 22.0 mV to 24.8 mV on its layout (CI run on commit f4cb769). ``benches/opamp/threshold_sensitivity.py --corner tt`` on the hand-sized point's schematic places 1 mV in series with each gate in turn and weights the change of vocm_err_mv with the threshold sigma of the kit's mismatch library. Threshold mismatch alone gives 23.4 mV of sigma at tt (run on commit 8c9379a), and 24.3 mV at fast_cold and 21.6 mV at slow_hot (runs on commit 92e24f6, with the same corner lines and schematic). The NMOS mirror of the detector (MC12 and MC13, 4/2 um, 5.6 mV of common mode per mV of threshold) gives 14 mV each, and MC1, MC2, MC5, MC6, MC9 and MC11 give about 5 mV each. The triode sensing and reference devices (MC3, MC4, MC7, MC8) give 0.8 mV each. Larger detector mirror, load and cascode devices, or a detector of higher gain, are the mends, and belong to the detector work. The M9 current stays between 0.111 uA and 0.166 uA over the 60 samples of the run above, so M9 sinks a designed current in every sample.

Predicted spread of the output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``frame-sizer spread opamp`` predicts the output common mode at rest and its sigma over threshold mismatch from the tables alone, at tt, fast_cold and slow_hot. The table-based solution of the bias and of the common-mode loop's rest point (Predictions against simulation) is solved again with the threshold of one device raised and then lowered by 2 mV, and the difference of the two rest points gives that device's sensitivity. The devices of the two sides, which the solution holds equal, are shifted as a pair, and each device of a pair carries half of the pair's sensitivity. Each sensitivity is multiplied by the threshold sigma that the kit's coefficient (sg13g2_hv_nmos_delvto_mm or sg13g2_hv_pmos_delvto_mm) gives the device's area of all its instances, the coefficient that ``frame-sizer size`` reads for the offset estimate, and the contributions are summed in power. The mean is the rest point less VCM. The command prints every device's sensitivity, threshold sigma and contribution at each corner, the mean, the sigma and the magnitude of the mean plus 3.9 sigma, and a last line that compares the largest of those with the window of 50 mV. It took 37 s on one core in that run. The sigma does not enter the sizing search yet.

The design point of commit 6603138 gives the following (``frame-sizer spread opamp`` on commit 23655af, the tables of key f535e4ba84615c5a). The rows list the devices of more than 2 mV at some corner, and the pairs give one device each.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um) and count
     - sensitivity at tt (mV/mV)
     - threshold sigma (mV)
     - contribution, tt, fast_cold, slow_hot (mV)
   * - MC13 (copy sink)
     - 4/2, 1
     - -5.650
     - 2.475
     - 13.98, 14.39, 13.25
   * - MC12 (copy diode)
     - 4/2, 1
     - +5.611
     - 2.475
     - 13.89, 14.30, 13.16
   * - MC2, MC6 (cascodes)
     - 8/1, 1
     - +2.059, -2.081
     - 2.475
     - 5.10 to 5.15, 5.85 to 5.90, 4.30 to 4.32
   * - MC1, MC5, MC9, MC11 (pmos loads and copies)
     - 8/2, 1
     - -4.288 to +4.309
     - 1.125
     - 4.78 to 4.85, 4.90 to 4.97, 4.53 to 4.59
   * - M8_1, M8_2 (output sources)
     - 1.5/1, 1
     - -0.809
     - 3.674
     - 2.97, 2.72, 2.95
   * - M7_1, M7_2 (mirror diodes)
     - 1.5/1, 2
     - +0.808
     - 2.598
     - 2.10, 1.92, 2.08

.. list-table::
   :header-rows: 1

   * - corner
     - mean predicted
     - sigma predicted
     - threshold study, sigma
     - signoff samples, mean and sigma
     - sigma deviation from the samples
   * - tt
     - -5.28 mV
     - 23.83 mV
     - 23.77 mV
     - -8.1 mV, 28.6 mV
     - -16.6 %
   * - fast_cold
     - -4.17 mV
     - 24.63 mV
     - not run
     - -7.3 mV, 29.7 mV
     - -17.1 %
   * - slow_hot
     - -6.47 mV
     - 22.43 mV
     - not run
     - -8.8 mV, 26.4 mV
     - -15.0 %

The threshold study on the schematic of the same point (``taskset -c 4-7 .venv/bin/python benches/opamp/threshold_sensitivity.py --corner tt`` on commit 7ab72f4 with build/cells/opamp.spice of the committed netlist) gives 23.77 mV at tt, 0.2 % below the prediction, with -5.16 mV at rest, and its sensitivities of MC13 and MC12 (5.669 and 5.589 mV per mV) lie within 0.4 % of the prediction's. The signoff samples are those of the CI run on commit 7ab72f4 after RC extraction (20 samples at each corner, mean and sigma read back from the row's mean plus and minus 3 sigma), and the prediction lies 15 % to 17 % below them, within the 25 % that the detector work asks for. The samples also vary the current factor, which the prediction leaves out, and their estimate of sigma from 20 samples scatters by about a sixth. tests/test_spread.py holds the contribution of MC13 at tt within 5 % of its closed form, gm13 / gm9 x gm1 / Gdet times the threshold sigma, with gm from the table-based operating point and Gdet the detector transconductance of the common-mode loop prediction (13.92 mV in closed form against 13.98 mV).

With |mean| + 3.9 sigma at 94 mV to 100 mV the point misses the budget of the detector work (at most 50 mV, sigma at most 9 mV, at most 3 mV from any one mirror or cascode device). The sizing of the detector's mirrors and cascodes from this prediction is not built (signoff/pending).

Systematic offset with wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section describes the layout of the hand-sized point, which the mirrored layout (Layout) replaced. With wire resistance that op-amp had an input offset of 1.03 mV at tt without mismatch (1.00 mV to 1.06 mV over the corners, op bench of the run above), where the schematic and the capacitance-only extraction give less than 1e-8 mV (``signoff sim signoff/opamp.toml op --corner tt`` on each netlist, commit 82d0411). It comes from the VSS wiring under the bleeds M3B and M4B. ``benches/opamp/offset_nets.py`` (run on commit b939fe4, on the tt folder of ``signoff sim signoff/opamp.toml op --corner tt`` with RC extraction of the same layout) shorts the wiring resistance of each net in turn. Shorting VSS removes 1.24 mV, and with VSS as the only resistive net the offset is 1.23 mV. The VDD wiring of the mirror diodes M7 takes back 0.19 mV, and no other net moves the offset by more than 0.07 mV. The sources of the P1-side bleeds sit closer to the VSS port than those of the P2-side bleeds, while the diode that sets their gate NB sits further along the VSS wiring than both, so the P1-side bleeds sink more current, which the input pair must supply. Operating points printed from a copy of the tt run folder of the study (not committed) put the P1-side bleed sources 3.5 mV above the port on average, the P2-side ones 6.9 mV and the NB diode's source 7.35 mV, and give the P1-side bleeds 1.96 uA more current. The wiring of the two halves must be symmetric in resistance to remove it, which belongs to the layout of the sized point.

Predictions against simulation
------------------------------

The predictions of designs/opamp.toml are made from the gm/ID tables alone (doc/sizer.rst). ``frame-sizer point opamp`` solves the bias at each corner from the tables: the IBIAS diode MB1, the constant-gm loop of MB2 and RB (RB from the kit's rppd model at the corner's resistor corner and temperature, tabulated beside the transistors), the mirrors from PB, NB, VCN, VBX and VCP, the tail and P nodes, the mirror node G7, the detector and reference branches, the node CMG, and the output cascode nodes. The output common mode is the rest point of the common-mode loop, where the sourced and sunk output currents are equal. Every node is a bracketed one-dimensional solution inside the tables, and a node without a solution there is an error that names it. Every device's operating point then feeds the hand equations (frame_sizer/equations.py), the same ones that ``frame-sizer check`` feeds with ngspice operating points.

``frame-sizer check opamp`` prints three columns at every corner: the table-based prediction of the design point, the same equations fed with an ngspice ``.op`` of the whole schematic, and the schematic's ``.ac``, ``.noise`` and common-mode loop bench. The schematic carries no wiring, so the unity-gain frequency and phase margin are compared with the predictions made without the wiring estimate. The thermal noise is compared with a ``.noise`` run at the frequency where the predicted flicker falls to 2 % of the thermal power (951 kHz to 1070 kHz over the five corners of the sized point, in the CI run on commit 6603138). The check fails ``make build`` when the table-based column is beyond 10 % (unity-gain frequency and noise), 3 dB (gain), 5 degrees (both phase margins) or 2 % (supply current). The goals inside that gate are 5 % on the unity-gain frequency and 10 % on noise. Every deck that the check writes carries the load, VCM and IBIAS of the design basis and names them in its second line. The line after ugb_schematic_mhz gives ugb_eq9_schematic_mhz, eq. 9 as written without the wiring estimate, against the same ``.ac``. It is neither gated nor marked, and the gate and the goal on the unity-gain frequency apply to ugb_schematic_mhz, the sizer's form. The table shows tt from ``frame-sizer check opamp`` in the CI run on commit 6603138. Each figure is printed under its key in the design point, given in the first column.

.. list-table::
   :header-rows: 1

   * - figure
     - tables
     - op-point
     - schematic
     - tables deviation
   * - unity-gain frequency (ugb_schematic_mhz)
     - 2.568 MHz
     - 2.560 MHz
     - 2.545 MHz
     - +0.91 %
   * - DC gain (gain_db)
     - 118.4 dB
     - 118.5 dB
     - 118.5 dB
     - -0.13 dB
   * - phase margin (pm_schematic_deg)
     - 76.48 deg
     - 76.51 deg
     - 76.17 deg
     - +0.31 deg
   * - noise at 10 kHz (vn_10k_nv)
     - 14.31 nV/rtHz
     - 14.33 nV/rtHz
     - 14.35 nV/rtHz
     - -0.27 %
   * - thermal noise at 999 kHz (vn_thermal_nv)
     - 8.267 nV/rtHz
     - 8.284 nV/rtHz
     - 8.359 nV/rtHz
     - -1.10 %
   * - supply current (idd_ua)
     - 262.9 uA
     - 262.1 uA
     - 262.1 uA
     - +0.31 %
   * - common-mode phase margin (cm_pm_deg)
     - 89.43 deg
     - 89.43 deg
     - 89.27 deg
     - +0.16 deg

Over the five corners of the same run the table-based column is within +0.44 % to +0.95 % on the unity-gain frequency, -0.15 dB to -0.03 dB on gain, +0.28 to +0.40 degree on phase margin, 0.27 % on noise at 10 kHz, -0.86 % to -1.10 % on thermal noise (951 kHz to 1070 kHz), +0.16 % to +0.31 % on supply current and 0.17 degree on the common-mode phase margin. Every corner and figure is inside its goal. The hand-sized point (tests/cases/opamp_hand.toml) gave similar spreads in the same kind of run on commit 3033f8f. The output common mode at rest in the table-based solution is not gated.

The common-mode loop is predicted from the detector's transconductance (MC3 and MC4 under the cascode MC2), the mirror MC9 against MC1, the conductance of the node CMG, the gm of both M9 devices and the common-mode output resistance and capacitance, with poles at the outputs, XS, CP1, CMG and the N nodes. At tt its DC gain is 88.2 dB, its unity-gain frequency 78 kHz and its phase margin 89.4 degrees. The output pole dominates, and the next pole (CMG, 70 Mrad/s) is about 900 times higher, so the 5 degree gate tests the dominant pole and little else. The noise efficiency factor is given under Sizing.

The noise prediction sums the thermal and 10 kHz flicker drain noise of every device that reaches the differential output, each referred by its own gain. Flicker is taken from the PSP density at 1 Hz with the kit's flicker exponents (1.0 for NMOS, 1.152 for PMOS). Bias, tail and detector devices act on the common mode only and drop out. At slow_hot the prediction splits as follows (nV/rtHz at 10 kHz): input pair 7.7, diode loads and bleeds 5.7, output sinks and sources 10.5, mirror path 7.4, common-mode sinks and fixed sources 4.4, output cascodes 0.05.

The phase-margin prediction takes the P node pole, the mirror doublet (pole gm7/C7 and zero at twice that frequency), the cascode nodes and the gm/cdg zero of each device in the signal path. The last term is 5.6 degrees at fast_cold in the operating point of designs/opamp.toml, summed over the input pair and the long weak-inversion devices M5, M6 and M8. The prediction with wiring (pm_deg in the design point) adds an effective wiring capacitance to each node of 20 fF plus 0.15 fF for each um of device width on the node. The estimate was fitted to the capacitance-only extraction of the layout of the hand-sized point, where the P nodes carried about 340 fF of wiring. For that point it predicted 67.3 deg at fast_cold against 66.9 deg with capacitance alone and 64.7 deg with wire resistance, because the estimate carries no resistance. It was kept unchanged for the sized point, whose layout it did not see, so the sized point's extraction tests it (Figures). It puts 224 fF of wiring on each P node of the sized point.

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

Both forms of eq. 9 (Operation) are held to the ``.ac`` unity-gain frequency. The figures below come from the CI run of ``.ci/run`` on commit 6603138 (2 cores, ``taskset -c 0,1``, a clean clone with an empty HOME), which sized the op-amp again into build/designs/opamp.toml with the same figures as designs/opamp.toml. On the schematic, ``frame-sizer check opamp`` compared the forms without the wiring estimate.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic
     - eq. 9 as written
     - deviation
     - node form
     - deviation
   * - tt
     - 2.545 MHz
     - 2.711 MHz
     - +6.53 %
     - 2.568 MHz
     - +0.91 %
   * - slow_hot
     - 2.230 MHz
     - 2.376 MHz
     - +6.55 %
     - 2.251 MHz
     - +0.95 %
   * - fast_cold
     - 2.968 MHz
     - 3.152 MHz
     - +6.20 %
     - 2.981 MHz
     - +0.44 %
   * - slow_fast
     - 2.563 MHz
     - 2.728 MHz
     - +6.44 %
     - 2.582 MHz
     - +0.74 %
   * - fast_slow
     - 2.526 MHz
     - 2.683 MHz
     - +6.20 %
     - 2.544 MHz
     - +0.69 %

After extraction, the ac bench of ``signoff run signoff/opamp.toml`` in the same CI run (RC extraction) printed ugb_error_pct for eq. 9 as written, which the ugb_prediction row judges, and ugb_node_error_pct for the node form, both with the wiring estimate.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted
     - eq. 9 as written
     - ugb_error_pct
     - node form
     - ugb_node_error_pct
   * - tt
     - 2.501 MHz
     - 2.700 MHz
     - 7.95 %
     - 2.558 MHz
     - 2.27 %
   * - slow_hot
     - 2.192 MHz
     - 2.367 MHz
     - 7.99 %
     - 2.242 MHz
     - 2.29 %
   * - fast_cold
     - 2.915 MHz
     - 3.139 MHz
     - 7.67 %
     - 2.969 MHz
     - 1.84 %
   * - slow_fast
     - 2.518 MHz
     - 2.717 MHz
     - 7.91 %
     - 2.572 MHz
     - 2.15 %
   * - fast_slow
     - 2.484 MHz
     - 2.672 MHz
     - 7.56 %
     - 2.534 MHz
     - 2.00 %

Eq. 9 as written lies 5.5 % to 5.7 % above the node form at every corner, the ratio of the three output conductances on P1 to gm3, and its error is larger by about that much. Every figure lies within the 25 % of the ugb_prediction row, whose worst figure is 7.99 % at slow_hot. An earlier run of the ac bench on commit 5233bd5, before the tables' rework, printed 7.88 % to 8.13 % for eq. 9 as written and 2.08 % to 2.42 % for the node form after extraction, and over the 10 mismatch samples at tt 5.15 % to 10.11 % and 0.10 % to 4.32 %. ``signoff sim signoff/opamp.toml ac --schematic -j 2`` on that commit held the predictions with the wiring estimate to the schematic, and printed 6.11 % to 6.31 % for eq. 9 as written and 0.43 % to 0.71 % for the node form.

Layout
------

``frame-sizer layout opamp`` draws the layout from the design point with the kit's SG13_dev PCells. The two halves of the op-amp are mirror images about one vertical axis. Devices whose pins are mirror images under the net map grown from the input pair (M1 and M2, P1 and P2, OUTP and OUTN) are placed as mirrored pairs, the right device drawn as the mirror of the left one. A device that is its own mirror image and has several instances is split between the halves, and the rest sit in rows on the axis. The detector's sensing pair MC3 and MC4, which differ only in their gates and share their drain, is kept together in ABBA order in one row on the axis. Split into the two halves, its differential current flowed in the VSS wiring of each half, which the output sinks share, and the positive feedback on the output conductance raised the extracted DC gain. In the CI run on commit 52c5a5f, whose layout split the pair, the extracted gain at tt was 129.9 dB against 118.5 dB on the schematic.

The input pair's rows hold ABBA sequences in each half, with the other half as their mirror image with the devices swapped, and a one-finger dummy at each end of each row, tied to the body. The pair count is even, so each half holds as many units of M1 as of M2. NMOS rows sit in a ptap ring and PMOS rows in an ntap ring, with a tap strip over every row. VSS and VDD have a two-slot track in every channel and a 1.4 um Metal4 spine on the axis, joined by via arrays, and their ports are labelled on the axis. Every other net has a Metal3 track in the channel below each row it touches, and Metal4 columns join the tracks. The generator writes a route description beside the GDS (build/gds/opamp.routes.json), from which tests/test_layout.py checks the mirrored instance boxes, the common centroid of the input pair, the supply ports on the axis and equal supply path squares of the two halves.

The layout of the hand-sized point had the sources of the P1-side bleeds nearer the VSS port than those of the P2-side bleeds, which gave 1.03 mV of input offset at tt with wire resistance and no mismatch (Systematic offset with wire resistance). In the mirrored layout the op bench gives -3.3e-5 mV at tt, slow_hot and fast_cold (RC extraction, CI run on commit 52c5a5f).

The first layout of an earlier design point (mirror devices of 4 um, mirror current ratio 2) lost 8 degrees of phase margin at fast_cold to its P node wiring. Shortening the mirror devices M7 and M8 to 2 um and raising the mirror current ratio to 3 recovered 5 degrees in the same kind of run, which the hand-sized point kept.

Verification
------------

.. list-table::
   :header-rows: 1

   * - check
     - tool and deck
     - result on the layout of commit 5528229
   * - DRC
     - signoff, with the kit's KLayout deck ihp-sg13g2.drc (front end and back end) and its sg13g2_maximal.drc
     - no violation
   * - antennas
     - ``frame-sizer antenna opamp``, the kit's rule_decks/antenna.drc through the kit's run_drc.py (``--antenna_only``)
     - no violation in any of the deck's 31 rule categories, 4.7 s on 1 thread
   * - LVS
     - signoff, Magic and Netgen
     - match, 111 device instances (56 after Netgen merges parallel devices)
   * - extraction
     - signoff, Magic with wire resistance and capacitance
     - 2.38 pF and 1 869 resistors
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

The RC extraction takes 3 to 5 minutes, once for the run and once for the fault's rebuilt layout. From commit 52c5a5f ``make build`` sizes the op-amp again from the tables (about 3 minutes on 2 cores), and the tests run two further sizings. From commit f4cb769 the run also sweeps the gm/ID tables from nothing (about 3 minutes on 2 cores) and runs their checks against direct ngspice runs in the tests. The swing and slew benches were shortened for it. The swing bench checks each side in 8 DC steps of 425 mV, sweeps the step that holds the edge in 128 points and bisects it in 7 checks, and takes each check's operating point from its ``.ac`` run. The slew bench holds each level for 8 us. On the schematic (``signoff sim signoff/opamp.toml swing --schematic`` and ``slew --schematic`` on commits 82d0411 and 8052923) the figures moved by at most 0.0004 % (swing) and 0.034 % (slew) at every corner, and the two commands took 27 s and 14 s on 2 cores against 90 s and 30 s before.

Crossings
---------

The rows bind at 3.3 V at the five corners of the limits file. The crossings of the specification's ranges were run once, outside CI, on the RC-extracted netlist of the run under Figures (commit 5528229), with ``python3 benches/opamp/crossings.py --netlist build/crossings_input/opamp.spice`` (a copy of build/signoff/opamp/netlists/opamp.spice) with its default of two parallel runs, held to four cores, in 5 min 41 s. The runner writes a corner header for each case and runs the ac, noise, op and cmloop benches (and cmdetect where named) in their own folders, one ngspice thread each. The cases are slow (ss, wcs) at -40 C, fast (ff, bcs) at 85 C, each of the five corners at 3.0 V and at 3.6 V, ff at -40 C with the resistors at wcs and ss at 85 C with the resistors at bcs. The sf and fs cases take the kit's typical diode corner, because the kit has no skewed one. At the five corners themselves the runner gave the figures of the signoff run to the digits printed.

.. list-table::
   :header-rows: 1

   * - figure
     - least over corners and crossings
     - greatest over corners and crossings
     - limit of the row
   * - DC gain
     - 117.06 dB (ff, res wcs, -40 C)
     - 119.30 dB (ss, res bcs, 85 C)
     - at least 80 dB
   * - unity-gain frequency
     - 2.152 MHz (slow_hot at 3.0 V)
     - 2.960 MHz (fast_cold at 3.6 V)
     - at least 1.96 MHz (stretch)
   * - phase margin
     - 68.71 deg (fast_cold at 3.0 V)
     - 70.34 deg (slow_hot at 3.6 V)
     - at least 60 deg
   * - noise at 10 kHz
     - 11.80 nV/rtHz (fast_cold at 3.0 V)
     - 16.88 nV/rtHz (slow_hot at 3.0 V)
     - at most 20 nV/rtHz
   * - supply current
     - 230.7 uA (ss, -40 C)
     - 289.6 uA (ff, 85 C)
     - at most 400 uA
   * - common-mode phase margin
     - 88.61 deg (ss, -40 C)
     - 88.74 deg (ff, 85 C)
     - at least 45 deg
   * - output common mode less VCM at rest
     - -8.66 mV (ff, 85 C)
     - -1.22 mV (ss, -40 C)
     - row judged over mismatch samples only

No crossing misses a limit. The detector bench (cmdetect) keeps 14.2 % of its centre gain at 0.6 V and 2.7 V on an output at ss and -40 C, and 47.2 % at ff and 85 C, against 21.1 % to 32.4 % at the five corners. Not run at the crossings: the swing, slew and offset benches, every statistic over mismatch samples, the detector bench at 3.0 V, 3.6 V and the resistor crossings, and ugb_prediction, for which the design point holds no prediction at those conditions. The benches keep VCM at 1.65 V and IBIAS at 5 uA at every supply.

Open items
----------

The open items are listed in signoff/pending.

- The output_cm_error row is unmet (-96.4 mV to +81.8 mV at fast_cold, sigma 26 mV to 30 mV). On the hand-sized point the threshold study put most of the spread in the detector's mirror and load devices.
- The slew stretch row is unmet (0.714 V/us at fast_cold against 3.3 V/us). The output cascodes push M6 and M8 into triode at the peak, and ``frame-sizer size`` reaches at most 0.980 V/us (predicted) with every held row kept, so the row needs a class-AB input stage or a slew boost.
- The output_swing stretch row is unmet at fast_cold (3.56 V) and slow_fast (3.89 V). The output common mode leaves the 50 mV window there, because the NMOS triode detector loses gain near 0.6 V on an output (Crossings). The complementary PMOS sensing pair named in the architecture is not built.
- The crossings were run once on the sized point, and the benches named under Crossings were not run there.
