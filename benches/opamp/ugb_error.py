#!/usr/bin/env python3
import math
import os
import sys
import tomllib
from pathlib import Path

from probe import BenchError, figures


# ugb_prediction judges eq. 9 as the paper writes it (gm3 alone), and the form with the P node's conductance,
# which the sizer uses, is printed beside it
FORMS = {"ugb_error_pct": "ugb_eq9_mhz", "ugb_node_error_pct": "ugb_mhz"}


class PostError(Exception):
    pass


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PostError(f"{what} is {value!r}, not a positive number")
    return float(value)


def simulated(log):
    try:
        value = figures(log, ["ugb_mhz"])["ugb_mhz"]
    except BenchError as error:
        raise PostError(f"the ac run: {error}") from None
    return positive(value, "the simulated ugb_mhz")


def predicted(design, corner):
    try:
        point = tomllib.loads(design.read_text())
    except FileNotFoundError:
        raise PostError(f"{design} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{design} is not valid TOML: {error}") from None
    tables = point.get("prediction")
    table = tables.get(corner) if isinstance(tables, dict) else None
    if not isinstance(table, dict):
        raise PostError(f"{design} has no table [prediction.{corner}]")
    predictions = {}
    for figure, key in FORMS.items():
        if key not in table:
            raise PostError(f"[prediction.{corner}] in {design} has no {key}")
        predictions[figure] = positive(table[key], f"{key} of [prediction.{corner}] in {design}")
    return predictions


def main():
    design = Path(sys.argv[1] if len(sys.argv) > 1 else "designs/opamp.toml")
    try:
        corner = os.environ.get("SIGNOFF_CORNER")
        folder = os.environ.get("SIGNOFF_DIR")
        if not corner or not folder:
            raise PostError("SIGNOFF_CORNER and SIGNOFF_DIR must be set; signoff sets them for a post script")
        log = Path(folder, "run.log")
        if not log.is_file():
            raise PostError(f"{log} does not exist")
        simulation = simulated(log.read_text())
        predictions = predicted(design, corner)
    except PostError as error:
        sys.exit(f"ugb_error.py: {error}")
    for figure, prediction in predictions.items():
        print(f"{figure} = {100 * abs(prediction - simulation) / simulation:.6g}")


if __name__ == "__main__":
    main()
