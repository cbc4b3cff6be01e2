#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet curves from bench outputs
# ----------------------------------------------------------------------------
"""Draws the datasheet's curves from the files that the benches leave.

    plots.py kernel WINDOWS_CSV OUT_PNG
    plots.py settle SETTLE_DAT OUT_PNG
    plots.py pixel STORAGE_FALL_DAT [STORAGE_FALL_DAT ...] OUT_PNG
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

from kernels import ORDER  # noqa: E402


def finish(figure, axes, target, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "tools/plots.py, generated from bench outputs"})


def kernel(windows, target):
    rows = list(csv.DictReader(open(windows)))
    figure, axes = plot.subplots(figsize=(4.2, 3.6), dpi=110)
    for name in ORDER:
        chosen = [row for row in rows if row["kernel"] == name]
        axes.plot([float(row["expected_v"]) for row in chosen], [float(row["held_v"]) for row in chosen],
                  "o", markersize=3, label=name)
    axes.plot([0.6, 2.3], [0.6, 2.3], "k-", linewidth=0.6)
    finish(figure, axes, target, "exact kernel output (V)", "held converter voltage (V)")


def settle(table, target):
    data = numpy.loadtxt(table, skiprows=1)
    figure, axes = plot.subplots(figsize=(6.0, 3.0), dpi=110)
    axes.plot(1e6 * data[:, 0], data[:, 2], linewidth=0.8, label="OUT")
    axes.plot(1e6 * data[:, 0], 0.3 * data[:, 1] / max(data[:, 1]), linewidth=0.6, label="column enable")
    finish(figure, axes, target, "time (us)", "V")


def pixel(tables, target):
    figure, axes = plot.subplots(figsize=(4.2, 3.2), dpi=110)
    for table in tables:
        data = numpy.loadtxt(table)
        label = table.split("/")[-2] if "/" in table else table
        axes.plot(data[:, 0], data[:, 1], "o-", markersize=2, linewidth=0.8, label=label)
    finish(figure, axes, target, "photocurrent (nA)", "storage-node fall (V)")


def main(argv):
    if len(argv) < 4 or argv[1] not in ("kernel", "settle", "pixel"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    if argv[1] == "kernel":
        kernel(argv[2], argv[3])
    elif argv[1] == "settle":
        settle(argv[2], argv[3])
    else:
        pixel(argv[2:-1], argv[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
