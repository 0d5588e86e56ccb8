The sizing tool
===============

frame-sizer sizes the project's blocks from gm/ID tables of the kit's 3.3 V devices, ``sg13_hv_nmos`` and ``sg13_hv_pmos``, and from resistance tables of the kit's ``rppd`` resistor. The tool sweeps the tables itself in ngspice with the kit's models, keeps them under build/tables/, where they are not committed, and looks the MOS tables up in the terms of the gm/ID starter kit. This manual covers the sweep, the storage and the look-up of the tables, their checks against simulations of single devices, the figures drawn from them, and the sizing search that chooses the op-amp's sizes from them.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - reads
     - writes
   * - ``frame-sizer tables``
     - the kit's hv MOS and resistor models, the corners of the limits files
     - build/tables/DEVICE_CORNER.npz (amplifier grid), build/tables/DEVICE_switch_CORNER.npz (switch grid) and build/tables/rppd_RES_TEMPC.npz
   * - ``frame-sizer figures``
     - build/tables/
     - doc/figures/DEVICE_gm_id.png
   * - ``frame-sizer size opamp``
     - specs/opamp.toml, specs/basis.toml, the rows and corners of signoff/opamp.limits.toml, the goals of signoff/opamp.toml, signoff/pending, build/tables/
     - designs/opamp.toml (``--out`` for another file) and a report of the rows

``frame-sizer tables`` takes ``--limits`` (the limits files whose corners are swept, signoff/opamp.limits.toml and signoff/input_mux.limits.toml by default), ``--out`` (the table folder, build/tables by default) and ``--workers`` (parallel ngspice runs, a positive integer, one per available core by default). ``frame-sizer figures`` takes ``--tables`` and ``--out``. Both commands exit non-zero with a message on any error, and ``frame-sizer tables`` refuses a limits file that names a kit which is not on the machine, or a corner whose process, resistor corner or capacitor corner the kit does not define.

Sweep
-----

A MOS table holds one device type at one MOS corner on one grid. The MOS corners are the distinct pairs of process and temperature among the corners of the limits files. The project's two limits files give five of them (tt, sf and fs at 27 C, ss at 85 C, ff at -40 C). There are two grids, the amplifier grid for devices that carry a bias current and the switch grid for devices that pass a signal with VDS near zero, so there are twenty MOS tables. An rppd table holds the resistor at one resistor corner, which is a distinct pair of resistor corner and temperature. The limits files give three (typ at 27 C, wcs at 85 C, bcs at -40 C), so there are three rppd tables. Supply and capacitor corners do not enter a table.

.. list-table::
   :header-rows: 1

   * - axis
     - amplifier grid
     - switch grid
   * - L
     - the kit's minimum (0.45 um for nmos, 0.4 um for pmos), 0.5, 0.6, 0.7, 0.8, 1.0, 1.5, 2, 3, 4, 6, 8 and 10 um (13 values)
     - the kit's minimum, 0.5, 0.6, 0.8 and 1.0 um
   * - W per finger
     - the kit's minimum (0.3 um for both types), 0.4, 0.5, 0.6, 0.8, 1, 2, 4 and 10 um (9 values)
     - the kit's minimum, 0.5, 1, 2, 4 and 10 um
   * - fingers
     - 1, and 2 for the junction and overlap capacitances
     - as the amplifier grid
   * - VSB
     - 0, 0.5, 1.0 and 1.5 V
     - 0 V to 3.3 V in steps of 0.3 V (12 values)
   * - VDS
     - 0.05 V to 0.25 V in steps of 25 mV, 0.3 V to 0.5 V in steps of 50 mV, 0.6 V to 1.0 V in steps of 0.1 V, 1.25, 1.5 and 2.0 V, then 2.25 V to 3.0 V in steps of 0.25 V (26 values)
     - 0.01, 0.013, 0.017, 0.022, 0.029, 0.038 and 0.05 V
   * - VGS
     - -0.3 V to 3.6 V in steps of 20 mV (196 values)
     - as the amplifier grid

The kit's minimum length and finger width are read from its PCell technology file (nmosHV_minL, pmosHV_minL, nmosHV_minW and pmosHV_minW). The width grid is dense below 1 um, where the nmos current per um bends (see Limits of the look-up). The VDS grid is dense below 1 V, where the saturation edge of a device lies at every overdrive that a design uses and gds changes by decades, and above 2 V, where gds passes its least value and rises again with impact ionisation. The switch grid serves the transmission gates of the input mux. A gate's nmos has its body at VSS and its source at the signal, and its pmos the reverse, so each sees up to 3.0 V of body bias at the supply of 3.3 V while its drain and source stay within millivolts of each other. A switch grid of its own covers that range with twelve planes at seven drain voltages near zero, where planes up to 3.3 V on the amplifier grid would sweep 26 drain voltages at every plane, most of them at biases that no circuit on a 3.3 V supply reaches (VDS plus VSB above the supply), and would take more than twice the disk of the amplifier tables.

A request may ask for VGS from 0 V to 3.3 V only. The sweep runs 0.3 V beyond both ends because a request near an end is read on the other VSB planes and the other lengths at equal overdrive, which can lie outside 0 V to 3.3 V (see Look-up). A step of 20 mV takes half the sweep and half the disk of a step of 10 mV. In one comparison on an earlier grid, tables swept in steps of 10 mV and the same tables with every other VGS value dropped were looked up at 60 random points off the grid (drawn as in Points drawn at random, seed 3). The deviation from the direct run moved by at most 0.53 % in id/W, 0.22 % in gm/ID, 0.45 % in gds, 0.68 % in the thermal density and 1.52 % in the flicker density, the largest shifts at points that were already 5 % to 10 % off. The scripts of that comparison are not in the repository.

Every MOS quantity is an operating-point output of the kit's PSP instance: ids, gm, gds, gmb, vth, vdss, cgg, cgs, cgd, cdg, cdd, the overlap capacitances cgsol and cgdol, the gate-bulk overlap capacitance cgbol (the instance's lp_cgbov, a constant of one finger), the junction capacitances cjd and cjs, the thermal drain noise density sid, the flicker drain noise density sfl at 1 Hz and the Coulomb-scattering coefficient cs of the geometry (the instance's lp_cs). Currents, conductances, capacitances and noise densities are divided by the total width, so a table holds them per um. The junction and overlap capacitances are swept again with two fingers. A drain shared by two fingers has a smaller area per width, and the nmos overlaps hold a share that does not grow with the finger count (two fingers of 2 um have 2.70 fF of overlap at tt, one finger of 4 um 3.20 fF). The quantities of two fingers change slowly with VGS or not at all, so they are swept in steps of 0.1 V and brought to the 20 mV steps linearly. A pmos is swept with its source at ground and every other terminal mirrored, and its voltages are magnitudes.

ngspice runs twice for each device type, MOS corner, grid and length, once for one finger and once for two, which makes 180 jobs for the twenty MOS tables. A run holds one instance for each width and VSB plane on one gate source and one drain source. It sweeps VGS with ``dc`` inside a ``foreach`` over the VDS values of the grid and appends every sweep to one binary raw file. ngspice takes a bounded number of vectors on one ``save`` line, so the saves are split over lines of 200. The rppd tables take one run for each resistor corner. Each such run holds twelve resistors (widths of 0.5, 1, 2 and 4 um, lengths of 5, 20 and 80 um), each with one end and its body at ground and a 0 V source in series to sense its current. ``dc`` sweeps the voltage from 0.01 V to 1.0 V in steps of 10 mV (100 values), and the table holds the voltage divided by the current.

The runs share the cores through the project's pool, each job in its own folder under build/tables/runs/ with one thread, the jobs with the most VSB planes and drain voltages first, so that the pool ends evenly. A progress line is printed as each job ends, for example ``tables: 17/180 sg13_hv_nmos ss_85C L = 1.5 um`` or ``tables: 3/180 sg13_hv_pmos_switch tt_27C L = 0.8 um``, and as each rppd table is written, for example ``tables: rppd wcs_85C``. A failed run, a truncated or garbled raw file, a missing quantity or current, a sweep that does not cover its axis and a value that is not finite each stop the command. So does a resistance that is not positive.

A failed run ends the runs that are still going in the pool. A command that is stopped by SIGTERM or Ctrl-C ends the ngspice and KLayout runs and the evaluation processes that it started, together with the processes that these started, and exits with 128 plus the signal number after the line ``frame-sizer: stopped by SIGTERM`` (or ``SIGINT``). Every file that the tool writes (tables, figures, design points, netlists, layouts and their routes) is written under a temporary name beside it (NAME.partial.SUFFIX) and renamed over it when it is complete, so a stopped or failed command leaves either the old file or the new one.

Storage and key
---------------

Each MOS table is a NumPy archive named after the device, the grid and the MOS corner, for example build/tables/sg13_hv_nmos_tt_27C.npz (amplifier grid) and build/tables/sg13_hv_nmos_switch_tt_27C.npz. It holds one float32 member for each quantity and length index, named ``QUANTITY@INDEX``, over W, VSB, VDS and VGS (9 by 4 by 26 by 196 values on the amplifier grid). For example ``ids@5`` holds the drain current at the sixth length, 1 um. The quantities of two fingers are the members ``cjd2``, ``cjs2``, ``cgsol2`` and ``cgdol2``. The junction capacitances, cgbol and cs do not change with VGS (the junction capacitances by less than 0.02 % over the sweep), so their members hold one value in place of the VGS axis. A table also holds the axes, the device type, the corner, the grid, the sweep settings and the key. An amplifier table takes 163 MB and a switch table 34 MB, so the twenty MOS tables and the three rppd tables take 1.96 GB (the sizes in bytes of the files of key f535e4ba84615c5a, 1.83 GiB). A member is read only when a request first needs it.

Each rppd table is a NumPy archive named after the resistor corner and the temperature, for example build/tables/rppd_wcs_85C.npz. It holds the resistance in ohm over width, length and voltage (4 by 3 by 100 values), together with the axes, the corner and the key, and takes 12 kB.

Every table is written under a temporary name and renamed once it is complete. The key is the first 16 hexadecimal digits of a SHA-256 hash over the kit's model files (the ngspice start-up file, cornerMOShv.lib, the hv MOS model and parameter libraries, the PSP OSDI library, cornerRES.lib, the resistor model library and the R3 OSDI library), the version line of ``ngspice -v`` and the sweep settings of both grids and of the rppd tables. ``frame-sizer tables`` reports every table whose key is current and sweeps all others again, including a table that cannot be read. A change of the kit, of ngspice or of any sweep setting therefore forces a new sweep of every table, and a run on current tables sweeps nothing.

Look-up
-------

``tables.Lookup(folder)`` opens the tables of a folder under the key of the machine. ``device(kind, corner, L, W, ng, switch=False)`` gives a device of length L, width per finger W and ng fingers on the amplifier grid, or on the switch grid with ``switch=True``, and its ``at(quantity, vgs, vds, vsb)`` gives a quantity per um of total width. ``look_up(out, kind, corner, L, width, fingers, vds, vsb, vgs=..., switch=False)``, or with ``gm_id=...`` in place of ``vgs``, gives an expression of the gm/ID starter kit.

.. list-table::
   :header-rows: 1

   * - expression
     - value
   * - GM_ID
     - gm/ID (1/V)
   * - ID_W
     - drain current per um of width (A/um)
   * - GM_CGG
     - gm/cgg (rad/s)
   * - GM_GDS
     - intrinsic gain gm/gds
   * - VGS
     - gate-source voltage (V)
   * - VDSAT
     - vdss (V)

Any quantity of the table can be asked for by its name as well. The gate capacitance that a node sees in ``.ac`` is cgg + cgsol + cgdol + cgbol (cgbol is zero for the pmos), which tests/test_tables.py holds within 2 % of an ``.ac`` run of one device with one, three and ten nmos fingers and two pmos fingers. ``resistance(corner, w, l, volts)`` gives the resistance of one rppd in ohm at the resistor corner and temperature of a corner of the limits files.

L is interpolated at equal overdrive in the logarithm of L. The look-up reads the four swept lengths around the request (the two on either side, or the four nearest at an end of the grid), each at the VGS at which its own threshold gives the requested overdrive, and blends them with the Lagrange weights of a cubic in log L, because a current or capacitance per um follows a power of L that bends towards the shortest lengths. The threshold of the request is the same blend of the four thresholds. Each length's threshold moves a little with VGS, so the VGS of equal overdrive is found in two fixed-point steps. Positive values are blended in their logarithm and the others (vth, vdss, and a capacitance that is zero or negative on one length) as they are. A request on a swept length reads that length alone. The nmos model clamps its Coulomb-scattering coefficient at zero below an area of about 1 um2 (the boundary runs from W = 0.3 um at L = 4 um to 4.5 um down to W = 2 um to 4 um at L = 0.45 um), and the current bends there. The four lengths blended are therefore taken on one side of that boundary when a run of four lengths around the request allows, and otherwise the two on either side of it alone, linearly in log L.

W per finger is interpolated linearly in 1/W at equal VGS, because the per-width quantities follow edge terms that scale with 1/W and the threshold that the model reports moves by less than 21 mV from 0.3 um to 2 um (nmos at L = 2 um, tt). VGS is interpolated linearly between the swept values. The positive quantities (ids, gm, gds, gmb, sid and sfl) are held in their logarithm along W and VGS, because in weak inversion a current grows by 60 % to 80 % from one 20 mV step of VGS to the next (1.63 to 1.78 times in the tt tables at L = 1 um). Along VDS gds is taken in its logarithm as a monotone cubic (Fritsch and Butland) through the swept values around the request, because it falls by decades and bends sharply at the saturation edge, and a cubic through four values overshoots there. The other quantities are linear in VDS, because a triode current is linear in VDS. Values at or below zero, which the model gives only in cut-off (sid and sfl, and gm and gmb of the pmos at fast_cold), are raised to the smallest positive value of their array before the logarithm is taken.

VSB is interpolated at equal overdrive. The threshold vth is taken at the requested VGS on each of the four VSB planes around the request and interpolated through them with a cubic polynomial, because it follows the square root of the body voltage. Every other quantity is then read on each plane at the same overdrive (VGS less this threshold). The VGS of equal overdrive on a plane depends on that plane's threshold at this VGS, and is found in two fixed-point steps. The positive quantities are combined through the four planes as a cubic polynomial in their logarithm, because at equal overdrive they still differ from plane to plane through the slope factor, in weak inversion by about half a decade of current. The capacitances and vdss are combined as a plain cubic polynomial. Near the ends of the VGS sweep the VGS of equal overdrive on a distant plane can fall outside -0.3 V to 3.6 V. Only the two planes on either side of the request are then used, linearly in VSB (in the logarithm for the positive quantities). The junction capacitances are interpolated linearly in VSB and VDS, because they depend on the drain and source voltages to bulk and not on the channel.

The overlaps of an nmos of ng fingers are taken as those of two fingers plus the share that does not grow with the fingers, 2/ng - 1 times the difference between one finger and two. Junction capacitances are held for one finger and for two, whose shared drain has the area per width of every even count.

A device remembers up to 4096 biases at which it was read, with the threshold, the VGS of equal overdrive on each plane and every quantity read there, and forgets them all when it reaches that count. A bias solution that returns to a bias therefore reads it once. At a VSB on a swept value the cubic gives every other plane a weight of exactly zero, so only that plane is read. A positive quantity that a table does not hold in its logarithm is still read on every plane, since a value at or below zero on a plane of no weight would turn its blend to the plain cubic. A device between swept lengths remembers its biases in the same way.

A GM_ID request is solved on the forward look-up, so that the VGS returned gives the requested gm/ID back within 1e-6. gm/ID is read at the table's VGS steps from 0 V to 3.3 V at the requested L, W, VDS and VSB, the falling branch of gm/ID is taken from its peak in weak inversion, and the crossing is solved by false position with the Illinois step, at most 60 steps. The expression asked for is then read at that VGS. The former look-up inverted each of the two VSB planes around the request on its own curve and blended the results, and its VGS was found to give back a gm/ID 0.08 % to 2.2 % above the request, always above (a finding made before this rework and not repeated here).

The rppd resistance is interpolated linearly in 1/W, in L and in voltage, because the resistance of a strip is linear in its length and nearly so in 1/W.

Errors
------

A request outside the grid raises ``tables.TableError``. The look-up never extrapolates and never returns NaN. The message names the figure and the table's range, for example ``VDS = 3.001 V is outside the table's 0.05 V to 3 V``, ``VSB = 3.301 V is outside the table's 0 V to 3.3 V`` on the switch grid, ``W per finger = 0.299 um is outside the table's 0.3 um to 10 um`` or ``VGS = 3.301 V is outside the table's 0 V to 3.3 V (VSB = 1.5 V)``. An rppd request names its width, for example ``rppd W = 4.01 um is outside the table's 0.5 um to 4 um``. The same error is raised for the following:

- a VSB plane on either side of the request whose VGS at equal overdrive lies outside the VGS sweep (``ids at VSB = 1.25 V needs the table beyond its VGS sweep of 0 V to 3.3 V`` on a table swept from 0 V to 3.3 V),
- a GM_ID beyond the falling branch of gm/ID at the request,
- a corner or device type that the tables do not hold, and a missing rppd table,
- a table that cannot be read, such as a truncated or garbled file, or a member that fails its checksum, its shape or its check for finite values when it is first read,
- a table of another key, or a MOS table that holds another device, corner or grid than its name says,
- junction capacitances of an odd finger count above one,
- a gds that is not positive, whose logarithm cannot be taken,
- a result that is not finite.

A design point may use any length and width per finger inside the grid. The former rule that its lengths be swept lengths is gone, because a look-up between swept lengths now holds the bounds of the table checks except near the scattering boundary of the nmos (see Limits of the look-up), and the devices of the op-amp lie away from that boundary.

Table checks
------------

tests/test_tables.py compares the look-up with a direct ngspice run of one device at 22 points, eleven for each device type, at tt and at fast_cold (ff, -40 C). Every direct run is made in its own folder with one thread. It runs ``.op`` for the drain current and one ``.ac`` at 1 Hz for gm and gds, which a second, identical instance with the AC source on its drain provides. ``.noise`` of the drain current, sensed by a current-controlled voltage source of 1 ohm on the drain source, runs from 1 Hz to 100 kHz with one point a decade. S(f) = A + B/f^e is fitted to the six densities, A is taken as the thermal density and B/f^e at 10 kHz as the flicker density. A fit whose largest relative residual exceeds 1e-3 fails the check, because the spectrum then holds something other than thermal and flicker noise.

The table's flicker density at 10 kHz is sfl divided by (10 kHz)^e, with the exponents of the op-amp's noise prediction (1.0 for nmos and 1.152 for pmos). These are the values of the parameter efo on the kit's four hv PSP model cards, which a test reads from the cards.

id/W, gm/ID and gds must agree within 2 %, and the thermal and flicker densities within 5 %. Each check also asserts that twice the table value, half of it and its negative would fail.

The first five points of each type are those of the op-amp's devices (the weak-inversion point has the geometry of the input pair, the triode point that of the detector devices MC3 and MC4, the narrow point that of M5 and M6, and the long point that of the bleeds), with every VGS off the swept values and VDS and VSB mostly between them. The other six lie off every axis of the grid at once or at the new ends of its range. Each is checked on the grid named.

.. list-table::
   :header-rows: 1

   * - point
     - grid
     - L (um)
     - W per finger (um)
     - fingers
     - VGS (V), nmos and pmos
     - VDS (V)
     - VSB (V)
   * - weak inversion
     - amplifier
     - 1
     - 10
     - 10
     - 0.455 and 0.525
     - 0.85
     - 0.25
   * - strong inversion
     - amplifier
     - 2
     - 8
     - 1
     - 1.205 and 1.305
     - 1.25
     - 0.75
   * - triode
     - amplifier
     - 10
     - 2
     - 1
     - 1.655 and 1.655
     - 0.25
     - 0
   * - narrow
     - amplifier
     - 10
     - 1.1
     - 1
     - 0.705 and 0.805
     - 0.62
     - 0
   * - long
     - amplifier
     - 10
     - 10
     - 1
     - 0.955 and 1.055
     - 1.75
     - 1.25
   * - between
     - amplifier
     - 1.25
     - 3.0
     - 1
     - 0.79 and 0.89
     - 0.55
     - 0.35
   * - short
     - amplifier
     - 0.55
     - 1.5
     - 1
     - 1.11 and 1.21
     - 1.1
     - 0.8
   * - narrowest finger
     - amplifier
     - 3.5
     - 0.3
     - 1
     - 0.83 and 0.93
     - 0.65
     - 0.25
   * - knee of a long device
     - amplifier
     - 9.0
     - 6.0
     - 1
     - 0.77 and 0.87
     - 0.16
     - 0.7
   * - body bias 2.5 V
     - switch
     - 0.55
     - 4.5
     - 1
     - 0.81 and 1.01
     - 0.018
     - 2.5
   * - body bias 3.3 V
     - switch
     - 0.75
     - 3.0
     - 1
     - 1.99 and 2.19
     - 0.018
     - 3.3

The table gives the deviation of the look-up from the direct run in %, at tt and then at fast_cold. It was printed by ``taskset -c 4-7 .venv/bin/python -m pytest -q -s tests/test_tables.py`` on commit 6603138, which ended in 293 passed and 1 xfailed.

.. list-table::
   :header-rows: 1

   * - point
     - id/W
     - gm/ID
     - gds
     - thermal noise
     - flicker noise at 10 kHz
   * - nmos weak inversion
     - +1.74, +1.74
     - -0.13, -0.09
     - +1.61, +1.64
     - +1.73, +1.74
     - +3.30, +3.36
   * - nmos strong inversion
     - -0.01, -0.01
     - +0.05, +0.04
     - +0.02, +0.02
     - -1.38, -1.89
     - +0.07, +0.06
   * - nmos triode
     - -0.01, -0.01
     - +0.00, +0.00
     - -0.01, -0.01
     - -0.08, -0.13
     - -0.00, -0.01
   * - nmos narrow
     - +0.04, -0.03
     - +0.06, +0.09
     - -0.15, -0.19
     - +0.03, -0.01
     - +0.19, +0.12
   * - nmos long
     - +0.23, +0.11
     - -0.12, -0.07
     - +0.09, -0.29
     - +0.09, -0.01
     - +0.25, +0.09
   * - pmos weak inversion
     - +1.84, +1.96
     - -0.12, -0.08
     - +1.73, +1.83
     - +1.82, +1.95
     - +3.49, +3.78
   * - pmos strong inversion
     - -0.18, -0.15
     - +0.07, +0.06
     - -0.15, -0.13
     - -0.47, -0.54
     - -0.26, -0.22
   * - pmos triode
     - -0.01, -0.01
     - +0.01, +0.01
     - -0.01, -0.01
     - -0.04, -0.05
     - -0.01, -0.01
   * - pmos narrow
     - -0.07, -0.12
     - -0.01, +0.00
     - -0.07, -0.12
     - -0.12, -0.17
     - -0.14, -0.22
   * - pmos long
     - +0.82, +0.96
     - -0.25, -0.20
     - +0.84, +0.73
     - +0.66, +0.82
     - +1.33, +1.69
   * - nmos between
     - +0.24, +0.35
     - -0.03, +0.02
     - +0.13, +0.26
     - -0.10, -0.02
     - +0.46, +0.77
   * - nmos short
     - +1.77, +1.71
     - -0.80, -1.09
     - +1.76, +1.49
     - -0.76, -1.83
     - +2.12, +1.54
   * - nmos narrowest finger
     - -0.00, +0.01
     - -0.06, -0.05
     - -0.07, -0.04
     - -0.22, -0.27
     - -0.10, -0.07
   * - nmos knee
     - -0.34, -0.71
     - +0.11, +0.13
     - +0.00, -0.68
     - -0.24, -0.64
     - -0.47, -1.15
   * - nmos body bias 2.5 V
     - -1.41, -1.51
     - +0.04, +0.05
     - -1.14, -1.21
     - -1.02, -1.03
     - -2.22, -2.50
   * - nmos body bias 3.3 V
     - +0.64, +0.81
     - -0.85, -1.64
     - +0.68, +0.86
     - +0.65, +0.83
     - +2.22, +2.58
   * - pmos between
     - +0.25, +0.14
     - -0.18, -0.15
     - +0.36, +0.22
     - -0.04, -0.15
     - +0.26, +0.09
   * - pmos short
     - -0.68, -0.65
     - +0.04, +0.03
     - -0.52, -0.48
     - -1.38, -1.54
     - -1.36, -1.33
   * - pmos narrowest finger
     - +0.33, +0.25
     - -0.19, -0.15
     - +0.35, +0.27
     - +0.10, +0.02
     - +0.43, +0.33
   * - pmos knee
     - -0.55, -0.48
     - -0.04, -0.03
     - +0.51, -0.72
     - -0.62, -0.53
     - -1.13, -0.95
   * - pmos body bias 2.5 V
     - -1.25, -0.72
     - +0.74, +0.05
     - -0.32, -0.52
     - -0.29, -0.09
     - -0.19, +23.40
   * - pmos body bias 3.3 V
     - -0.16, -0.15
     - +0.03, +0.03
     - -0.13, -0.12
     - -0.13, -0.13
     - +0.89, +0.90

Of the 220 checks, 219 hold. The flicker density of the pmos at 2.5 V of body bias at fast_cold reads 23.40 % high and is kept as a listed miss of the test (an expected failure that does not fail CI). That device carries 15 fA per um far below its threshold, its direct spectrum falls as f^-1.18 and not as the kit's f^-1.152, and with VSB on the 2.4 V plane of the switch grid the look-up agrees within 1.7 % (run of the same point with one coordinate moved, made with the functions of the test). Apart from it the largest deviations are +1.96 % in id/W, +1.83 % in gds, +1.95 % in the thermal density and +3.78 % in the flicker density, all at the weak pmos point at fast_cold, and -1.64 % in gm/ID at the nmos point at 3.3 V of body bias.

The points at the top of the VGS range (L = 1 um, W = 10 um, VGS = 3.3 V, VDS = 0.85 V, VSB = 1.0 V) are checked in id/W, gm/ID and gds only, and agree within 0.19 % at both corners. A request there returns a value, and the 1.5 V plane is read at equal overdrive above 3.3 V, inside the sweep.

The gate capacitance cgg + cgsol + cgdol + cgbol of the look-up agrees with the ``.ac`` gate capacitance of one device at 1 MHz within 0.05 % for an nmos of one finger (L = 1 um, W = 2 um), of three (L = 1.25 um, W = 1.5 um per finger) and of ten (L = 2 um, W = 1 um per finger) and a pmos of two fingers (L = 0.8 um, W = 3 um per finger), within the bound of 2 %, and cgg alone misses by 12 % to 26 % (same run). The inverse look-up gives back the requested gm/ID within 1e-6 at gm/ID of 4 to 20 1/V on two geometries of each type, one of them between swept lengths and widths (bound 0.1 %), and a VGS one 20 mV step away misses that bound.

The rppd check compares ``resistance`` with ``.op`` of one rppd (W = 1.5 um, L = 30 um, 0.555 V, none of them a swept value) at the three resistor corners, within 1 %. The look-up is 0.097 % low at typ, wcs and bcs alike (5200, 5777 and 4643 ohm against 5205, 5782 and 4648 ohm). The check also asserts that the table of each other resistor corner would fail.

Points drawn at random
----------------------

``python3 benches/tables/offgrid.py --count 200 --seed S`` draws points at random off the grid (L from 0.46 um to 9.9 um at least 3 % from a swept length, W per finger from 0.32 um to 9.5 um, VDS from 0.06 V to 2.9 V, VSB from 0.02 V to 1.48 V, VGS from 0.1 V below to 0.9 V above the threshold, the two types and the five corners in turn), compares the look-up with the direct run of the table checks at each, and prints each point, the largest deviations and a last line with the count of points outside the bounds. With seeds 1 and 2 (400 points, the look-up of commit 6603138, the tables of key f535e4ba84615c5a, 4 workers), 22 points lie outside: 13 nmos points in the band of the scattering boundary (see Limits of the look-up, up to -8.5 % in id/W, -8.1 % in gds and -16.3 % in flicker), 6 points in strong inversion whose thermal density is 5.3 % to 12.2 % below the direct run, and 3 points 2.0 % to 2.2 % off in gds, one of them also -2.03 % in id/W.

A probe of 24 points off the grid made on the former look-up, which blended lengths linearly at equal VGS with VDS values 50 mV apart at the knee, found id/W off by up to +6.4 %, gds by +11.6 % and the flicker density by +13.9 %, every one of them reading high. That probe was not repeated here.

Limits of the look-up
---------------------

The nmos model clamps its Coulomb-scattering coefficient (lp_cs) at zero for an area below about 1 um2, so the current per um bends there. At L = 2 um, tt, VGS = 0.7 V and VDS = 0.8 V the nmos carries 5.58e-7 A per um at W = 0.58 um (lp_cs = 0), 5.47e-7 A at 0.6 um (lp_cs = 0.031) and 4.92e-7 A at 0.7 um, and at L = 1 um the 1 um wide nmos carries more current per um than the 0.5 um one (see Narrow devices). The look-up takes the lengths that it blends on one side of the boundary where it can. Where the two swept widths on either side of a request lie on either side of the boundary, it interpolates across the bend, and the nmos look-up misses by up to 8.5 % in id/W and gds and 16.3 % in flicker (the random points above). In the tables of key f535e4ba84615c5a, alike at tt, ss and ff, the boundary runs between W = 0.3 um and 0.4 um at L = 4 um, between 0.4 um and 0.5 um at L = 3 um, between 0.5 um and 0.6 um at L = 2 um, between 0.6 um and 0.8 um at L = 1.5 um, between 1 um and 2 um at L = 0.7 um to 1 um and between 2 um and 4 um at 0.6 um and below. No nmos of the op-amp has swept widths on both sides of it. The pmos coefficient is above zero over the whole grid.

The thermal density of the table is the model's sid. In strong inversion at short lengths the ``.noise`` run gives more white noise than sid, also on swept points: at L = 0.45 um, W = 10 um, VGS = 1.45 V, VDS = 1.5 V, VSB = 0 at fast_cold the fitted thermal density is 22 % above sid, and the thermal noise of the instance's gate resistance (rg, 72.6 ohm) accounts for a fifth of that. ``frame-sizer check opamp`` holds the op-amp's predicted thermal noise within 0.86 % to 1.10 % of ``.noise`` of its schematic at the five corners (commit 6603138).

Narrow devices
--------------

The tables hold nine finger widths because narrow devices differ from wide ones. The table below gives the drain current per um and gm/ID at tt, VDS = 0.8 V and VSB = 0, read from the tables of key f535e4ba84615c5a at swept values (VGS = 0.8 V for nmos and 0.9 V for pmos), so no interpolation enters them.

.. list-table::
   :header-rows: 1

   * - W per finger
     - nmos L 1 um, ID/W (uA/um) and gm/ID (1/V)
     - nmos L 10 um
     - pmos L 1 um
     - pmos L 10 um
   * - 0.3 um
     - 2.546, 9.15
     - 0.2014, 8.32
     - 1.528, 6.39
     - 0.1205, 6.75
   * - 0.5 um
     - 2.538, 8.88
     - 0.1975, 8.01
     - 1.320, 6.66
     - 0.1036, 7.03
   * - 1 um
     - 2.692, 8.75
     - 0.2107, 7.83
     - 1.188, 6.83
     - 0.0930, 7.21
   * - 2 um
     - 2.138, 9.10
     - 0.2252, 7.76
     - 1.132, 6.90
     - 0.0887, 7.26
   * - 4 um
     - 1.914, 9.25
     - 0.2360, 7.73
     - 1.100, 6.91
     - 0.0868, 7.27
   * - 10 um
     - 1.829, 9.32
     - 0.2447, 7.71
     - 1.080, 6.90
     - 0.0859, 7.26

At L = 1 um a 1 um wide nmos carries 47 % more current per um than a 10 um wide one, and its gm/ID is 6 % lower. From 2 um to 1 um its current per um rises by 26 %, because the model's scattering coefficient falls to zero between those widths (see Limits of the look-up), and from 1 um to 0.5 um it falls again by 6 %. At L = 10 um the nmos carries less current per um the narrower it is, 18 % less at 0.3 um. A pmos of 0.3 um carries 41 % (L = 1 um) and 40 % (L = 10 um) more than a 10 um wide one. A table of one width, scaled by W, would carry these differences into the narrow devices of the op-amp (M5, M6, M9 and M10, 1 um to 1.1 um wide) and into the output devices of the Fig. 6(b) study, which reach the kit's narrowest finger.

Figures
-------

The figures below are generated by ``frame-sizer figures`` from the tt tables, here run as ``taskset -c 2 .venv/bin/python -m frame_sizer.cli figures`` on the tables of key f535e4ba84615c5a. They show gm/ID against ID/W and gm/gds against gm/ID for the lengths of the op-amp (1, 2, 4, 8 and 10 um), at a width per finger of 10 um, VDS = 0.8 V and VSB = 0, over the VGS that a request may ask for (0 V to 3.3 V). VDS = 0.8 V is a swept value and VSB = 0 is a plane, so the curves are the table's own values and carry no VDS or VSB interpolation. The gm/gds curves start at the peak of gm/ID. The PNG files name the command in their metadata, together with the key of the tables. They are committed, and are regenerated with the command rather than edited.

.. image:: figures/sg13_hv_nmos_gm_id.png

.. image:: figures/sg13_hv_pmos_gm_id.png

Run time
--------

``frame-sizer tables`` was timed from an empty folder on this machine of 8 cores, with the sweep code of commit 6603138 (key f535e4ba84615c5a, unchanged on commit 119ef80, where the 8-core run was made). Each table is written as soon as its last length is in, so the sweep holds few results at once. Each figure is one run. The 8-core run had the machine to itself, and the 2-core run shared it with a CI run on two other cores and a sizing run on two more.

.. list-table::
   :header-rows: 1

   * - cores
     - command
     - wall time
     - peak memory
   * - 8
     - ``taskset -c 0-7 frame-sizer tables --out DIR --workers 8``
     - 99.5 s
     - 0.83 GB (``/usr/bin/time -v``)
   * - 2
     - ``taskset -c 6,7 frame-sizer tables --out DIR --workers 2``
     - 436 s
     - 0.35 GB (``/usr/bin/time -v``)

The goal of 90 s on 8 cores is not met (99.5 s, and 106.5 s in an earlier run into build/tables on the same code). The sweep of commit 1f3c12e, with 4 widths, 4 VSB planes, 17 VDS values and steps of 10 mV in VGS, took 45.2 s on 8 cores and 174.9 s on 2. One job of the amplifier grid takes 5.7 s for one finger and 0.7 s for two on one core (nmos, tt, L = 1 um), and 2.4 s and 0.5 s on the switch grid. Of the 5.7 s, about two thirds go to the operating-point outputs that the instances are asked to save, because the same deck without its ``save`` lines ran in 2.3 s, and halving the VGS step to 10 mV took it to 11.4 s. A run on current tables sweeps nothing and takes about 0.2 s. The 23 tables take 1.96 GB on disk against a goal of 2 GB, where the thirteen tables of commit 1f3c12e took 0.97 GB.

``frame-sizer point opamp`` evaluates the five corners in parallel processes, each of which reads only the tables of its own corner. The evaluation (``opamp.point``, the key, the five corners with their table reads, and the rendering) was timed three times on commit 881cc4e, on a machine whose other cores ran other work at times. It took 2.3 s to 3.7 s on one core, 1.5 s to 2.3 s on two and 0.87 s to 0.98 s on eight (``taskset -c 0``, ``0,1`` and ``0-7``). The whole command, with Python start-up, took 1.33 s on eight cores. The goal of 1 s for the evaluation at every corner is met on eight cores and not on two.

With the tables of key f535e4ba84615c5a (commit 6603138) ``taskset -c 0,1 frame-sizer size opamp --workers 2`` evaluated 360 candidates, of 523 looked at, in 143 s, while a study ran on four other cores. It wrote the devices of the design point before, with predictions that moved by at most 0.3 degree and 0.4 %. On commit 119ef80, with the machine to itself, the same command took 132.6 s on 2 cores and 49.8 s with ``--workers 8`` on 8 cores, and both wrote designs/opamp.toml byte for byte (``cmp``). The search path is longer than before (360 candidates against 279), because the slew stretch phase now reaches 0.98 V/us before it stops, and a candidate takes about 0.4 s against 0.2 s. The share of the larger table arrays, of the M10 shapes of 5 um length (now read between swept lengths at equal overdrive) and of the devices built afresh for each candidate in that cost was not measured.

The detector's seven variables (commit e128d6f) lengthen the search. From the starting sizes of specs/opamp.toml, ``taskset -c 2,3 frame-sizer size opamp --workers 2`` on that commit evaluated 582 candidates, of 849 looked at, in 282 s (4 min 42 s), while other work ran on four other cores. From a detector farther from the chosen one (MC1, MC5, MC9 and MC11 of 4/2 um, MC12 and MC13 of 2/2 um and MC2 and MC6 of 4/1 um, two instances each) the same command on two other cores reached the same devices and figures after 1199 candidates, of 1480 looked at, in 792 s. The starting sizes of specs/opamp.toml therefore sit near the chosen detector, and the search from them is what CI runs.

The search reads the area of the starting point as the layout generator draws it, and scales its area estimate of each candidate to it. The generator of commit fcd2159 draws the detector in common-centroid rows, so the starting point's drawn area changed, and the search took another path to another point (commit 990787f, Front-end op-amp, Sizing). On that commit ``taskset -c 4,5 frame-sizer size opamp --workers 2`` evaluated 580 candidates, of 819 looked at, in 215 s (3 min 35 s), while other work ran on four other cores, and wrote designs/opamp.toml byte for byte as ``make views`` had with six workers (``cmp``). From the farther detector above, ``taskset -c 2-5 frame-sizer size opamp --workers 4`` on commit b1e154d, whose inputs of the search are those of commit 990787f, evaluated 1376 candidates, of 1630 looked at, in 287 s. It ended at another point, with the detector of commit e128d6f (PMOS mirrors of 1/8 um, cascodes of 10/3 um), three instances of M5 and of M7 against one, M7 and M8 of 1.5/1 um against 2/1.5 um, and the noise row binding at slow_hot (16.95 nV/rtHz). Its cost is 319.95 against 321.48 for the committed point, so with the present layout generator the starting sizes of specs/opamp.toml no longer lead to the lowest cost that the search has reached. Both points hold every row and the detector's budget. The committed point was kept, because the signoff runs and studies of this section's commit were made on it.

The runs below were made with the tables before their rework. ``frame-sizer size opamp`` was timed from cached tables on this machine of 8 cores, which other work shared. Each figure below is one run. The search, the same in every commit of the table, evaluated 279 candidates in 1613 evaluations of a candidate at a corner, and every commit wrote designs/opamp.toml byte for byte. Commit a41fbcf merges the faster look-up of commit 15750ba with the search that counts its visits (445 candidates looked at).

.. list-table::
   :header-rows: 1

   * - cores
     - command
     - commit
     - wall time
   * - 2
     - ``taskset -c 0,1 frame-sizer size opamp --workers 2``
     - a41fbcf
     - 54.7 s
   * - 8
     - ``frame-sizer size opamp --workers 8``
     - a41fbcf
     - 23.9 s
   * - 2
     - ``taskset -c 2,3 frame-sizer size opamp --workers 2``
     - 15750ba
     - 60.2 s
   * - 8
     - ``frame-sizer size opamp --workers 8``
     - 15750ba
     - 26.3 s
   * - 2
     - ``taskset -c 2,3 frame-sizer size opamp --workers 2``
     - 395fa8c
     - 125.2 s
   * - 8
     - ``frame-sizer size opamp --workers 8``
     - 395fa8c
     - 43.1 s

The goal of 20 s on two cores is not met (215 s with the detector's variables on commit 990787f, 132.6 s before them with the present tables, 54.7 s before their rework). An evaluation at one corner reads the tables at about 5000 biases that it has not read before, most of them in the nested root searches of P1 inside TAIL and of CP1 inside XS, and each such read takes about 11 us of Python arithmetic. The search compares costs at full precision and the design point holds its figures to four digits, so the reads of commit 15750ba kept the arithmetic of commit 395fa8c to the last bit and the root searches kept their steps. Over 105 evaluations at every corner of 20 neighbours of the chosen point and of the chosen point with another M10 shape (five of them without a bias solution), on one core with the tables already read, an evaluation took 0.26 s to 0.30 s with commit 395fa8c and 0.11 s to 0.12 s with commit 15750ba (three runs each). Each worker reads its tables and solves the starting point at every corner while the layout of the starting point is drawn. A further run of commit 15750ba on the same two cores, made through ``sizer.size`` with the same arguments, took 64.1 s, of which the evaluations took 57.3 s and the two layout drawings 6.4 s, and a worker reached a peak resident memory of 1.6 GB. An earlier version of the ladders (odd pair counts allowed) evaluated 411 candidates and wrote the same file with two and with six workers. In that version the search without its stretch phase evaluated 214 candidates, so the stretch phase took the other 197.

Why not pygmid
--------------

pygmid 1.2.12 is the Python version of the gm/ID starter kit on PyPI. Its project description says that its Lookup class reads .mat files of the MATLAB starter kit or .pkl files of its own characterisation script. Two versions of the source of its Lookup class, and one of its sweep module and its sweep configuration, were read in public repositories of the project. They could not be tied to release 1.2.12, so the points below hold for the versions read.

- A table holds its quantities over L, VGS, VDS and VSB only. The sweep writes one width and one finger count, and the corner and the temperature are single fields of the file, not axes.
- The look-up interpolates linearly in L, VGS, VDS and VSB, so VSB is not interpolated at equal overdrive.
- Out of range, one version returns NaN and the other, which reads .pkl files, extrapolates. A GM_ID above the largest of the table prints a warning and returns NaN, and a request whose mode it cannot determine returns an empty list.
- The sweep module runs Spectre and reads its PSF output.

The project needs the width per finger as an axis (see Narrow devices), every MOS corner, an error for every request outside the grid, and tables swept by its own ngspice and keyed to the kit. Its own sweep and look-up in NumPy give this with no further dependency.

Table-based evaluation
----------------------

``frame-sizer point`` solves the op-amp's bias and the operating point of every device from the tables alone (frame_sizer/bias.py) and feeds them to the hand equations. Each node is found by a bracketed root search (Illinois false position with a bisection step, at most 200 steps, to 0.1 uV) inside the span of voltages that keeps every device on the node inside the tables. The search of a node starts from its last value and widens its bracket from 10 mV. Inner nodes may rest at an end of their span while an outer node is still searching, but never in the solution, where every node is solved once more at its outer nodes' values and a node without a root is an error that names it and the corner. The rppd of the constant-gm reference is read from the rppd table of the corner's resistor corner and temperature. The datasheet of the front-end op-amp gives the order of the solution and the comparison with simulation.

The tables, and so the design point, do not depend on the number of workers. The 23 tables swept with 2 and with 8 workers (Run time) hold equal arrays in all of their 4358 members, and so did the thirteen tables of commit 881cc4e, where ``frame-sizer point opamp --tables`` on the 8-worker tables wrote a file byte-equal to the design point of that time, which was written from the 2-worker tables. ``frame-sizer size opamp`` on commit 119ef80 wrote the same file with 2 and with 8 workers. ``frame-sizer size opamp`` with an earlier version of its ladders wrote the same file with two and with six evaluation workers. Another machine was not tried.

Sizing
------

``frame-sizer size opamp`` chooses the sizes of the op-amp's device groups from the design basis and writes designs/opamp.toml with the predictions of the chosen point at every corner. specs/opamp.toml holds the topology, the sizes of the bias and common-mode devices, which the search keeps, and the starting sizes of the groups that it changes (the hand-sized point, which is also kept as tests/cases/opamp_hand.toml).

The search changes one variable of the architecture at a time, each along a ladder of sizes inside the tables.

.. list-table::
   :header-rows: 1

   * - variable
     - devices
     - ladder
     - sets
   * - tail current
     - M0 count
     - 2 to 12 instances of 40/2 um
     - I0, 22 uA an instance at tt
   * - input pair width
     - M1, M2 count
     - 2 to 24 instances of 100 um, even counts only
     - gm/ID of the pair, its area
   * - input pair length
     - M1, M2 l
     - 0.8 um to 4 um
     - flicker noise, P node capacitance
   * - bleed current
     - M3B, M4B count
     - 1 to 30 instances
     - Ib, and with it Apre
   * - bleed length
     - M3B, M4B l
     - 4 um to 10 um
     - bleed noise and capacitance
   * - diode width and length
     - M3, M4
     - 1.5 um to 20 um, 1 um to 4 um
     - gm/ID of the diodes, gm3
   * - sink width and length
     - M6, M5 unit
     - 1 um to 5 um, 4 um to 10 um
     - gm6 and r = gm3/gm6
   * - mirror ratio
     - M5, M7 count
     - 1 to 5
     - k, the mirror pole
   * - source width and length
     - M8, M7 unit
     - 1 um to 6 um, 1 um to 4 um
     - gm/ID of the PMOS path
   * - detector copy count
     - MC9, MC11, MC12, MC13 count
     - 2, 4 or 6 instances, against 2 of MC1 and MC5
     - the ratio of the copied branch currents at CMG, the detector's current
   * - detector pmos width and length
     - MC1, MC5, MC9, MC11 unit
     - 1 um to 8 um, 2 um to 10 um
     - gm/ID and threshold sigma of the PMOS loads and copies
   * - detector nmos width and length
     - MC12, MC13 unit
     - 1 um to 8 um, 2 um to 10 um
     - gm/ID and threshold sigma of the NMOS copy mirror
   * - detector cascode width and length
     - MC2, MC6 unit
     - 2 um to 16 um, 1 um to 6 um
     - the triode drain voltage, the cascodes' threshold sigma

The fixed sources M10 are not a variable of the search. After every move the shape of M10 (width 1 um to 4 um, length 2 um to 10 um) is chosen so that its current at the first corner of the limits file (tt) is nearest half the M6 current there, and M9 sinks the rest. Each candidate is a whole design point, evaluated at a corner by the table-based evaluation above, one worker process a corner and candidate.

The rows come from the limits file and the configuration. A binding row must hold at every corner with the design margin of specs/basis.toml ([margins]): 15 % on noise (17 nV/rtHz against 20), 8 degrees on the phase margin with the wiring estimate and on the common-mode phase margin, 3 dB on DC gain and 20 % on supply current. A stretch row that signoff/opamp.toml holds as a goal and that signoff/pending does not list is held like a binding row, with a margin of its own: 5 % on the unity-gain frequency (2.058 MHz against 1.96 MHz), 20 % on the offset and 10 % on the area. The offset is the 3-sigma input offset from the kit's Pelgrom coefficients (the threshold and current-factor terms of its hv mismatch library) over every device that reaches the differential output, referred as the noise is. The area is the drawn area of the starting point scaled by the sum of the instances' footprints, and the chosen point is then drawn by the layout generator, whose bounding box must hold the area row. The rows that signoff judges over mismatch samples (dc_gain_mc, phase_margin_mc, output_cm_error) and the prediction error itself (ugb_prediction) are left to signoff, and the report says so.

The budget of the output common mode at rest in the architecture (Detector accuracy and range) is held beside the specification's rows, without a further margin, because the budget itself leaves the margin to the row of 50 mV:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - at most
     - corners
   * - cm_spread
     - magnitude of the rest point less VCM plus 3.9 sigma
     - 50 mV
     - tt, fast_cold, slow_hot
   * - cm_sigma
     - sigma over threshold mismatch
     - 9 mV
     - tt, fast_cold, slow_hot
   * - cm_rest
     - magnitude of the rest point less VCM
     - 8 mV
     - every corner
   * - cm_device_share
     - largest contribution of a mirror (MC1, MC5, MC9, MC11, MC12, MC13) or cascode (MC2, MC6)
     - 3 mV
     - tt, fast_cold, slow_hot
   * - cm_pair_share
     - largest contribution of a sensing or reference device (MC3, MC4, MC7, MC8)
     - 1.5 mV
     - tt, fast_cold, slow_hot
   * - cm_mirror_gm_id
     - largest gm/ID of the mirrors
     - 5 1/V
     - tt
   * - detector_current
     - current of MC1, MC5, MC9, MC11 and MC14 from VDD
     - 78.7 uA (48.7 uA of the former point plus 30 uA)
     - tt

The rows judged at tt, fast_cold and slow_hot take those corners from the output_cm_error row of signoff/opamp.toml. A configuration whose row names other corners or lacks the row, and a limits file without one of those corners, stop the command with an error (tests/test_sizer.py).

The sigma comes from the equations of the common-mode loop (frame_sizer/equations.py), not from a solution of the bias for every device. The loop settles where the sense branch, through the mirror of MC1 and MC9, makes up any current that an error adds at CMG while CMG stays where M9 sinks what the outputs need. A device's sensitivity is therefore its gm, carried to CMG by the mirror ratios on its path, over the MC9 gm per sense current and the detector's transconductance Gdet of the loop prediction. The cascodes MC2 and MC6 act through the triode conductance of the pair below them, and the output devices M6, M8, M9 and M10 (and M5 and M7 through the source of the other side) through the CMG voltage that M9 needs. Each sensitivity is multiplied by the threshold sigma that the kit's coefficient gives the device's area of all its instances, and the contributions are summed in power. The preamplifier, the tail and the bias devices move the currents of both outputs alike and are left out. The threshold study and ``frame-sizer spread opamp``, which solves the bias again for every shifted device, give each of them less than 0.12 mV on the former point and less than 0.06 mV on the point of commit 990787f, and tests/test_detector.py holds every contribution of more than 0.3 mV within 5 % of that solution and the sigma within 3 % (Front-end op-amp, Predicted spread of the output common mode). Every candidate's operating point table in designs/opamp.toml carries each device's contribution (cm_mv).

Among the candidates that hold every row, the gate area of the detector's sized devices is weighed in the cost as the input pair's area is, so that the search takes the smallest detector that holds the budget.

The common-mode loop's poles at XS, CP1, CR and CMG take the node capacitance of each candidate's devices (gate capacitance with the overlaps from the tables, Front-end op-amp, Predictions against simulation), so a larger detector lowers them and the common-mode phase margin row judges that. On the project's basis (``make views`` on commit fcd2159, written as commit 990787f) the search chose four instances of MC9, MC11, MC12 and MC13 against two of MC1 and MC5, PMOS mirrors of 1/6 um, NMOS mirrors of 2/8 um and cascodes of 8/2 um. The budget row that binds is the share of MC2 at fast_cold (2.993 mV against 3 mV). The spread is at most 29.4 mV, the sigma at most 6.91 mV (fast_cold), the rest point -6.96 mV at slow_hot, the mirrors' gm/ID at most 2.90 at tt and the detector's current 73.2 uA at tt (61.5 uA at slow_hot and 91.4 uA at fast_cold). The common-mode phase margin is 88.2 degrees at fast_cold and the supply current 302.8 uA at fast_cold. Every row of the specification holds with its design margin, and the generator of commit fcd2159 draws the point in 34 237 um2 against the target of 36 000 um2. The point of commit e128d6f, sized with the generator before the detector's rows, had cascodes of 10/3 um, PMOS mirrors of 1/8 um and the share of MC13 binding (2.989 mV).

With a UGB margin of 17 % (tests/cases/sizer_basis_ugb.toml) the search no longer finds a point. On commit e128d6f, with the layout generator before the detector's rows, at a count of 3000 it stopped after 507 candidates with the detector's current at 84.45 uA at tt and the share of MC13 at 3.001 mV, where no single step lowers the summed shortfall. Its progress lines showed the rest point at slow_hot 82 % past its 8 mV after 146 candidates, once the search had moved the output stage for the higher unity-gain frequency, and the detector's current as the worst row from 180 candidates on, with six copies at the end. Margins of 15 % and 16 % stopped at the count of 300 with the unity-gain frequency 0.4 % and 1.3 % short. On commit 2a11558 the same basis with a count of 3000 (``frame-sizer size opamp --workers 4``, 112 s) stops after 513 candidates with the unity-gain frequency 2.1 % short at slow_hot (2.244 MHz against 2.293 MHz) and the other rows held. tests/test_sizer.py keeps the case as a listed miss.

Two other loads were sized on commit 990787f with bases that are not committed (specs/basis.toml with [opamp] load_pf changed, ``frame-sizer size opamp --workers 2`` on two cores). With 6 pF the search evaluated 1340 candidates, of 1621 looked at, in 9 min 5 s, and wrote a point that holds all rows and the detector's budget (the share of one detector device binds at 2.988 mV at fast_cold, noise at slow_hot holds with 0.5 % of slack, 29 252 um2 drawn). In a copy of the project with that point as designs/opamp.toml, ``make build-views``, ``signoff run signoff/opamp.toml --only drc,lvs`` and ``frame-sizer antenna opamp`` found its layout clean in DRC, LVS and the antenna deck, and check_rows and check_row_wiring of tests/test_layout.py, called on its route description, passed, with the rows of the committed point and the nets CP1, CP2, CR, VCM, XR and XS wired symmetrically. With 8 pF the search stops after 643 candidates, of which 630 were evaluated, with the unity-gain frequency 0.7 % short of its target at slow_hot (2.043 MHz against 2.058 MHz) and the other rows held. On commit e128d6f, before the layout generator's detector rows changed the drawn area of the starting point, the same 8 pF basis was sized after 1163 candidates with all rows held. Between the two commits only the layout generator changed among the inputs of ``frame-sizer size``. The search is local and the drawn area of the starting point scales its area estimate, so a change of the generator alone can move it to another point or, as with 8 pF, leave it short of a row.

The ugb row is bounded by the higher of the specification's figure and the unity-gain target of the modulator in [modulator] of the design basis, wt = unity_gain_factor x oversampling_ratio x 2 x bandwidth_rad_s (low-noise integrator paper, Section 5). The project's basis gives 12.29 Mrad/s, which is 1.956 MHz, so the goal of 1.96 MHz binds there. A basis of a higher sampling rate raises the target (OSR 2048 gives 3.911 MHz), and the UGB margin applies to whichever bound binds. The report prints both bounds and names the one that binds.

A candidate whose bias has no solution inside the tables at a corner is never chosen, and a starting point that cannot be evaluated stops the command with the reason. Each candidate is judged by its violation, the sum over the held rows of the shortfall at the row's worst corner relative to the target. Among the candidates that hold every row, the cost is the worst-corner supply current plus the input pair area at 100 um2 a microampere ([sizing] pair_area_um2_per_ua). From the starting point the search moves to the best of all one-step neighbours, and when no one-step neighbour is better, it tries a step of the tail current together with a step of every other variable. It works on the corners that set a row at the starting point, and widens to every corner that sets a row at the point where it stops, until the set no longer grows. After every move M10 is fitted again, and the fitted shape can lead back to a point that the search has left. Within one descent a point once left is never taken again, so the search cannot alternate between two points. The search is deterministic and bounded by [sizing] candidates (3000), a count of the candidates that it looks at, whether it evaluates them or takes them from its cache. On the project's basis it looks at 819 candidates and evaluates 580 of them (``frame-sizer size opamp`` on commit 990787f). When the count is reached, the search ends with the best point so far and prints a line that says so, and a stretch row that it has not analysed is reported as such. Where the point at which it ends misses a row, the command stops with an error that begins with "no point found". The error gives the phase, the candidates used of the count and the starting point, and for each missed row its worst corner and figure, the best figure that any candidate reached, that candidate (its steps from the starting point) and the corners at which it was evaluated. The search is local, so the error does not claim that no point exists.

While it runs, ``frame-sizer size`` prints a progress line on standard error at most every 3 seconds. The line gives the phase, the candidates looked at of the count and those evaluated, the cost of the present point (or the sum of its shortfalls) and the row with the least slack with its corner.

The stretch rows still pending (slew and output_swing) are then raised from the chosen point, one at a time, by the same search with the stretch figure as the objective and every held row as a constraint. A stretch row that is reached is held from then on, and the cost is minimised again from the point that reached it. A stretch row that is not reached is reported with the best figure and the held rows that the steps which would raise it further miss.

The report prints each row's kind, limit, target, worst-corner figure and relative slack, marks the row with the least slack as binding, and prints the architecture's variables at tt. designs/opamp.toml holds the same in its [sizing] tables, with the binding row of each corner. CI sizes the op-amp again from the tables it has swept, into build/designs/opamp.toml, and signoff's ``[[rebuilt]]`` item compares that file with the committed one.
