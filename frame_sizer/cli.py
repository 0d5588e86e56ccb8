import argparse
import signal
import sys
from pathlib import Path

from . import basis as basis_module
from . import design as design_module
from . import equations, netlist, opamp, runs, tables

BLOCKS = {"opamp": opamp}

# agreement of the schematic simulation with the design point's prediction, beyond which check fails
TOLERANCE = {
    "ugb_schematic_mhz": ("pct", 10.0),
    "gain_db": ("abs", 3.0),
    "pm_schematic_deg": ("abs", 5.0),
    "vn_10k_nv": ("pct", 10.0),
    "vn_thermal_nv": ("pct", 10.0),
    "idd_ua": ("pct", 2.0),
    "cm_pm_deg": ("abs", 5.0),
}
# goals inside the tolerances, marked in the printout without failing (a figure without a goal is marked at its tolerance)
GOAL = {"ugb_schematic_mhz": ("pct", 5.0), "vn_10k_nv": ("pct", 10.0), "vn_thermal_nv": ("pct", 10.0)}


def _tables(args):
    key, written = tables.sweep(args.limits, args.out, args.workers)
    print(f"tables: key {key}, {len(written)} table(s) swept into {args.out}")


def _figures(args):
    from . import figures

    figures.write(args.tables, args.out)


def _netlist(args):
    source = Path(args.design or f"designs/{args.block}.toml")
    point = BLOCKS[args.block].load(source)
    if args.writer == "hdl21":
        from . import hdl21_writer

        text = hdl21_writer.write(point, source)
    else:
        text = netlist.write_plain(point, source)
    outputs = [Path(args.out)] if args.out else [Path(f"cells/{args.block}.spice"), Path(f"build/cells/{args.block}.spice")]
    for path in outputs:
        netlist.write(path, text)
        print(f"wrote {path}")


def _point(args):
    source = Path(args.source or f"specs/{args.block}.toml")
    limits = args.limits or f"signoff/{args.block}.limits.toml"
    text = BLOCKS[args.block].point(source, limits, basis_module.read(args.basis), args.tables)
    out = Path(args.out or f"designs/{args.block}.toml")
    netlist.write(out, text)
    print(f"wrote {out}")


def _size(args):
    from . import sizer

    limits = args.limits or f"signoff/{args.block}.limits.toml"
    config = args.config or f"signoff/{args.block}.toml"
    text, printed = sizer.size(
        Path(args.topology or f"specs/{args.block}.toml"), basis_module.read(args.basis), limits, config, args.pending,
        args.tables, args.workers, progress=lambda line: print(line, file=sys.stderr, flush=True),
    )
    print(printed)
    out = Path(args.out or f"designs/{args.block}.toml")
    netlist.write(out, text)
    print(f"wrote {out}")


def spread_report(design, found):
    names = list(found)
    rows = sorted(
        (device.name for device in design.devices if device.name in found[names[0]]["devices"]),
        key=lambda name: -max(found[corner]["devices"][name]["contribution_mv"] for corner in names),
    )
    lines = [
        "output common mode at rest over threshold mismatch: sensitivity (mV/mV), threshold sigma (mV) and contribution (mV) "
        "at each corner from the table-based solution with each device shifted, and the contribution (mV) from the "
        f"equations of the sizing ({equations.SPREAD_LEFT_OUT} left out, shown as -)",
        f"{'device':9}{'kind':6}{'W/L x count':>16}" + "".join(f"{corner:>34}" for corner in names),
    ]
    for name in rows:
        device = design.device(name)
        size = f"{device.w:g}/{device.l:g} x {device.count}"
        cells = []
        for corner in names:
            entry = found[corner]["devices"][name]
            model = entry.get("equations_mv")
            model = "-" if model is None else f"{model:.3f}"
            cells.append(f"{entry['sensitivity']:+8.3f} {entry['sigma_vth_mv']:7.3f} {entry['contribution_mv']:8.3f} {model:>7}")
        lines.append(f"{name:9}{device.kind:6}{size:>16}" + "".join(f"{cell:>34}" for cell in cells))
    for label, key in (
        ("mean less VCM (mV)", "mean_mv"), ("sigma (mV)", "sigma_mv"), ("sigma of the equations (mV)", "equations_sigma_mv"),
        (f"|mean| + {opamp.CM_SIGMAS:g} sigma (mV)", "bound_mv"),
    ):
        lines.append(f"{label:31}" + "".join(f"{found[corner][key]:34.2f}" for corner in names))
    worst = max(names, key=lambda corner: found[corner]["bound_mv"])
    verdict = "within" if found[worst]["bound_mv"] <= opamp.CM_WINDOW_MV else "beyond"
    lines.append(
        f"spread {design.name}: |mean| + {opamp.CM_SIGMAS:g} sigma at most {found[worst]['bound_mv']:.1f} mV at {worst}, "
        f"{verdict} the window of {opamp.CM_WINDOW_MV:g} mV"
    )
    return "\n".join(lines)


def _spread(args):
    source = Path(args.design or f"designs/{args.block}.toml")
    limits = args.limits or f"signoff/{args.block}.limits.toml"
    design, found = opamp.spread(source, limits, basis_module.read(args.basis), args.tables)
    print(spread_report(design, found))


def kind(figure):
    return TOLERANCE[opamp.REPORTED.get(figure, figure)][0]


def deviation(figure, predicted, simulated):
    if kind(figure) == "pct":
        return 100 * (predicted - simulated) / simulated
    return predicted - simulated


def beyond(limits, figure, predicted, simulated):
    _, limit = limits.get(figure, TOLERANCE[figure])
    return not abs(deviation(figure, predicted, simulated)) <= limit


def _check(args):
    path = Path(args.design or f"designs/{args.block}.toml")
    limits = args.limits or f"signoff/{args.block}.limits.toml"
    BLOCKS[args.block].load(path)
    rows, frequencies = BLOCKS[args.block].check(path, limits, basis_module.read(args.basis), args.work)

    def column(figure, predicted, simulated, gated):
        unit = "%" if kind(figure) == "pct" else ""
        mark = ""
        if figure in TOLERANCE:
            mark = "!" if gated and beyond(TOLERANCE, figure, predicted, simulated) else ""
            mark = mark or ("*" if beyond(GOAL, figure, predicted, simulated) else "")
        return f"{deviation(figure, predicted, simulated):>+9.2f} {unit:<1}{mark:<1}", bool(mark == "!")

    failed = 0
    print(f"{'corner':<10} {'figure':<21} {'tables':>10} {'op-point':>10} {'schematic':>10} "
          f"{'tables dev':>12} {'op-point dev':>12}")
    for row in rows:
        tables, gate = column(row.figure, row.tables, row.schematic, True)
        live, _ = column(row.figure, row.op_point, row.schematic, False)
        failed += gate
        print(f"{row.corner:<10} {row.figure:<21} {row.tables:>10.4g} {row.op_point:>10.4g} {row.schematic:>10.4g} "
              f"{tables:>12} {live:>12}")
    for corner, frequency in frequencies.items():
        print(f"vn_thermal_nv at {corner}: .noise at {frequency / 1e3:g} kHz, where the predicted flicker is at most "
              f"{100 * BLOCKS[args.block].FLICKER_SHARE:g} % of the thermal power")
    print("tolerances on the tables column: " + ", ".join(_limit(figure, value) for figure, value in TOLERANCE.items()))
    print("goals on both columns: " + ", ".join(_limit(figure, value) for figure, value in GOAL.items())
          + ", every other figure its tolerance")
    print("! marks a tables deviation beyond its tolerance, which fails the check, and * a deviation beyond its goal")
    for figure, against in BLOCKS[args.block].REPORTED.items():
        print(f"{figure} is held to the same simulation as {against}, and is printed without a gate or a mark")
    gated = [row for row in rows if row.figure in TOLERANCE]
    corners = len({row.corner for row in gated})
    if not gated:
        raise RuntimeError(f"the check of {path} compared no figure")
    if failed:
        raise RuntimeError(f"{failed} predictions of the design point disagree with the schematic simulation")
    print(
        f"check {args.block}: {len(gated)} figures at {corners} corner{'s' if corners != 1 else ''}, "
        f"every tables figure within its tolerance, and {len(rows) - len(gated)} printed without a gate"
    )


def _limit(figure, value):
    kind, limit = value
    return f"{figure} {limit:g}{' %' if kind == 'pct' else ''}"


def _layout(args):
    from . import layout

    source = Path(args.design or f"designs/{args.block}.toml")
    BLOCKS[args.block].load(source)
    out, printed = layout.build(args.block, source, Path(args.out or f"build/gds/{args.block}.gds"))
    print(printed.strip())
    print(f"wrote {out}")


def _antenna(args):
    from . import antenna

    gds = Path(args.gds or f"build/gds/{args.block}.gds")
    result = antenna.check(gds, Path(args.work or f"build/antenna/{args.block}"), args.threads)
    report = result.report
    print(f"antenna {report.top}: {len(report.descriptions)} categories of the kit's antenna deck, no violation, {result.seconds:.1f} s on {result.threads} thread(s)")
    print(f"report {report.path}")


BLOCK_HELP = f"block, one of {', '.join(BLOCKS)} (required)"


def _count(text):
    if not (text.isascii() and text.isdigit()) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive integer")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="frame-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="sweep the gm/ID tables of every device type at every MOS corner in ngspice")
    command.add_argument("--limits", nargs="+", default=[str(path) for path in tables.DEFAULT_LIMITS],
                         help=f"limits files whose corners are swept (default {' '.join(map(str, tables.DEFAULT_LIMITS))})")
    command.add_argument("--out", default=str(tables.DEFAULT_FOLDER), help="table folder (default %(default)s)")
    command.add_argument("--workers", type=_count, help="parallel ngspice runs, a positive integer (default one per available core)")
    command.set_defaults(run=_tables)

    command = commands.add_parser("figures", help="plot gm/ID and gm/gds curves of both device types from the tables")
    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER), help="table folder (default %(default)s)")
    command.add_argument("--out", default="doc/figures",
                         help="figure folder (default %(default)s, whose committed figures are overwritten)")
    command.set_defaults(run=_figures)

    command = commands.add_parser("point", help="evaluate a given design point at every corner from the gm/ID tables")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--source", help="design point without predictions (default specs/BLOCK.toml)")
    command.add_argument("--out", help="design point written (default designs/BLOCK.toml, overwriting the committed point)")
    command.add_argument("--limits", help="limits file with the corners (default signoff/BLOCK.limits.toml)")
    command.add_argument("--basis", default="specs/basis.toml", help="design basis (default %(default)s)")
    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER), help="table folder (default %(default)s)")
    command.set_defaults(run=_point)

    command = commands.add_parser("size", help="size a block from the design basis and the gm/ID tables")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--topology", help="devices, nets and starting sizes (default specs/BLOCK.toml)")
    command.add_argument("--out", help="design point written (default designs/BLOCK.toml, overwriting the committed point)")
    command.add_argument("--limits", help="limits file with the rows and corners (default signoff/BLOCK.limits.toml)")
    command.add_argument("--config", help="signoff configuration with the held goals (default signoff/BLOCK.toml)")
    command.add_argument("--pending", default="signoff/pending", help="pending list, naming the goals not met yet (default %(default)s)")
    command.add_argument("--basis", default="specs/basis.toml", help="design basis (default %(default)s)")
    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER), help="table folder (default %(default)s)")
    command.add_argument("--workers", type=_count,
                         help="evaluation processes, a positive integer (default one per available core, at most 8)")
    command.set_defaults(run=_size)

    command = commands.add_parser("check", help="compare the predictions with schematic simulations")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--design", help="design point (default designs/BLOCK.toml)")
    command.add_argument("--limits", help="limits file with the corners (default signoff/BLOCK.limits.toml)")
    command.add_argument("--basis", default="specs/basis.toml", help="design basis (default %(default)s)")
    command.add_argument("--work", default="build/runs/check",
                         help="run folder, with one folder a corner and bench, each emptied first (default %(default)s)")
    command.set_defaults(run=_check)

    command = commands.add_parser("spread", help="predict the output common mode at rest and its sigma over threshold mismatch")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--design", help="design point (default designs/BLOCK.toml)")
    command.add_argument("--limits", help="limits file with the corners (default signoff/BLOCK.limits.toml)")
    command.add_argument("--basis", default="specs/basis.toml", help="design basis (default %(default)s)")
    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER), help="table folder (default %(default)s)")
    command.set_defaults(run=_spread)

    command = commands.add_parser("netlist", help="write the schematic netlist of a block")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--writer", choices=("hdl21", "plain"), required=True,
                         help="hdl21 (Hdl21 and ihp-hdl21 in .venv-hdl21) or plain (required, no default)")
    command.add_argument("--design", help="design point (default designs/BLOCK.toml)")
    command.add_argument("--out", help="one output file (default cells/BLOCK.spice, overwriting the committed netlist, "
                         "and build/cells/BLOCK.spice)")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="draw the layout of a block")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--design", help="design point (default designs/BLOCK.toml)")
    command.add_argument("--out", help="GDS (default build/gds/BLOCK.gds)")
    command.set_defaults(run=_layout)

    command = commands.add_parser("antenna", help="run the kit's antenna deck on a layout, failing on any violation")
    command.add_argument("block", choices=BLOCKS, help=BLOCK_HELP)
    command.add_argument("--gds", help="layout (default build/gds/BLOCK.gds)")
    command.add_argument("--work", help="run folder, emptied first (default build/antenna/BLOCK)")
    command.add_argument("--threads", type=_count, default=1, help="KLayout threads of the deck, a positive integer (default %(default)s)")
    command.set_defaults(run=_antenna)

    args = parser.parse_args(argv)
    # SIGTERM is raised as an exception, so that the pools and the files being written are cleaned up as for Ctrl-C
    previous = signal.signal(signal.SIGTERM, runs.stop_on_signal)
    try:
        args.run(args)
    except (design_module.DesignError, runs.RunError, RuntimeError, OSError) as error:
        print(f"frame-sizer: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, runs.Stopped) as stop:
        name = str(stop) if isinstance(stop, runs.Stopped) else "SIGINT"
        print(f"frame-sizer: stopped by {name}", file=sys.stderr)
        return 128 + signal.Signals[name]
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 0


if __name__ == "__main__":
    sys.exit(main())
