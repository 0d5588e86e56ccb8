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
     - build/tables/DEVICE_CORNER.npz and build/tables/rppd_RES_TEMPC.npz
   * - ``frame-sizer figures``
     - build/tables/
     - doc/figures/DEVICE_gm_id.png
   * - ``frame-sizer size opamp``
     - specs/opamp.toml, specs/basis.toml, the rows and corners of signoff/opamp.limits.toml, the goals of signoff/opamp.toml, signoff/pending, build/tables/
     - designs/opamp.toml (``--out`` for another file) and a report of the rows

``frame-sizer tables`` takes ``--limits`` (the limits files whose corners are swept, signoff/opamp.limits.toml and signoff/input_mux.limits.toml by default), ``--out`` (the table folder, build/tables by default) and ``--workers`` (parallel ngspice runs, a positive integer, one per available core by default). ``frame-sizer figures`` takes ``--tables`` and ``--out``. Both commands exit non-zero with a message on any error, and ``frame-sizer tables`` refuses a limits file that names a kit which is not on the machine, or a corner whose process, resistor corner or capacitor corner the kit does not define.

Sweep
-----

A MOS table holds one device type at one MOS corner. The MOS corners are the distinct pairs of process and temperature among the corners of the limits files. The project's two limits files give five of them (tt, sf and fs at 27 C, ss at 85 C, ff at -40 C), so there are ten MOS tables. An rppd table holds the resistor at one resistor corner, which is a distinct pair of resistor corner and temperature. The limits files give three (typ at 27 C, wcs at 85 C, bcs at -40 C), so there are three rppd tables. Supply and capacitor corners do not enter a table.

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
     - 0.05 V to 0.4 V in steps of 50 mV, then 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5 and 3.0 V (17 values)
   * - VGS
     - -0.3 V to 3.6 V in steps of 10 mV (391 values)

A request may ask for VGS from 0 V to 3.3 V only. The sweep runs 0.3 V beyond both ends because a request near an end is read on the other VSB planes at equal overdrive, which can lie outside 0 V to 3.3 V (see Look-up).

Every MOS quantity is an operating-point output of the kit's PSP instance: ids, gm, gds, gmb, vth, vdss, cgg, cgs, cgd, cdg, cdd, the overlap capacitances cgsol and cgdol, the junction capacitances cjd and cjs, the thermal drain noise density sid and the flicker drain noise density sfl at 1 Hz. Currents, conductances, capacitances and noise densities are divided by the total width, so a table holds them per um. The junction capacitances are swept again with two fingers, whose shared drain has a smaller area per width. A pmos is swept with its source at ground and every other terminal mirrored, and its voltages are magnitudes.

ngspice runs once for each device type, MOS corner and length, which makes 120 runs for the ten MOS tables. A run holds 32 instances (four widths, four VSB values, one and two fingers) on one gate source and one drain source. It sweeps VGS with ``dc`` inside a ``foreach`` over the 17 VDS values and appends every sweep to one binary raw file. The rppd tables take one run for each resistor corner. Each such run holds twelve resistors (widths of 0.5, 1, 2 and 4 um, lengths of 5, 20 and 80 um), each with one end and its body at ground and a 0 V source in series to sense its current. ``dc`` sweeps the voltage from 0.01 V to 1.0 V in steps of 10 mV (100 values), and the table holds the voltage divided by the current.

The runs share the cores through the project's pool, each in its own folder under build/tables/runs/ with one thread. A progress line is printed as each MOS run ends, for example ``tables: 17/120 sg13_hv_nmos ss_85C L = 1.5 um``, and as each rppd table is written, for example ``tables: rppd wcs_85C``. A failed run, a truncated or garbled raw file, a missing quantity or current, a sweep that does not cover its axis and a value that is not finite each stop the command. So does a resistance that is not positive.

A failed run ends the runs that are still going in the pool. A command that is stopped by SIGTERM or Ctrl-C ends the ngspice and KLayout runs and the evaluation processes that it started, together with the processes that these started, and exits with 128 plus the signal number after the line ``frame-sizer: stopped by SIGTERM`` (or ``SIGINT``). Every file that the tool writes (tables, figures, design points, netlists, layouts and their routes) is written under a temporary name beside it (NAME.partial.SUFFIX) and renamed over it when it is complete, so a stopped or failed command leaves either the old file or the new one.

Storage and key
---------------

Each MOS table is a NumPy archive named after the device and the MOS corner, for example build/tables/sg13_hv_nmos_tt_27C.npz. It holds one float32 member for each quantity and length index, named ``QUANTITY@INDEX``, over W, VSB, VDS and VGS (4 by 4 by 17 by 391 values). For example ``ids@3`` holds the drain current at the fourth length, 1 um. The junction capacitances of two fingers are the members ``cjd2@INDEX`` and ``cjs2@INDEX``. A table holds 228 such members together with the axes, the device type, the corner, the sweep settings and the key. One table takes 97 MB, so the ten take 970 MB. A member is read only when a request first needs it.

Each rppd table is a NumPy archive named after the resistor corner and the temperature, for example build/tables/rppd_wcs_85C.npz. It holds the resistance in ohm over width, length and voltage (4 by 3 by 100 values), together with the axes, the corner and the key, and takes 12 kB.

Every table is written under a temporary name and renamed once it is complete. The key is the first 16 hexadecimal digits of a SHA-256 hash over the kit's model files (the ngspice start-up file, cornerMOShv.lib, the hv MOS model and parameter libraries, the PSP OSDI library, cornerRES.lib, the resistor model library and the R3 OSDI library), the version line of ``ngspice -v`` and the sweep settings of both kinds of table. ``frame-sizer tables`` reports every table whose key is current and sweeps all others again, including a table that cannot be read. A change of the kit, of ngspice or of any sweep setting therefore forces a new sweep of every table, and a run on current tables sweeps nothing.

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

Any quantity of the table can be asked for by its name as well. ``resistance(corner, w, l, volts)`` gives the resistance of one rppd in ohm at the resistor corner and temperature of a corner of the limits files.

L is interpolated linearly and W per finger linearly in 1/W, both at equal VGS, because the per-width quantities follow edge terms that scale with 1/W. VGS and VDS are interpolated linearly between the swept values. The positive quantities (ids, gm, gds, gmb, sid and sfl) are held in their logarithm along L, W and VGS, because in weak inversion a current grows by about a third from one 10 mV step of VGS to the next. Along VDS only gds is taken in its logarithm, as a cubic through the four swept values around the request, because it falls by decades and bends sharply at the saturation edge, while a triode current is linear in VDS. The other quantities are linear in VDS. Values at or below zero, which the model gives only in cut-off (sid and sfl, and gm and gmb of the pmos at fast_cold), are raised to the smallest positive value of their array before the logarithm is taken.

VSB is interpolated at equal overdrive. The threshold vth is taken at the requested VGS on each of the four VSB planes and interpolated through them with a cubic polynomial, because it follows the square root of the body voltage. Every other quantity is then read on each plane at the same overdrive (VGS less this threshold). The VGS of equal overdrive on a plane depends on that plane's threshold at this VGS, and is found in two fixed-point steps. The positive quantities (ids, gm, gds, gmb, sid and sfl) are combined through the four planes as a cubic polynomial in their logarithm, because at equal overdrive they still differ from plane to plane through the slope factor, in weak inversion by about half a decade of current. The capacitances and vdss are combined as a plain cubic polynomial. Near the ends of the VGS sweep the VGS of equal overdrive on a distant plane can fall outside -0.3 V to 3.6 V. Only the two planes on either side of the request are then used, linearly in VSB (in the logarithm for the positive quantities). The junction capacitances are interpolated linearly in VSB at equal VGS, because they depend on the drain and source voltages to bulk and not on the channel.

A device remembers up to 4096 biases at which it was read, with the threshold, the VGS of equal overdrive on each plane and every quantity read there, and forgets them all when it reaches that count. A bias solution that returns to a bias therefore reads it once, and the operating point reads the quantities of a device at its solved bias without finding the VGS of equal overdrive again. At a VSB on a swept value the cubic gives every other plane a weight of exactly zero, so only that plane is read. This changes no value in its last bit, because the finite values of the other planes add exact zeros to the sums. A positive quantity that a table does not hold in its logarithm is still read on every plane, since a value at or below zero on a plane of no weight would turn its blend to the plain cubic. The reads are bit for bit those of the reader of commit 395fa8c, which the design point was written with. tests/test_tables.py holds the reader to 660 reads recorded with that reader at 60 biases of three geometries at tt and fast_cold (tests/cases/table_reads.toml), first in the file's order and then in reverse from what the devices remember, and again with devices that remember only five biases. It also holds the reader to 120 reads of gm and sid recorded as if the tables held them as they are and not in their logarithm.

A GM_ID request is made on each of the two VSB planes on either side of the request. On each plane the curve at the requested L, W and VDS, interpolated as above, is inverted on the falling branch of gm/ID between VGS = 0 V and 3.3 V, which starts at its peak in weak inversion. The two results are blended linearly in VSB at equal gm/ID.

The rppd resistance is interpolated linearly in 1/W, in L and in voltage, because the resistance of a strip is linear in its length and nearly so in 1/W.

Errors
------

A request outside the grid raises ``tables.TableError``. The look-up never extrapolates and never returns NaN. The message names the figure and the table's range, for example ``VDS = 3.001 V is outside the table's 0.05 V to 3 V`` or ``VGS = 3.301 V is outside the table's 0 V to 3.3 V (VSB = 1.5 V)``. An rppd request names its width, for example ``rppd W = 4.01 um is outside the table's 0.5 um to 4 um``. The same error is raised for the following:

- a VSB plane on either side of the request whose VGS at equal overdrive lies outside the VGS sweep (``ids at VSB = 1.25 V needs the table beyond its VGS sweep of 0 V to 3.3 V`` on a table swept from 0 V to 3.3 V),
- a GM_ID beyond the falling branch of either VSB plane,
- a corner or device type that the tables do not hold, and a missing rppd table,
- a table that cannot be read, such as a truncated or garbled file, or a member that fails its checksum, its shape or its check for finite values when it is first read,
- a table of another key, or a MOS table that holds another device or corner than its name says,
- junction capacitances of an odd finger count above one,
- a gds that is not positive, whose logarithm cannot be taken,
- a result that is not finite.

``tables.require_lengths`` refuses a design point whose lengths are not swept lengths and names each such device, so the devices of a design point are never interpolated in L.

Table checks
------------

tests/test_tables.py compares the look-up with a direct ngspice run of one device at twelve points, six for each device type, at tt and at fast_cold (ff, -40 C). Every direct run is made in its own folder with one thread. It runs ``.op`` for the drain current and one ``.ac`` at 1 Hz for gm and gds, which a second, identical instance with the AC source on its drain provides. ``.noise`` of the drain current, sensed by a current-controlled voltage source of 1 ohm on the drain source, runs from 1 Hz to 100 kHz with one point a decade. S(f) = A + B/f^e is fitted to the six densities, A is taken as the thermal density and B/f^e at 10 kHz as the flicker density. A fit whose largest relative residual exceeds 1e-3 fails the check, because the spectrum then holds something other than thermal and flicker noise.

The table's flicker density at 10 kHz is sfl divided by (10 kHz)^e, with the exponents of the op-amp's noise prediction (1.0 for nmos and 1.152 for pmos). These are the values of the parameter efo on the kit's four hv PSP model cards, which a test reads from the cards. The fitted exponents of the direct runs are 1.0000 for every nmos point and 1.1520 to 1.1521 for every pmos point.

id/W, gm/ID and gds must agree within 2 %, and the thermal and flicker densities within 5 %. Each check of the first five points also asserts that twice the table value, half of it and its negative would fail.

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
   * - top of the VGS range
     - 1
     - 10
     - 1
     - 3.3 and 3.3
     - 0.85
     - 1.0

Every VGS of the first five points lies midway between two swept values. Of their VDS and VSB, only VDS = 1.25 V (strong inversion), VDS = 0.25 V (triode) and VSB = 0 are swept values. The weak-inversion point has the geometry of the input pair, the triode point that of the detector devices MC3 and MC4, the narrow point that of M5 and M6, and the long point that of the bleeds. The top point is checked in id/W, gm/ID and gds only. A request at VGS = 3.3 V and VSB = 1.0 V returns a value and does not raise. All four planes are used, and the 1.5 V plane is read at equal overdrive at 3.39 V to 3.40 V (nmos) and 3.46 V to 3.47 V (pmos), inside the sweep.

The table gives the deviation of the look-up from the direct run in %, at tt and then at fast_cold. It was printed by ``taskset -c 4-7 .venv/bin/python -m pytest -q -s tests/test_tables.py`` on commit 3033f8f, which ended in 157 passed.

.. list-table::
   :header-rows: 1

   * - point
     - id/W
     - gm/ID
     - gds
     - thermal noise
     - flicker noise at 10 kHz
   * - nmos weak inversion
     - +1.75, +1.76
     - -0.12, -0.09
     - +1.59, +1.63
     - +1.75, +1.76
     - +3.37, +3.49
   * - nmos strong inversion
     - +0.00, +0.02
     - +0.04, +0.03
     - +0.03, +0.04
     - -1.37, -1.88
     - +0.08, +0.10
   * - nmos triode
     - -0.00, -0.00
     - +0.00, +0.00
     - -0.00, -0.00
     - -0.07, -0.13
     - -0.00, -0.00
   * - nmos narrow
     - +0.13, +0.10
     - +0.03, +0.05
     - -0.06, -0.08
     - +0.11, +0.09
     - +0.34, +0.30
   * - nmos long
     - +0.33, +0.18
     - -0.13, -0.09
     - -0.26, -0.40
     - +0.19, +0.05
     - +0.42, +0.20
   * - nmos top of the VGS range
     - -0.77, -0.79
     - +0.55, +0.54
     - -0.01, -0.01
     -
     -
   * - pmos weak inversion
     - +1.83, +1.95
     - -0.11, -0.08
     - +1.67, +1.79
     - +1.82, +1.95
     - +3.48, +3.77
   * - pmos strong inversion
     - -0.12, -0.10
     - +0.05, +0.04
     - -0.11, -0.09
     - -0.42, -0.51
     - -0.17, -0.16
   * - pmos triode
     - -0.00, -0.00
     - +0.00, +0.00
     - -0.00, -0.00
     - -0.03, -0.04
     - -0.00, -0.00
   * - pmos narrow
     - +0.02, +0.02
     - -0.03, -0.03
     - +0.01, -0.00
     - -0.05, -0.06
     - +0.01, -0.00
   * - pmos long
     - +0.95, +1.03
     - -0.14, -0.12
     - +0.60, +0.35
     - +0.86, +0.95
     - +1.75, +1.97
   * - pmos top of the VGS range
     - -0.79, -0.77
     - +1.07, +1.08
     - -0.08, -0.08
     -
     -

Every one of the 100 checks at the first five points holds. The largest deviations are +1.95 % in id/W and in the thermal density, +1.79 % in gds and +3.77 % in the flicker density, all at the weak pmos point at fast_cold, and -0.14 % in gm/ID. The triode and strong-inversion points agree within 0.12 % in id/W, gm/ID and gds, and the narrow point, 1.1 um wide between the swept 1 um and 2 um, within 0.13 %.

Earlier forms of the look-up missed bounds at these points, and the causes were traced with runs of the same points with one coordinate moved to a swept value, made with the functions of the test (commit 40a7b7f). At VSB = 0.25 V the weak-inversion points overestimated id/W by 2.68 % to 2.94 % and the flicker density by 6.95 % to 8.71 %, the long pmos point at fast_cold id/W by 2.09 % and flicker by 5.93 %, and gds missed by up to 2.21 %. With VSB on a plane the flicker density still deviated by +4.2 % (nmos) and +2.8 % (pmos), from the linear interpolation between VGS values 10 mV apart, where a weak-inversion current grows by about a third from one step to the next. Holding the positive quantities in their logarithm brought id/W and flicker inside their bounds (commit 8d2c664). gds of the long devices at VDS = 1.75 V, between the swept 1.5 V and 2.0 V, stayed 2.0 % to 2.2 % high with a linear interpolation of its logarithm, and agreed within 0.3 % with VDS moved onto a swept value. The cubic through four swept VDS values (commit 3033f8f) puts it within 0.6 %.

Seven VSB planes (0 V to 1.5 V in 0.25 V steps) were tried once outside the tests, with the four-plane cubic taken on the four planes around the request. At VSB = 0.35 V and 1.1 V, which lie off both grids, the weak-inversion and long points then agreed within 0.4 % in every figure but gds of the long devices (+0.9 % to +2.0 %), against up to +2.5 % (flicker) and +2.1 % (gds) with four planes. The sweep of one length took 5.4 s against 3.1 s, so the full sweep would take about 1.75 times as long. The four planes of the architecture were kept.

Two defects found by the test are mended in the look-up, and their tests now pass. A GM_ID request was inverted on the whole VGS sweep, so a request at the gm/ID of VGS = 3.35 V returned VGS = 3.35 V, which a VGS request refuses. It is now inverted only from 0 V to 3.3 V and raises outside. An rppd table of another corner under the name of the requested one was read without an error. ``resistance`` now compares the corner that the table holds with the one requested.

The rppd check compares ``resistance`` with ``.op`` of one rppd (W = 1.5 um, L = 30 um, 0.555 V, none of them a swept value) at the three resistor corners, within 1 %. The look-up is 0.097 % low at typ, wcs and bcs alike (5200, 5777 and 4643 ohm against 5205, 5782 and 4648 ohm). The check also asserts that the table of each other resistor corner would fail.

Narrow devices
--------------

The tables hold four finger widths because narrow devices differ from wide ones. The table below gives the drain current per um and gm/ID at tt, VDS = 0.75 V and VSB = 0, read from the tables of key 6962438b11d77b16 at swept values (VGS = 0.8 V for nmos and 0.9 V for pmos), so no interpolation enters them.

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
     - 1.187, 6.83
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
     - 0.2446, 7.71
     - 1.079, 6.90
     - 0.0858, 7.26

At L = 1 um a 1 um wide nmos carries 47 % more current per um than a 10 um wide one, and its gm/ID is 6 % lower. At L = 10 um it carries 14 % less. A pmos of 1 um carries 10 % (L = 1 um) and 8 % (L = 10 um) more than a 10 um wide one. A table of one width, scaled by W, would carry these differences into the narrow devices of the op-amp (M5, M6, M9 and M10, 1 um to 1.1 um wide).

Figures
-------

The figures below are generated by ``frame-sizer figures`` from the tt tables, here run as ``taskset -c 2-5 .venv/bin/python -m frame_sizer.cli figures`` on the tables of key 6962438b11d77b16. They show gm/ID against ID/W and gm/gds against gm/ID for the lengths of the op-amp (1, 2, 4, 8 and 10 um), at a width per finger of 10 um, VDS = 0.75 V and VSB = 0, over the VGS that a request may ask for (0 V to 3.3 V). VDS = 0.75 V is a swept value and VSB = 0 is a plane, so the curves are the table's own values and carry no VDS or VSB interpolation. The gm/gds curves start at the peak of gm/ID. The PNG files name the command in their metadata, together with the key of the tables. They are committed, and are regenerated with the command rather than edited.

.. image:: figures/sg13_hv_nmos_gm_id.png

.. image:: figures/sg13_hv_pmos_gm_id.png

Run time
--------

``frame-sizer tables`` was timed from an empty folder on this machine of 8 cores, with the sweep code of commit 1f3c12e (unchanged since). Each table is written as soon as its last length is in, so the sweep holds few results at once.

.. list-table::
   :header-rows: 1

   * - cores
     - command
     - wall time
     - peak memory
   * - 8
     - ``frame-sizer tables --out DIR --workers 8``
     - 45.2 s
     - 0.40 GB
   * - 2
     - ``taskset -c 0,1 frame-sizer tables --out DIR --workers 2``
     - 174.9 s
     - 0.19 GB

The goal of 60 s on 8 cores is met. A run on current tables sweeps nothing and takes about 0.2 s. The thirteen tables take 0.97 GB on disk.

``frame-sizer point opamp`` evaluates the five corners in parallel processes, each of which reads only the tables of its own corner. The evaluation (``opamp.point``, the key, the five corners with their table reads, and the rendering) was timed three times on commit 881cc4e, on a machine whose other cores ran other work at times. It took 2.3 s to 3.7 s on one core, 1.5 s to 2.3 s on two and 0.87 s to 0.98 s on eight (``taskset -c 0``, ``0,1`` and ``0-7``). The whole command, with Python start-up, took 1.33 s on eight cores. The goal of 1 s for the evaluation at every corner is met on eight cores and not on two.

``frame-sizer size opamp`` was timed from cached tables on this machine of 8 cores, which other work shared. Each figure below is one run. The search, the same in every commit of the table, evaluated 279 candidates in 1613 evaluations of a candidate at a corner, and every commit wrote designs/opamp.toml byte for byte. Commit a41fbcf merges the faster look-up of commit 15750ba with the search that counts its visits (445 candidates looked at).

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

The goal of 20 s on two cores is not met (54.7 s). An evaluation at one corner reads the tables at about 5000 biases that it has not read before, most of them in the nested root searches of P1 inside TAIL and of CP1 inside XS, and each such read takes about 11 us of Python arithmetic. The search compares costs at full precision and the design point holds its figures to four digits, so the reads keep the arithmetic of commit 395fa8c to the last bit and the root searches keep their steps. Over 105 evaluations at every corner of 20 neighbours of the chosen point and of the chosen point with another M10 shape (five of them without a bias solution), on one core with the tables already read, an evaluation took 0.26 s to 0.30 s with commit 395fa8c and 0.11 s to 0.12 s with commit 15750ba (three runs each). Each worker reads its tables and solves the starting point at every corner while the layout of the starting point is drawn. A further run of commit 15750ba on the same two cores, made through ``sizer.size`` with the same arguments, took 64.1 s, of which the evaluations took 57.3 s and the two layout drawings 6.4 s, and a worker reached a peak resident memory of 1.6 GB. An earlier version of the ladders (odd pair counts allowed) evaluated 411 candidates and wrote the same file with two and with six workers. In that version the search without its stretch phase evaluated 214 candidates, so the stretch phase took the other 197.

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

The tables, and so the design point, do not depend on the number of workers. The thirteen tables swept with 2 and with 8 workers (above) held equal arrays in every member, and ``frame-sizer point opamp --tables`` on the 8-worker tables wrote a file byte-equal to the design point of that time (commit 881cc4e), which was written from the 2-worker tables. ``frame-sizer size opamp`` with an earlier version of its ladders wrote the same file with two and with six evaluation workers. Another machine was not tried.

Sizing
------

``frame-sizer size opamp`` chooses the sizes of the op-amp's device groups from the design basis and writes designs/opamp.toml with the predictions of the chosen point at every corner. specs/opamp.toml holds the topology, the sizes of the bias and common-mode devices, which the search keeps, and the starting sizes of the groups that it changes (the hand-sized point, which is also kept as tests/cases/opamp_hand.toml).

The search changes one variable of the architecture at a time, each along a ladder of sizes that the tables hold.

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

The fixed sources M10 are not a variable of the search. After every move the shape of M10 (width 1 um to 4 um, length 2 um to 10 um) is chosen so that its current at the first corner of the limits file (tt) is nearest half the M6 current there, and M9 sinks the rest. Each candidate is a whole design point, evaluated at a corner by the table-based evaluation above, one worker process a corner and candidate.

The rows come from the limits file and the configuration. A binding row must hold at every corner with the design margin of specs/basis.toml ([margins]): 15 % on noise (17 nV/rtHz against 20), 8 degrees on the phase margin with the wiring estimate and on the common-mode phase margin, 3 dB on DC gain and 20 % on supply current. A stretch row that signoff/opamp.toml holds as a goal and that signoff/pending does not list is held like a binding row, with a margin of its own: 5 % on the unity-gain frequency (2.058 MHz against 1.96 MHz), 20 % on the offset and 10 % on the area. The offset is the 3-sigma input offset from the kit's Pelgrom coefficients (the threshold and current-factor terms of its hv mismatch library) over every device that reaches the differential output, referred as the noise is. The area is the drawn area of the starting point scaled by the sum of the instances' footprints, and the chosen point is then drawn by the layout generator, whose bounding box must hold the area row. The rows that signoff judges over mismatch samples (dc_gain_mc, phase_margin_mc, output_cm_error) and the prediction error itself (ugb_prediction) are left to signoff, and the report says so.

The ugb row is bounded by the higher of the specification's figure and the unity-gain target of the modulator in [modulator] of the design basis, wt = unity_gain_factor x oversampling_ratio x 2 x bandwidth_rad_s (low-noise integrator paper, Section 5). The project's basis gives 12.29 Mrad/s, which is 1.956 MHz, so the goal of 1.96 MHz binds there. A basis of a higher sampling rate raises the target (OSR 2048 gives 3.911 MHz), and the UGB margin applies to whichever bound binds. The report prints both bounds and names the one that binds.

A candidate whose bias has no solution inside the tables at a corner is never chosen, and a starting point that cannot be evaluated stops the command with the reason. Each candidate is judged by its violation, the sum over the held rows of the shortfall at the row's worst corner relative to the target. Among the candidates that hold every row, the cost is the worst-corner supply current plus the input pair area at 100 um2 a microampere ([sizing] pair_area_um2_per_ua). From the starting point the search moves to the best of all one-step neighbours, and when no one-step neighbour is better, it tries a step of the tail current together with a step of every other variable. It works on the corners that set a row at the starting point, and widens to every corner that sets a row at the point where it stops, until the set no longer grows. After every move M10 is fitted again, and the fitted shape can lead back to a point that the search has left. Within one descent a point once left is never taken again, so the search cannot alternate between two points. The search is deterministic and bounded by [sizing] candidates (3000), a count of the candidates that it looks at, whether it evaluates them or takes them from its cache. On the project's basis it looks at 445 candidates and evaluates 279 of them (``frame-sizer size opamp`` on commit a41fbcf). When the count is reached, the search ends with the best point so far and prints a line that says so, and a stretch row that it has not analysed is reported as such. Where the point at which it ends misses a row, the command stops with an error that begins with "no point found". The error gives the phase, the candidates used of the count and the starting point, and for each missed row its worst corner and figure, the best figure that any candidate reached, that candidate (its steps from the starting point) and the corners at which it was evaluated. The search is local, so the error does not claim that no point exists.

While it runs, ``frame-sizer size`` prints a progress line on standard error at most every 3 seconds. The line gives the phase, the candidates looked at of the count and those evaluated, the cost of the present point (or the sum of its shortfalls) and the row with the least slack with its corner.

The stretch rows still pending (slew and output_swing) are then raised from the chosen point, one at a time, by the same search with the stretch figure as the objective and every held row as a constraint. A stretch row that is reached is held from then on, and the cost is minimised again from the point that reached it. A stretch row that is not reached is reported with the best figure and the held rows that the steps which would raise it further miss.

The report prints each row's kind, limit, target, worst-corner figure and relative slack, marks the row with the least slack as binding, and prints the architecture's variables at tt. designs/opamp.toml holds the same in its [sizing] tables, with the binding row of each corner. CI sizes the op-amp again from the tables it has swept, into build/designs/opamp.toml, and signoff's ``[[rebuilt]]`` item compares that file with the committed one.
