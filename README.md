# frame-sizer

frame-sizer sizes precision read-out blocks on IHP SG13G2 with the 3.3 V `sg13_hv` devices. It sweeps its own gm/ID tables in ngspice, sizes a block from the design basis with predictions made from them at every corner of the block's specification, writes the schematic netlist with Hdl21 and ihp-hdl21, draws the layout with KLayout, and hands both to `signoff`. The first block is the front-end op-amp of a single-bit delta-sigma modulator (a preamplifier followed by a class-AB stage). Its datasheet is doc/opamp.rst.

## Set-up

The main job runs on the default design basis (specs/basis.toml). It sweeps the gm/ID tables into build/tables (again only when the kit, ngspice or the grid change), writes the netlist and the layout of the committed design point, sizes the op-amp again from the tables into build/designs/ for signoff to compare with the committed point, and compares every prediction with a schematic simulation:

    make build

Its last line names what was built and where, and says whether every figure of `frame-sizer check` was within its tolerance.

The tests, the builds and the sign-off, ending with the list of open items:

    make ci

`make` alone creates the two virtual environments, `.venv` for the tool and `.venv-hdl21` for Hdl21 7.0.0 and ihp-hdl21 7.0.0. Hdl21 pins its own pydantic, so it is kept apart. `.ci/run` installs the system packages it needs and runs `make ci`.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with the kit's OSDI models | gm/ID tables, operating points, benches |
| KLayout 0.30 with the kit's PCells | layout |
| Magic and Netgen | extraction and LVS, called by signoff |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| a Python with the klayout module, named by `PYTHON_EXE` | the kit's DRC runner, for the antenna deck |
| the IHP SG13G2 kit under `PDK_ROOT` | models, PCells, rule decks |

Only a run of `signoff run signoff/NAME.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which `make ci` prints at the end.

## Commands

| command | reads | writes |
|---|---|---|
| `frame-sizer tables` | the kit's hv MOS and rppd models, the corners of signoff/opamp.limits.toml and signoff/input_mux.limits.toml | build/tables/DEVICE_CORNER.npz and DEVICE_switch_CORNER.npz, the gm/ID tables of the amplifier and switch grids, and build/tables/rppd_CORNER.npz (`--out` for another folder) |
| `frame-sizer figures` | build/tables/ | doc/figures/*.png, gm/ID and gm/gds curves at tt (`--out` for another folder) |
| `frame-sizer size opamp` | specs/opamp.toml (topology and starting sizes), specs/basis.toml, the rows and corners of signoff/opamp.limits.toml, the goals of signoff/opamp.toml, signoff/pending, build/tables/ | designs/opamp.toml, the sized point with its predictions and the search's result (`--out` for another file), and a report of each row's worst corner and margin, the rows of the detector's budget among them, with the output common mode at rest, its sigma and its largest contributor at tt, fast_cold and slow_hot |
| `frame-sizer point opamp` | a design point without predictions (default specs/opamp.toml, `--source` for another), specs/basis.toml, the corners of signoff/opamp.limits.toml, build/tables/ | the point with the predictions made from the tables (`--out` for another file, default designs/opamp.toml) |
| `frame-sizer check opamp` | designs/opamp.toml, specs/basis.toml | each prediction of the design point beside the same equations fed with an ngspice operating point and beside the schematic's simulation with the load, VCM and IBIAS of the design basis, failing beyond the tolerances of the datasheet (Front-end op-amp, Predictions against simulation), with the runs under build/runs/check/ (`--work` for another folder) |
| `frame-sizer spread opamp` | designs/opamp.toml, specs/basis.toml, the corners tt, fast_cold and slow_hot of signoff/opamp.limits.toml, build/tables/ | a table on the terminal: each device's sensitivity of the output common mode at rest to its threshold, its threshold sigma and contribution, the contribution from the equations that `frame-sizer size` uses, and the predicted mean, sigma and mean plus 3.9 sigma at each corner, from the tables alone (Front-end op-amp, Predicted spread of the output common mode) |
| `frame-sizer netlist opamp --writer hdl21` | designs/opamp.toml | cells/opamp.spice and build/cells/opamp.spice (`--out` for one file) |
| `frame-sizer layout opamp` | designs/opamp.toml (`--design` for another file) | build/gds/opamp.gds, and beside it opamp.routes.json with the placed devices, mirrored pairs, common-centroid rows and wires (`--out` for another file) |
| `frame-sizer antenna opamp` | build/gds/opamp.gds (`--gds` for another file) | build/antenna/opamp/, the kit's report and logs |

The tables, their look-up, their checks against direct ngspice runs and the figures are described in doc/sizer.rst.

Without `--out`, `frame-sizer size` and `frame-sizer point` overwrite the committed designs/BLOCK.toml, `frame-sizer netlist` overwrites the committed cells/BLOCK.spice and build/cells/BLOCK.spice, and `frame-sizer figures` overwrites the committed figures in doc/figures. `frame-sizer COMMAND --help` lists every option with its default. The design basis is `--basis` (default specs/basis.toml), and the limits file is `--limits` (default signoff/BLOCK.limits.toml, and for `tables` both limits files named above). `--tables` defaults to build/tables, `--pending` of `size` to signoff/pending and `--config` of `size` to signoff/BLOCK.toml. The counts `--workers` of `tables` and `size` (default one per available core, at most 8 for `size`) and `--threads` of `antenna` (default 1) must be positive integers.

The design basis is read for `point`, `size` and `check` by frame_sizer/basis.py, which checks every section and key of specs/basis.toml. A missing or unknown section or key fails, and so does a value that is not a finite number (an integer where a count is asked), or that lies outside its range (for example `[opamp] load_pf` above 0 and at most 1000 pF, `common_mode_v` within 0 and `[supply] vdd`, a percentage margin at least 0 and below 100). The message names the file, the key, the unit and the range. Each corner of a limits file must name a process, a resistor corner and a capacitor corner that the kit defines with a mismatch section beside it (the `mos_*`, `res_*` and `cap_*` sections of cornerMOShv.lib, cornerRES.lib and cornerCAP.lib), and the message of a corner that does not names the file, the corner and the kit's values.

A command stopped by SIGTERM or Ctrl-C ends the processes that it started and exits non-zero with a line saying so. Every file is written under a temporary name and renamed once it is complete, so a stopped command leaves either the old file or the new one (The sizing tool, Sweep).

Every command that reads a design point first compares each device's L, W per finger (w / ng) and ng with the minima and maxima of the kit's PCell technology file, and stops with an error that names the device, the figure and the kit's limit before any simulation, netlist or layout is made.

`frame-sizer antenna` runs the kit's antenna deck, which signoff leaves out, through the kit's DRC runner with `PYTHON_EXE`. It fails on any violation, and on a run that leaves no readable report declaring every antenna rule of the deck. `make antenna` runs it for every block, and `make signoff` runs it before signoff.

Four studies run outside CI. `python3 benches/opamp/offset_nets.py NETLIST HEADER` takes the RC-extracted netlist and the corner header of a signoff run of the op bench, shorts the wiring resistance of each net in turn, and ranks the nets by the offset that it causes. `python3 benches/opamp/threshold_sensitivity.py --corner tt` places a 1 mV source in series with the gate of each kit MOS instance of build/cells/opamp.spice in turn (written by `make build-views`), runs the op bench on each copy, and prints the change of vocm_err_mv per mV of gate shift, the threshold sigma that the kit's mismatch library gives the instance, and their product, with the root sum of squares of the products. The corner's model lines, temperature and supply are taken from signoff/opamp.limits.toml.

`python3 benches/tables/offgrid.py --count 200 --seed 1` draws points at random off the grid of the gm/ID tables, compares the look-up with a direct ngspice run of one device at each, and ends with the count of points outside the bounds of the table checks (The sizing tool, Points drawn at random).

`python3 benches/opamp/crossings.py --netlist NETLIST` runs the ac, noise, op and cmloop benches on an RC-extracted netlist at the crossings of the specification's ranges, which the binding rows do not cover. These are slow_hot at -40 C, fast_cold at 85 C, every corner of signoff/opamp.limits.toml at 3.0 V and 3.6 V, fast_cold with res wcs and slow_hot with res bcs. The five corners of the limits file are run beside them for comparison, and the cmdetect bench runs at those five corners and at slow_hot at -40 C and fast_cold at 85 C. Each run has its own folder under build/crossings/ with the corner header it was given, and the figures are printed against the limits of the rows. A run that fails is printed as failed and the command exits non-zero.

`--writer plain` writes the same netlist without Hdl21, for a user without `.venv-hdl21`. The writer is named in the netlist's first line. `make views` sizes the committed design points again and regenerates the netlists. CI never writes them, and signoff compares them with the ones it builds.

## Layout of the repository

| path | contents |
|---|---|
| frame_sizer/ | the package: gm/ID tables, bias solution, design points, equations and predictions, netlist writers, runs, command line |
| layout/ | KLayout scripts and their drawing helpers |
| specs/ | design basis and the topology with the starting sizes of each block |
| designs/ | design points written by `frame-sizer size` |
| cells/ | schematic netlists written by `frame-sizer netlist` |
| benches/ | ngspice benches and the post scripts that signoff runs, and the offset and threshold studies |
| signoff/ | configurations, the locked limits, the pending list |
| tests/ | pytest; tests/cases/ for inputs written here, tests/faults/ for deliberate test bugs |
| doc/ | datasheets and the design review |
