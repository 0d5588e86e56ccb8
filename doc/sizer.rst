The sizing tool
===============

frame-sizer sizes the project's blocks from gm/ID tables of the kit's 3.3 V devices, ``sg13_hv_nmos`` and ``sg13_hv_pmos``. The tool sweeps the tables itself in ngspice with the kit's PSP models, keeps them under build/tables/, where they are not committed, and looks them up in the terms of the gm/ID starter kit. This manual covers the sweep, the storage and the look-up of the tables, their checks against simulations of single devices, and the figures drawn from them.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - reads
     - writes
   * - ``frame-sizer tables``
     - the kit's hv MOS models, the MOS corners of the limits files
     - build/tables/DEVICE_CORNER.npz
   * - ``frame-sizer figures``
     - build/tables/
     - doc/figures/DEVICE_gm_id.png

``frame-sizer tables`` takes ``--limits`` (the limits files whose corners are swept, signoff/opamp.limits.toml and signoff/input_mux.limits.toml by default), ``--out`` (the table folder) and ``--workers`` (parallel ngspice runs, one per available core by default). ``frame-sizer figures`` takes ``--tables`` and ``--out``. Both commands exit non-zero with a message on any error, and ``frame-sizer tables`` refuses a limits file that names a kit which is not on the machine.

Sweep
-----

A table holds one device type at one MOS corner. The MOS corners are the distinct pairs of process and temperature among the corners of the limits files. The project's two limits files give five of them (tt, sf and fs at 27 C, ss at 85 C, ff at -40 C), so there are ten tables. Supply, resistor and capacitor corners do not enter a table.

.. list-table::
   :header-rows: 1

   * - axis
     - swept values
   * - L
     - the kit's minimum (0.45 um for nmos, 0.4 um for pmos), 0.6, 0.8, 1.0, 1.5, 2, 3, 4, 5, 6, 8 and 10 um
   * - W per finger
     - 1, 2, 4 and 10 um
   * - fingers
     - 1, and 2 for the junction capacitances
   * - VSB
     - 0, 0.5, 1.0 and 1.5 V
   * - VDS
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5 and 3.0 V
   * - VGS
     - 0 V to 3.3 V in steps of 10 mV (331 values)

Every quantity is an operating-point output of the kit's PSP instance: ids, gm, gds, gmb, vth, vdss, cgg, cgs, cgd, cdg, cdd, the overlap capacitances cgsol and cgdol, the junction capacitances cjd and cjs, the thermal drain noise density sid and the flicker drain noise density sfl at 1 Hz. Currents, conductances, capacitances and noise densities are divided by the total width, so a table holds them per um. The junction capacitances are swept again with two fingers, whose shared drain has a smaller area per width. A pmos is swept with its source at ground and every other terminal mirrored, and its voltages are magnitudes.

ngspice runs once for each device type, corner and length, which makes 120 runs for the ten tables. A run holds 32 instances (four widths, four VSB values, one and two fingers) on one gate source and one drain source. It sweeps VGS with ``dc`` inside a ``foreach`` over the 13 VDS values and appends every sweep to one binary raw file. The runs share the cores through the project's pool, each in its own folder under build/tables/runs/ with one thread. A progress line is printed as each run ends, for example ``tables: 17/120 sg13_hv_nmos ss_85C L = 1.5 um``. A failed run, a truncated or garbled raw file, a missing quantity, a sweep that does not cover the VGS axis and a value that is not finite each stop the command.

Storage and key
---------------

Each table is a NumPy archive named after the device and the MOS corner, for example build/tables/sg13_hv_nmos_tt_27C.npz. It holds every quantity as a float32 array over L, W, VSB, VDS and VGS (12 by 4 by 4 by 13 by 331 values), together with the axes, the device type, the corner, the sweep settings and the key. One table takes 63 MB, so the ten take 630 MB. A table is written under a temporary name and renamed once it is complete.

The key is the first 16 hexadecimal digits of a SHA-256 hash over the kit's MOS model files (the ngspice start-up file, cornerMOShv.lib, the hv model and parameter libraries and the PSP OSDI library), the version line of ``ngspice -v`` and the sweep settings. ``frame-sizer tables`` reports every table whose key is current and sweeps all others again, including a table that cannot be read. A change of the kit, of ngspice or of any sweep setting therefore forces a new sweep, and a run on current tables sweeps nothing.

Look-up
-------

``tables.Lookup(folder)`` opens the tables of a folder under the key of the machine. ``device(kind, corner, L, W, ng)`` gives a device of length L, width per finger W and ng fingers, and its ``at(quantity, vgs, vds, vsb)`` gives a quantity per um of total width. ``look_up(out, kind, corner, L, width, fingers, vds, vsb, vgs=...)``, or with ``gm_id=...`` in place of ``vgs``, gives an expression of the gm/ID starter kit.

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

Any quantity of the table can be asked for by its name as well.

L, VDS and VGS are interpolated linearly between the swept values. W per finger is interpolated linearly in 1/W, because the per-width quantities follow edge terms that scale with 1/W. VSB is interpolated at equal overdrive. The threshold vth is taken at the requested VGS on each of the four VSB planes and interpolated through them with a cubic polynomial, because it follows the square root of the body voltage. Every other quantity is then read on the two planes on either side of the request at the same overdrive (VGS less this threshold) and blended linearly in VSB. The junction capacitances are blended at equal VGS, because they depend on the drain and source voltages to bulk and not on the channel.

A GM_ID request is made on the falling branch of gm/ID, from its peak in weak inversion to VGS = 3.3 V. Each neighbouring curve in L, W and VDS is inverted on its own branch. The results are blended with the weights of L, W and VDS above, and linearly between the two VSB planes at equal gm/ID.

A request outside the grid raises ``tables.TableError``. The look-up never extrapolates and never returns NaN. The message names the figure and the table's range, for example ``VDS = 3.001 V is outside the table's 0.05 V to 3 V``. The same error is raised for the following:

- a GM_ID beyond the branch of any neighbouring curve,
- a VGS that would need a VGS outside 0 V to 3.3 V on a neighbouring VSB plane at equal overdrive,
- a corner or device type that the tables do not hold,
- a table that cannot be read, such as a truncated or garbled file, or a quantity that fails its checksum when it is first read,
- a table of another key, or one that holds another device or corner than its name says,
- junction capacitances of an odd finger count above one,
- a result that is not finite.

``tables.require_lengths`` refuses a design point whose lengths are not swept lengths and names each such device, so the devices of a design point are never interpolated in L.

Table checks
------------

tests/test_tables.py compares the look-up with a direct ngspice run of one device at ten points, five for each device type, at tt and at fast_cold (ff, -40 C). Every direct run is made in its own folder with one thread. It runs ``.op`` for the drain current and one ``.ac`` at 1 Hz for gm and gds, which a second, identical instance with the AC source on its drain provides. ``.noise`` of the drain current, sensed by a current-controlled voltage source of 1 ohm on the drain source, runs from 1 Hz to 100 kHz with one point a decade. S(f) = A + B/f^e is fitted to the six densities, A is taken as the thermal density and B/f^e at 10 kHz as the flicker density. A fit whose largest relative residual exceeds 1e-3 fails the check, because the spectrum then holds something other than thermal and flicker noise.

The table's flicker density at 10 kHz is sfl divided by (10 kHz)^e, with the exponents of the op-amp's noise prediction (1.0 for nmos and 1.152 for pmos). These are the values of the parameter efo on the kit's four hv PSP model cards, which a test reads from the cards. The fitted exponents of the direct runs are 1.0000 for every nmos point and 1.1520 to 1.1521 for every pmos point.

id/W, gm/ID and gds must agree within 2 %, and the thermal and flicker densities within 5 %. Each check also asserts that twice the table value, half of it and its negative would fail.

.. list-table::
   :header-rows: 1

   * - point
     - L (um)
     - W per finger (um)
     - fingers
     - VGS (V), nmos and pmos
     - VDS (V)
     - VSB (V)
   * - weak inversion
     - 1
     - 10
     - 10
     - 0.455 and 0.525
     - 0.85
     - 0.25
   * - strong inversion
     - 2
     - 8
     - 1
     - 1.205 and 1.305
     - 1.25
     - 0.75
   * - triode
     - 10
     - 2
     - 1
     - 1.655 and 1.655
     - 0.25
     - 0
   * - narrow
     - 10
     - 1.1
     - 1
     - 0.705 and 0.805
     - 0.62
     - 0
   * - long
     - 10
     - 10
     - 1
     - 0.955 and 1.055
     - 1.75
     - 1.25

Apart from VSB = 0, no VGS, VDS or VSB of these points is a swept value. The weak-inversion point has the geometry of the input pair, the triode point that of the detector devices MC3 and MC4, the narrow point that of M5 and M6, and the long point that of the bleeds.

The table gives the deviation of the look-up from the direct run in %, at tt and then at fast_cold. It was printed by ``taskset -c 2-5 .venv/bin/python -m pytest -q -s tests/test_tables.py`` on commit 3f011c4, which ended in 105 passed and 32 xfailed. A value marked (miss) is beyond its bound.

.. list-table::
   :header-rows: 1

   * - point
     - id/W
     - gm/ID
     - gds
     - thermal noise
     - flicker noise at 10 kHz
   * - nmos weak inversion
     - +11.89, +12.55 (miss)
     - -1.53, -1.24
     - +8.45, +9.27 (miss)
     - +11.87, +12.54 (miss)
     - +32.25, +38.07 (miss)
   * - nmos strong inversion
     - -0.01, +0.04
     - -0.01, +0.01
     - +3.92, +3.67 (miss)
     - -1.27, -1.75
     - -0.06, +0.03
   * - nmos triode
     - -0.85, -0.92
     - +0.86, +0.83
     - +0.03, +0.08
     - -0.01, -0.05
     - +2.80, +2.41
   * - nmos narrow
     - +0.27, +0.27
     - -0.05, -0.05
     - +4.29, +4.19 (miss)
     - +0.17, +0.16
     - +0.59, +0.60
   * - nmos long
     - +0.57, +0.55
     - -0.27, -0.30
     - +2.50, +2.42 (miss)
     - +0.34, +0.24
     - +0.73, +0.75
   * - pmos weak inversion
     - +15.27, +17.69 (miss)
     - -1.99, -1.79
     - +8.87, +10.04 (miss)
     - +15.23, +17.68 (miss)
     - +44.05, +56.04 (miss)
   * - pmos strong inversion
     - +0.07, +0.10
     - -0.08, -0.06
     - +4.65, +4.72 (miss)
     - -0.12, -0.18
     - +0.12, +0.24
   * - pmos triode
     - -0.93, -0.92
     - +1.02, +1.07
     - +0.05, +0.03
     - +0.08, +0.07
     - +1.41, +1.45
   * - pmos narrow
     - +0.15, +0.21
     - -0.11, -0.15
     - +5.62, +5.50 (miss)
     - +0.01, +0.03
     - +0.33, +0.43
   * - pmos long
     - +3.07, +3.29 (miss)
     - -0.49, -0.42
     - +4.70, +4.84 (miss)
     - +2.87, +3.13
     - +8.13, +9.03 (miss)

32 of the 100 checks miss their bounds. They stay in the test as strict expected failures, each with its reason, so that a change which mends or worsens one is seen.

- Interpolation between VSB planes in weak inversion. At VSB = 0.25 V, midway between the 0 V and 0.5 V planes, the weak-inversion points overestimate id/W by 11.9 % to 17.7 %, the thermal noise with it, the flicker noise by 32 % to 56 % and gds by 8.4 % to 10.0 %. In weak inversion the current at equal overdrive falls to about half from one plane to the next, and the linear blend of the two planes overestimates it. With VSB moved to 0 V or 0.5 V, the nmos point agrees within 1.2 % in id/W (tt). The long pmos point, at VSB = 1.25 V near weak inversion (gm/ID 27), misses by 3.1 % to 3.3 % in id/W and by 8.1 % to 9.0 % in flicker noise.
- Interpolation in VDS for gds. In saturation gds falls steeply with VDS, and linear interpolation between the swept values on either side (0.25 V or 0.5 V apart) overestimates it by 2.4 % to 5.6 % at the strong, narrow and long points. With VDS moved to the swept values on either side, the strong and narrow points agree within 0.3 % in gds (tt).

Every other check holds. gm/ID agrees within 2 % everywhere, the weak-inversion pmos at tt being at the edge with -1.99 %. The triode points agree within 1.1 % in id/W, gm/ID and gds, and the narrow point, 1.1 um wide between the swept 1 um and 2 um, within 0.3 % in id/W and gm/ID.

Narrow devices
--------------

The tables hold four finger widths because narrow devices differ from wide ones. The table below gives the drain current per um and gm/ID at tt, VDS = 0.75 V and VSB = 0, read from the tables at swept values (VGS = 0.8 V for nmos and 0.9 V for pmos).

.. list-table::
   :header-rows: 1

   * - W per finger
     - nmos L 1 um, ID/W (uA/um) and gm/ID (1/V)
     - nmos L 10 um
     - pmos L 1 um
     - pmos L 10 um
   * - 1 um
     - 2.675, 8.76
     - 0.2105, 7.83
     - 1.187, 6.84
     - 0.0930, 7.21
   * - 2 um
     - 2.126, 9.11
     - 0.2250, 7.76
     - 1.131, 6.90
     - 0.0887, 7.26
   * - 4 um
     - 1.904, 9.26
     - 0.2359, 7.73
     - 1.099, 6.91
     - 0.0868, 7.27
   * - 10 um
     - 1.820, 9.33
     - 0.2446, 7.72
     - 1.079, 6.91
     - 0.0858, 7.26

At L = 1 um a 1 um wide nmos carries 47 % more current per um than a 10 um wide one, and its gm/ID is 6 % lower. At L = 10 um it carries 14 % less. A pmos of 1 um carries 10 % (L = 1 um) and 8 % (L = 10 um) more than a 10 um wide one. A table of one width, scaled by W, would carry these differences into the narrow devices of the op-amp (M5, M6, M9 and M10, 1 um to 1.1 um wide).

Figures
-------

The figures below are generated by ``frame-sizer figures`` from the tt tables. They show gm/ID against ID/W and gm/gds against gm/ID for the lengths of the op-amp (1, 2, 4, 8 and 10 um), at a width per finger of 10 um, VDS = 0.75 V and VSB = 0. VDS = 0.75 V is a swept value, so the curves are the table's own values and carry no VDS interpolation, which the checks above show to overestimate gds between swept values. The gm/gds curves start at the peak of gm/ID. The PNG files name the command in their metadata, together with the key of the tables. They are committed, and are regenerated with the command rather than edited.

.. image:: figures/sg13_hv_nmos_gm_id.png

.. image:: figures/sg13_hv_pmos_gm_id.png

Run time
--------

``frame-sizer tables`` was timed from an empty folder on this machine of 8 cores, whose other cores ran other work. Held to 2 cores (``taskset -c 2,3`` and ``--workers 2``), the ten tables took 116 s (221 s of CPU time) with a peak memory of 1.4 GB, because the results of all runs are held until the tables are written. Held to 4 cores (``taskset -c 2-5``, one worker per core), they took 61 s. A run on current tables sweeps nothing and took 0.15 s.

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

The table-based evaluation of the op-amp is described in the datasheet of the front-end op-amp (doc/opamp.rst).
