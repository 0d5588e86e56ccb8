#!/usr/bin/env python3
import argparse
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from frame_sizer import tables
from test_tables import BOUNDS, Point, corner, looked_up, measure

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_fast", "fast_slow")
# the request range that the points are drawn from
LENGTHS_UM = (0.46, 9.9)
WIDTHS_UM = (0.32, 9.5)
VSB_V = (0.02, 1.48)
VDS_V = (0.06, 2.9)
OVERDRIVE_V = (-0.1, 0.9)


def points(lookup, count, seed):
    # random L, W, VDS, VSB and overdrive, both types in turn and the corners in turn, no L within
    # 3 % of a swept length
    rng = random.Random(seed)
    found = []
    for n in range(count):
        kind = tuple(tables.MODELS)[n % 2]
        where = corner(CORNERS[(n // 2) % len(CORNERS)])
        swept = tables.lengths(kind)
        while True:
            length = round(math.exp(rng.uniform(*map(math.log, LENGTHS_UM))), 3)
            if all(abs(length - value) > 0.03 * value for value in swept):
                break
        width = round(math.exp(rng.uniform(*map(math.log, WIDTHS_UM))), 3)
        vsb = round(rng.uniform(*VSB_V), 3)
        vds = round(rng.uniform(*VDS_V), 3)
        threshold = lookup.device(kind, where, length, width, 1).threshold(0.8, vds, vsb)
        vgs = round(threshold + rng.uniform(*OVERDRIVE_V), 3)
        found.append((Point(f"p{n}", kind, length, width, 1, vgs, vds, vsb), where))
    return found


def main():
    parser = argparse.ArgumentParser(description="look-ups at random points off the grid against direct ngspice runs")
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--tables", type=Path, default=ROOT / tables.DEFAULT_FOLDER)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "offgrid")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    if args.count < 1 or args.workers < 1:
        parser.error("--count and --workers must be positive integers")
    try:
        lookup = tables.Lookup(args.tables)
        drawn = points(lookup, args.count, args.seed)
    except tables.TableError as error:
        sys.exit(f"offgrid: {error}")

    def direct(item):
        point, where = item
        return measure(point, where, args.work / point.name)

    missed = 0
    worst = dict.fromkeys(BOUNDS, 0.0)
    with ThreadPoolExecutor(args.workers) as pool:
        for k, ((point, where), reference) in enumerate(zip(drawn, pool.map(direct, drawn))):
            value = looked_up(lookup, point, where)
            error = {figure: 100 * (value[figure] / reference[figure] - 1) for figure in BOUNDS}
            outside = [figure for figure in BOUNDS if abs(error[figure]) > 100 * BOUNDS[figure]]
            missed += bool(outside)
            for figure in BOUNDS:
                worst[figure] = max(worst[figure], abs(error[figure]))
            print(
                f"{k + 1}/{len(drawn)} {point.kind} {where.process} L={point.length:g} W={point.width:g} VGS={point.vgs:g} "
                f"VDS={point.vds:g} VSB={point.vsb:g} " + " ".join(f"{figure}={error[figure]:+.2f}" for figure in BOUNDS)
                + (" outside: " + ",".join(outside) if outside else ""),
                flush=True,
            )
    print("worst " + " ".join(f"{figure}={worst[figure]:.2f}" for figure in BOUNDS))
    print(f"offgrid: {len(drawn)} points of seed {args.seed}, {missed} outside the bounds of tests/test_tables.py")


if __name__ == "__main__":
    main()
