#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare.py  Model against transistors: frequency and amplitude error
# ----------------------------------------------------------------------------
"""Print the model's frequency and amplitude errors against the osc run."""

import argparse
import math
import sys
from pathlib import Path


class FigureError(Exception):
    pass


def figures(path, names):
    """The named 'name = value' figures of a log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    found = {}
    for line in path.read_text().split("\n"):
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip() not in names:
            continue
        name = fields[0].strip()
        if name in found:
            raise FigureError(f"{path} gives {name} twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FigureError(f"{path}: {name} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise FigureError(f"{path}: {name} = {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path} has no {', '.join(missing)}")
    return found


def error_pct(model, transistors):
    """Size of the model's error, as a share of the transistors' figure."""
    return 100.0 * abs(model - transistors) / transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", required=True)
    options = parser.parse_args(argv)
    folder = Path(options.dir)

    try:
        model = figures(folder / "model.log", ["model_freq_mhz", "model_amp_i_mv"])
        osc = figures(folder / "osc_figures.log", ["freq_mhz", "amp_i_mv"])
    except FigureError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1

    print(f"transistor_freq_mhz = {osc['freq_mhz']:.4f}")
    print(f"transistor_amp_i_mv = {osc['amp_i_mv']:.3f}")
    print(f"freq_error_pct = {error_pct(model['model_freq_mhz'], osc['freq_mhz']):.3f}")
    print(f"amp_error_pct = {error_pct(model['model_amp_i_mv'], osc['amp_i_mv']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
