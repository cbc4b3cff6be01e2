#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linefit.py  best-fit line deviation and linear swing
# ----------------------------------------------------------------------------
"""Nonlinearity and linear swing of a measured transfer curve.

    linefit.py fit FILE --x COL --y COL [--from X0] [--to X1] [--name NAME]
    linefit.py swing FILE --x COL --y COL --limit PCT [--name NAME]
"""
import argparse
import sys

import tables
from tables import InputError


# ---- table reading -----------------------------------------------------------

def read_table(path, x_column, y_column):
    table = tables.read_table(path, least_rows=3, least_columns=max(x_column, y_column) + 1, ordered=False)
    return [(float(x), float(y)) for x, y in zip(table[:, x_column], table[:, y_column])]


# ---- fits --------------------------------------------------------------------

def best_fit(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise InputError("every x is the same, so no line can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def nonlinearity_pct(points):
    """Largest deviation from the best-fit line, in percent of the fitted span."""
    slope, offset = best_fit(points)
    xs = [x for x, _ in points]
    span = abs(slope) * (max(xs) - min(xs))
    if span == 0:
        raise InputError("the fitted line is flat, so the span is zero")
    worst = max(abs(y - (slope * x + offset)) for x, y in points)
    return 100.0 * worst / span


def window(points, start=None, stop=None):
    chosen = [(x, y) for x, y in points
              if (start is None or x >= start) and (stop is None or x <= stop)]
    if len(chosen) < 3:
        raise InputError(f"{len(chosen)} points in the window, at least 3 needed")
    return chosen


def linear_swing(points, limit_pct):
    """Largest y span from the first point whose own best-fit deviation stays under the limit."""
    ordered = sorted(points)
    best = 0.0
    for end in range(3, len(ordered) + 1):
        part = ordered[:end]
        try:
            if nonlinearity_pct(part) < limit_pct:
                best = max(best, abs(part[-1][1] - part[0][1]))
        except InputError:
            continue
    return best


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="linefit.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("fit", "swing"):
        command = commands.add_parser(name)
        command.add_argument("file")
        command.add_argument("--x", type=int, required=True)
        command.add_argument("--y", type=int, required=True)
        command.add_argument("--name", default="nonlinearity_pct" if name == "fit" else "swing")
        if name == "fit":
            command.add_argument("--from", dest="start", type=float)
            command.add_argument("--to", dest="stop", type=float)
        else:
            command.add_argument("--limit", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        points = read_table(arguments.file, arguments.x, arguments.y)
        if arguments.command == "fit":
            value = nonlinearity_pct(window(points, arguments.start, arguments.stop))
        else:
            value = linear_swing(points, arguments.limit)
    except InputError as error:
        print(f"linefit.py: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
