Design review
=============

The architecture of frame-sizer went through the three design reviews of the Design review of the architecture, and each finding changed it. The findings are numbered as in the Design review of the architecture, and the tables below give each with the part of this project that covers it. Where that part is not built yet, the row says so, and signoff/pending holds the open item.

First review, before any design work
------------------------------------

Three reviewers received only the requirements, the architecture, the locked limits and the signoff manual, and each hunted one kind of failure (ordinary operation, limits and mode changes, budgets) with kit simulations on schematics of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 24 34

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - M9 carried no designed current. Sink and source were equal by design, so M9 sank only what channel-length modulation left, and in 3.6 % to 17 % of mismatch samples it had to source, which it cannot. The output common mode then fell and the gain collapsed.
     - M10 adds a fixed PMOS current at each output, and eq. 9 uses the mean of the two paths' transconductances.
     - M10_1 and M10_2 are biased from PB. designs/opamp.toml predicts the M9 current (m9_ua, 0.142 uA to 0.144 uA over the corners). The op bench prints the M9 current at every corner and mismatch sample, and the dc_gain_mc and phase_margin_mc rows hold every sample. The predicted transconductance is the mean of the sink and source paths (gm6_sink_us, gm6_source_us), tested against a hand calculation in tests/test_opamp.py.
   * - 2
     - serious
     - The noise budget left out the output stage, diodes and bleeds, and took gamma as 2/3 where the kit gives about 0.9.
     - Every device in the noise model with its own thermal and flicker noise at every corner, and L chosen per device group.
     - ``frame_sizer.opamp.predict`` sums the thermal and 10 kHz flicker drain noise of every device that reaches the differential output, each referred by its own gain. It takes the flicker exponent from the kit's PSP cards (1.152 for PMOS). Bias, tail and CMFB devices act only on the common mode and drop out. ``frame-sizer check opamp`` compares the predicted noise with ``.noise`` on the schematic at every corner, and a test does the same at tt. The noise row runs on the extracted netlist.
   * - 3
     - serious
     - The settling bound put 1/wt inside the time allowed by the six-times rule, which left 5 ohm, and none at slow_hot.
     - The six-times rule applies to the op-amp alone, the input RC gets its own bound from the resolution, and an unreachable bound is an error.
     - Not built yet. The settling bound belongs to the mux sizing (pending row ``input_mux:*``), with the unit tests that the architecture names. The op-amp's part is the ugb stretch row at every corner.
   * - 4
     - serious
     - The phase margin budget was about 20 degrees optimistic. wt is 40 % higher at fast_cold, and wiring on the P nodes and mirror nodes cost margin.
     - Phase margin evaluated at fast_cold with wiring estimates, constant-gm bias, the PMOS path at k times the current, and 8 degrees of design margin on the schematic.
     - The phase-margin prediction includes the P node pole, the mirror doublet, the cascode nodes and the gm/cdg zero of the long weak-inversion devices. It also carries an effective wiring estimate per node, fitted to the extraction of the first layout. The schematic form agrees with ``.ac`` within 0.1 degree at every corner (``frame-sizer check opamp``). The first layout lost 8 degrees to the P node and mirror node wiring. The mirror devices were shortened and k raised to 3, which gave back 5 degrees. The phase_margin row is judged at every corner on the extracted netlist.
   * - 5
     - serious
     - A plain differential difference pair loses all gain once each output moves 0.2 V from VCM, and needs a source above VDD.
     - A detector whose gain holds from 0.6 V to 2.7 V per output at slow, -40 C and at fast, 85 C, shown in a bench before layout.
     - The detector is a pair of NMOS devices in triode whose gates are OUTP and OUTN, compared with a pair at VCM, with the difference of the two branch currents on a standing current driving M9. The swing bench holds the output common mode to 50 mV of VCM, and the cm_phase_margin row holds the loop. The NMOS pair keeps 21 % to 32 % of its centre gain at 0.6 V and 2.7 V per output over the five corners (cmdetect bench on the schematic, Front-end op-amp), and the swing row misses at fast_cold, slow_fast and tt with wire resistance. The complementary PMOS pair named in the architecture is not built, and the row is open (pending row ``opamp:goals:spec.output_swing``).
   * - 6
     - serious
     - An off mux channel whose pad is driven 1 V beyond a rail conducts 0.29 mA into the selected channel.
     - A T-switch per channel with an NMOS shunt on the middle node.
     - Not built yet (pending row ``input_mux:*``). The overdrive and clamp benches and the half_mux_switches fault come with the mux.
   * - 7
     - moderate
     - The class-AB peak current is (I0 - Ib)/r, so the slew rate is about 1 V/us against the 3.3 V/us stretch row.
     - Slew as a sizing constraint reported by the tool. No claim of linear settling until the row is met.
     - designs/opamp.toml predicts the slew at every corner from a slewing state solved with the tables, where M6 and M8 leave saturation (slew_v_per_us, 0.72 V/us to 0.75 V/us), and the slew bench measures it. The prediction lies within 0.3 % of the bench on the schematic and within 1.3 % with RC extraction (Front-end op-amp), and tests/test_slew.py compares the slewing state with an ngspice operating point and a hand calculation. ``frame-sizer size`` reports the slew and the rows that stop it from rising. The slew stretch row is unmet and open (pending row ``opamp:goals:spec.slew``). No document of the project claims linear settling.
   * - 8
     - moderate
     - ``[[rebuilt]]`` compared the committed views with themselves, and a fault's rebuild could undo its own patch.
     - Generated views go to build/, and netlist and layout are built from the committed design point. No CI step writes a committed file.
     - CI writes only build/designs/, build/cells/ and build/gds/. signoff's rebuilt check compares designs/opamp.toml and cells/opamp.spice with them, and the LVS schematic is the built netlist. tests/test_opamp.py holds a stale design point to differ from a fresh one. The quarter_input_pair fault patches designs/opamp.toml and rebuilds only the netlist and layout from it.
   * - 9
     - moderate
     - A missing Hdl21 environment or an unmapped device fell back silently to the plain writer.
     - Explicit ``--writer``. ``--writer hdl21`` fails on a missing environment or unmapped device, and the writer's name goes in the netlist title.
     - tests/test_netlist.py holds the two writers' netlists equal device by device, and fails, never skips, without ``.venv-hdl21``. It also checks that a missing environment and an unmapped kind fail, and that the first line names the writer. CI writes with ``--writer hdl21``.

Second review, before the sizing work
-------------------------------------

After the first pass of the op-amp, one reviewer read the requirements, the architecture, the landed project and the three pieces of work that follow it (repairs, gm/ID tables, sizing), and hunted faults between them (Design review of the architecture, section "Second review, before the sizing work").

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 24 34

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 10
     - serious
     - The op-amp was extracted with capacitance alone, because its ``[[cell]]`` set no ``parasitics`` and signoff's default is capacitance. Every figure of the first pass was judged without wire resistance.
     - ``parasitics = "rc"`` on every cell. A failure of signoff's RC extraction is a pending row whose reason starts with 'tool:', with the smallest own check standing in.
     - signoff/opamp.toml sets ``parasitics = "rc"`` on the op-amp, so the sign-off run of ``.ci/run`` extracts wire resistance and judges every row on that netlist. In the CI run on commit 09fde5c every binding row of signoff/opamp.limits.toml held with wire resistance (phase margin 64.7 deg at fast_cold), and the datasheet Front-end op-amp names the run and the extraction behind each figure.
   * - 11
     - serious
     - No binding row bounds the UGB from below. A least-current search lowers it onto the held goal of 1.96 MHz, and extraction (2 % lower on the first layout) then fails the goal.
     - A UGB margin in specs/basis.toml. Every goal held in signoff/opamp.toml is a constraint of the search, and the phase-margin margin applies to the prediction with wiring.
     - specs/basis.toml holds a UGB margin of 5 % ([margins] ugb_pct), and ``frame-sizer size`` holds the ugb, offset and area goals of signoff/opamp.toml as constraints, with the phase-margin margin on the prediction with the wiring estimate (The sizing tool, Sizing). tests/test_sizer.py: ``test_ugb_margin_binds_at_the_chosen_point`` and ``test_chosen_point_holds_the_raised_ugb_target`` size with a basis whose UGB margin is 17 % (tests/cases/sizer_basis_ugb.toml), where the chosen point's binding row was ugb with the tables before their rework. With the tables of equal overdrive in L the search settles with noise binding, so ``test_ugb_margin_binds_at_the_chosen_point`` is kept as a listed miss (an expected failure) and the raised target is held but no longer binds. ``test_margin_just_inside_holds_and_just_past_fails`` places a figure just inside and just past each target, ``test_kinds_of_the_project_rows`` and ``test_goal_on_the_pending_list_is_a_stretch_row`` check which rows are held. The ugb goal of signoff/opamp.toml still holds the stretch row on the extracted netlist at every corner.
   * - 12
     - serious
     - The sizer must hold cm_phase_margin and the mismatch rows, but the common-mode loop has no prediction, and a search over the output-stage currents can shrink the M10 current that keeps M9 sinking (finding 1).
     - Common-mode loop gain and phase margin in the hand equations, compared with the cmloop bench. M10 stays at about half the M6 current outside the search. The mismatch rows are judged by signoff alone.
     - The op bench prints the M9 current at every corner and mismatch sample (m9_ua), and the cm_phase_margin row is judged at every corner on the extracted netlist. The hand equations give the common-mode loop's gain, unity-gain frequency and phase margin (frame_sizer/equations.py), from the table-based operating point in designs/opamp.toml. ``frame-sizer check opamp`` compares the phase margin with the cmloop bench on the schematic at every corner and fails ``make build`` beyond 5 degrees. tests/test_opamp.py holds hand calculations of the loop gain, the poles and the crossing (with unequal M9 sides and the poles in both orders), and the comparison with the cmloop bench at tt. tests/test_bias.py holds the table-based M9 current within 2 % of an ngspice ``.op`` of the schematic at tt and fast_cold. ``frame-sizer size`` keeps M10 outside its variables and chooses its shape after every move so that its current at tt is nearest half the M6 current (``sizer.FIXED_SHARE``), and it leaves dc_gain_mc, phase_margin_mc and output_cm_error to signoff, which its report says. ``test_chosen_point_holds_every_held_row`` re-evaluates the chosen point at every corner, ``test_worst_corner_has_the_least_slack`` picks the worst corner with unequal values in both orders, and ``test_unreachable_noise_names_row_corner_and_best_figure`` stops a search asking for 2 nV/rtHz with the error that names the row, the corner and the best figure.
   * - 13
     - serious
     - ``frame-sizer check`` fails the build beyond its tolerances. If the table-based column were only reported, nothing that can fail would compare noise, gain or phase margin, and the thermal noise behind the NEF would be compared with nothing.
     - The landed tolerances gate the table-based column, with 5 % and 10 % as goals inside them. The thermal noise is compared with a ``.noise`` run where flicker is negligible, and the NEF with a hand calculation at one point.
     - The predictions of designs/opamp.toml come from the gm/ID tables (frame_sizer/bias.py). ``frame-sizer check`` in ``make build`` prints them beside the same equations fed with an ngspice operating point and beside the schematic's simulation, and fails the build when the table-based column is beyond its tolerance. It compares the thermal noise with a ``.noise`` run at the frequency where the predicted flicker is 2 % of the thermal power. tests/test_opamp.py holds cases just inside and just past each tolerance and goal, the check's failure on the table-based column only, the thermal-noise frequency with both flicker exponents in both orders, and the NEF against a hand calculation. ``test_noise_efficiency_factor_by_hand`` of tests/test_sizer.py does the same for the NEF of the sized design point at fast_cold. tests/test_tables.py compares the tables with direct ngspice runs of single devices.
   * - 14
     - serious
     - A mismatch row with samples and no corners is judged at tt alone, and a signed figure with only a max passes a large negative error. The output common mode at rest reached 56 mV below VCM at other corners.
     - The output common-mode row holds mean plus and minus 3 sigma between -50 mV and +50 mV, at tt, fast_cold and slow_hot, with its reason.
     - The op bench prints vocm_err_mv (output common mode less VCM, signed) at every corner and sample. The output_cm_error row of signoff/opamp.toml holds its mean plus and minus 3 sigma over 20 samples between -50 mV and +50 mV at tt, fast_cold and slow_hot. tests/test_bench_decks.py checks the printed figure and its sign on two stand-ins, one above VCM and one below. In the CI run on commit 09fde5c the row was unmet, at -64.5 mV to +84.5 mV at fast_cold. Since the detector was sized it is met, at -28.8 mV to +20.4 mV at fast_cold (``make signoff`` on commit 990787f), and its pending row is gone.

The review also found that the quarter_input_pair patch is cut against the hand-sized width of the input pair, so it stops applying once a sized design point is written and must then be cut again from that point. The patch was cut again from the design point written by ``frame-sizer size``, and again from the point of commit 990787f, whose input pair has ten instances (commit 2a11558). It still divides the input pair's width by four.

Third review, before the detector repair, the Fig. 6(b) study and the input mux
-------------------------------------------------------------------------------

After the sized op-amp landed, one reviewer read the requirements, the architecture with its new parts (detector accuracy and range, switch sizing, the Fig. 6(b) study) and the drafts of the next work, and worked cases with kit simulations of its own (Design review of the architecture, section "Third review, before the detector repair, the Fig. 6(b) study and the input mux"). Of the work that these findings ask for, the tables' width grid of finding 17 and the detector sizing of findings 16 and 19 are built. Each row names the rest, and signoff/pending holds it open.

.. list-table::
   :header-rows: 1
   :widths: 4 10 28 24 34

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 15
     - serious
     - Complementary NMOS and PMOS triode pairs with ideal cascodes keep only 31 % to 49 % of their centre gain at 0.6 V and 2.7 V on an output, and leave the output common mode 111 mV to 133 mV off at 4.0 V peak-to-peak at fast_cold.
     - The swing is a step apart from the mismatch repair. The deciding figure is the output common-mode shift with the outputs at VCM plus and minus 1.0 V, at most 25 mV at the five corners and at slow -40 C and fast 85 C, and candidate detectors are compared on it by simulation before one is laid out.
     - Not built yet. The cmdetect bench prints the detector's gain today, not the shift that decides. The detector candidates, their comparison and the swing bench after extraction belong to the swing work (pending row ``opamp:goals:spec.output_swing``).
   * - 16
     - serious
     - A budget of 10 mV systematic error and 12 mV sigma fails signoff's 20-sample estimate of mean plus and minus 3 sigma with a probability of 0.24 a corner.
     - Sigma at most 9 mV and systematic error at most 8 mV. The sizer holds the predicted magnitude of the mean plus 3.9 sigma at most 50 mV.
     - Built. ``frame-sizer size opamp`` sizes the detector's mirrors and cascodes from the sigma that the equations of the common-mode loop predict, and holds |mean| + 3.9 sigma at most 50 mV, the sigma at most 9 mV and the rest within 8 mV (The sizing tool, Sizing). tests/test_detector.py holds the equations against the shifted solutions device by device and the budget rows just inside and just past 50 mV and 3 mV, and tests/test_spread.py holds the contribution of MC13 against its closed form. ``frame-sizer spread opamp`` and the threshold study on commit 990787f give 5.76 mV to 6.92 mV of sigma at tt, fast_cold and slow_hot (Front-end op-amp, Predicted spread of the output common mode). The layout of commit fcd2159 draws the detector's mirrors and cascodes in common-centroid rows with dummies and its sensing and reference pairs together on the axis, which tests/test_layout.py checks (Front-end op-amp, Layout). After RC extraction the output_cm_error row is met at tt, fast_cold and slow_hot, with mean plus and minus 3 sigma of -28.8 mV to +20.4 mV at fast_cold and 6.8 mV to 8.2 mV of sigma over 20 samples a corner (``make signoff`` on commit 990787f, Front-end op-amp, Output common mode at rest), and its row has left signoff/pending. The CI run of ``.ci/run`` on commit 848c7b9 gave the same figures and caught the quarter_input_pair fault on the noise row.
   * - 17
     - serious
     - The Fig. 6(b) study scales the output stage below the tables' 1 um finger width for every r above the sized point's, so the look-up raises an error, and extrapolation would be 7.7 % off.
     - The width grid reaches the kit's minimum finger width for both device types, with table checks at the narrow end. No study point extrapolates, and a point that the kit cannot draw is an error naming its r.
     - Partly built. The width grid of the tables starts at the kit's minimum finger width of 0.3 um for both types, read from the kit's technology file, and tests/test_tables.py checks a point of each type at 0.3 um against a direct run (The sizing tool, Table checks). The study is not written (pending row ``sizer:tradeoff``).
   * - 18
     - moderate
     - Gates sized to 330 ohm at slow_hot and 3.3 V give 484 ohm at slow_hot and 3.0 V, and wiring at the wide gates takes part of the rest, so the 3.0 V crossing would miss the 500 ohm row.
     - The mux sizing evaluates the slow corners at 3.0 V as well, with the margin of the design basis.
     - Not built yet. The sizing of the mux and its crossings on the extracted netlist come with the mux (pending rows ``input_mux:*`` and ``crossings:*``).
   * - 19
     - minor
     - The supply budget gave the detector 15 uA, but the drawn detector takes 48.7 uA at tt and 61.7 uA at fast_cold, and a PMOS half of equal gain would add as much again.
     - The budget holds the drawn detector current, and any change of the detector stays within 30 uA of it.
     - Built. The sizer holds the detector's current (MC1, MC5, MC9, MC11 and MC14 from VDD) at most 78.7 uA at tt as a budget row (The sizing tool, Sizing), which tests/test_detector.py lists among the budget rows. The point of commit 990787f takes 73.2 uA at tt (61.5 uA at slow_hot, 91.4 uA at fast_cold), and the supply_current row holds at 302.8 uA predicted at fast_cold against the sizing target of 320 uA.
