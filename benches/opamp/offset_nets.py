#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import probe
from bench_copies import NUMBER, StudyError, body_span, folder_name, kit_setup, run_all, simulate


def two_terminal(words, line):
    if len(words) < 4 or "=" in "".join(words[1:4]) or not NUMBER.match(words[3]):
        raise StudyError(f"cannot read the element line '{line.strip()}'")
    return words[1], words[2]


def wiring(text, cell):
    """The nets whose pieces are joined by resistors, each with its resistor count, in the order they first
    appear, and the resistors that join two different nets."""
    lines = probe.logical_lines(text)
    start, end = body_span(lines, cell)
    nets, others = {}, []
    for line in lines[start:end]:
        words = line.split()
        if not words or words[0][0].lower() != "r":
            continue
        first, second = two_terminal(words, line)
        if probe.base(first) == probe.base(second):
            net = probe.base(first)
            nets[net] = nets.get(net, 0) + 1
        else:
            others.append(words[0])
    if not nets:
        raise StudyError(f"no resistor in {cell} joins two pieces of one net; extract with parasitics = \"rc\"")
    return nets, others


def shorted(text, cell, joined):
    """The netlist with every piece of the nets in joined renamed to the net, and the resistors and capacitors
    left with both ends on one node dropped. Joining the pieces is an exact short, where a resistor set to a small
    value would leave a badly conditioned matrix."""
    lines = probe.logical_lines(text)
    start, end = body_span(lines, cell)
    body = []
    for line in lines[start:end]:
        words = line.split()
        if not words or words[0][0] in "*.+":
            body.append(line)
            continue
        for i in range(1, len(words)):
            if "=" not in words[i] and probe.base(words[i]) in joined:
                words[i] = probe.base(words[i])
        if words[0][0].lower() in "rc" and len(set(word.lower() for word in two_terminal(words, line))) == 1:
            continue
        body.append(" ".join(words))
    return "\n".join([*lines[:start], *body, *lines[end:]]) + "\n"


def study(netlist_path, header, deck, figure, work, cell, jobs):
    text = Path(netlist_path).read_text()
    nets, others = wiring(text, cell)
    spiceinit = kit_setup()
    everything = set(nets)
    runs = {("extracted", ""): set(), ("unwired", ""): everything}
    for net in nets:
        runs[("shorted", net)] = {net}
        runs[("alone", net)] = everything - {net}

    def one(key):
        kind, net = key
        folder = Path(work) / (folder_name(kind, net) if net else kind)
        return simulate(folder, shorted(text, cell, runs[key]), header, deck, figure, spiceinit)

    values = run_all(runs, one, jobs)
    return nets, others, values


def ranking(nets, values):
    """Rows of net, resistors, figure with the net shorted, figure removed by shorting it and figure with the net
    alone, the greatest removal first."""
    extracted = values[("extracted", "")]
    rows = [(net, count, values[("shorted", net)], extracted - values[("shorted", net)], values[("alone", net)])
            for net, count in nets.items()]
    return sorted(rows, key=lambda row: (-abs(row[3]), row[0]))


def report(nets, others, values, figure):
    extracted, unwired = values[("extracted", "")], values[("unwired", "")]
    rows = ranking(nets, values)
    lines = [f"{figure} {extracted:+.6g} as extracted, {unwired:+.6g} with no wiring resistance",
             f"{'net':<16} {'resistors':>9} {'shorted':>10} {'removed':>10} {'alone':>10}"]
    for net, count, short, removed, alone in rows:
        lines.append(f"{net.upper():<16} {count:>9} {short:>+10.5f} {removed:>+10.5f} {alone:>+10.5f}")
    if others:
        lines.append(f"kept as drawn, joining two nets: {', '.join(others)}")
    lead = rows[0]
    lines.append(f"leading net {lead[0].upper()}: shorting it removes {lead[3]:+.5f} of {extracted:+.5f}, "
                 f"alone it gives {lead[4]:+.5f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Ranks the nets of an RC-extracted cell by how much of a bench "
                                     "figure their wiring resistance causes: each net is shorted in turn, then kept "
                                     "alone with every other net shorted.")
    parser.add_argument("netlist", help="RC-extracted netlist, as signoff writes it")
    parser.add_argument("header", help="corner header, the header.spice of a signoff run of the bench")
    parser.add_argument("--deck", default=str(HERE / "op.sp"))
    parser.add_argument("--figure", default="vos_mv")
    parser.add_argument("--cell", default="opamp")
    parser.add_argument("--work", default=str(ROOT / "build" / "offset_nets"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        header, deck = Path(options.header).resolve(), Path(options.deck).resolve()
        for path in (header, deck):
            if not path.is_file():
                raise StudyError(f"{path} is not a file")
        nets, others, values = study(options.netlist, header, deck, options.figure, Path(options.work).resolve(),
                                     options.cell, options.jobs)
    except (StudyError, OSError) as error:
        sys.exit(f"offset_nets.py: {error}")
    print(report(nets, others, values, options.figure))


if __name__ == "__main__":
    main()
