#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cds_figures.py  kernel error and return of the lit CDS frame
# ----------------------------------------------------------------------------
"""Kernel error and storage-node return of the freeze bench's lit CDS frame.

    cds_figures.py NODES HELD

NODES holds a title row and one row per storage node (pixels 0 to 8, then
the replica as 9): index, level at the reset read's shutter fall (V), its
fall to the signal read's shutter fall (mV), and the node less its
follower's source just before the signal read's shutter falls (mV). HELD
holds a title row and one row per slot: index, held output of the reset read
(V), and the signal read's held output less the reset read's (mV).

Each slot's kernel comes from freeze_stimulus.CDS_KERNELS. The CDS error of
a slot is its held difference less the kernel of the nine falls, and its
return is the kernel of the nine unreturned levels, both in percent of 1.0 V.
The figure of each is the slot with the largest magnitude, sign kept.
"""
import sys

import numpy

import tables
from freeze_stimulus import CDS_KERNELS
from kernels import FULL_SCALE_V, KERNELS, WEIGHT_SCALE
from tables import InputError

PIXELS = 9
REPLICA = 9


def read_rows(path, columns, count):
    table = tables.read_table(path, columns, least_rows=count)
    if len(table) != count or not numpy.array_equal(table[:, 0], numpy.arange(count)):
        raise InputError(f"{path}: rows must be numbered 0 to {count - 1} in order")
    return table


def worst(values):
    """The value of largest magnitude, with its index."""
    index = int(numpy.argmax(numpy.abs(values)))
    return index, float(values[index])


def slot_figures(nodes, held, kernels):
    """Per-slot CDS error and return in percent of full scale."""
    if len(held) != len(kernels):
        raise InputError(f"{len(held)} slots read, {len(kernels)} kernels run")
    weights = numpy.array([KERNELS[name] for name in kernels], dtype=float)
    falls_mv, unreturned_mv = nodes[:PIXELS, 2], nodes[:PIXELS, 3]
    expected_mv = weights @ falls_mv / WEIGHT_SCALE
    errors = (held[:, 2] - expected_mv) / (10 * FULL_SCALE_V)
    returns = (weights @ unreturned_mv / WEIGHT_SCALE) / (10 * FULL_SCALE_V)
    return errors, returns


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        nodes = read_rows(argv[1], 4, PIXELS + 1)
        held = read_rows(argv[2], 3, len(CDS_KERNELS))
        errors, returns = slot_figures(nodes, held, CDS_KERNELS)
    except InputError as error:
        print(f"cds_figures.py: error: {error}", file=sys.stderr)
        return 1
    error_slot, error_pct = worst(errors)
    return_slot, return_pct = worst(returns)
    print(f"cds_error_pct = {error_pct:.4f}")
    print(f"cds_error_slot = {error_slot}")
    print(f"cds_return_pct = {return_pct:.4f}")
    print(f"cds_return_slot = {return_slot}")
    print(f"cds_replica_fall_mv = {nodes[REPLICA, 2]:.4f}")
    print(f"cds_replica_unreturned_mv = {nodes[REPLICA, 3]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
