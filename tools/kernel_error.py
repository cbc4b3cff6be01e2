#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kernel_error.py  kernel RMS error from the kernel bench
# ----------------------------------------------------------------------------
"""Kernel RMS error of each test kernel, in percent of full scale.

    kernel_error.py TABLE SCHEDULE [--windows CSV]

TABLE is the bench's wrdata output with one scale column and the vectors
shutter, sample, held, mem0 .. mem8 in that order. SCHEDULE is the JSON that
kernel_stimulus.py wrote. Each signal x_i is the storage node at the shutter's
falling edge in the dark frame less the same node at that edge in the
window's frame. The held converter voltage is read 2 ns before the sample
strobe falls.

A CDS table carries the reset_read line as a last column. cds_reads pairs
each slot of a frame's reset read with the same slot of its signal read.
"""
import argparse
import json
import math
import sys

import numpy

import tables
from kernels import FULL_SCALE_V, KERNELS, ZERO_LEVEL_V, ideal_output
from tables import InputError

HOLD_READ_S = 2e-9
COLUMNS = 13
CDS_COLUMNS = 14


# ---- reading -----------------------------------------------------------------

def read_table(path):
    return tables.read_table(path, COLUMNS)


def read_schedule(path):
    try:
        with open(path) as handle:
            schedule = json.load(handle)
        frames, slots = schedule["frames"], schedule["slots"]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a kernel schedule ({error})")
    if not frames or frames[0]["window"] is not None:
        raise InputError(f"{path}: the first frame must be the dark frame")
    if any(name not in KERNELS for name in slots):
        raise InputError(f"{path}: unknown kernel in {slots}")
    return frames, slots


# ---- edges -------------------------------------------------------------------

def falling_edges(time, line):
    """Times at which a line falls through the middle of its own swing."""
    threshold = 0.5 * (numpy.max(line) + numpy.min(line))
    above = line >= threshold
    indices = numpy.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        fraction = (line[index] - threshold) / (line[index] - line[index + 1])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def value_at(time, vector, moment):
    return float(numpy.interp(moment, time, vector))


# ---- error -------------------------------------------------------------------

def kernel_errors(table, frames, slots):
    """Per kernel: the RMS error in percent of full scale, and each window's error in volts."""
    time, shutter, sample, held = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    memories = table[:, 4:13]

    closes = falling_edges(time, shutter)
    if len(closes) != len(frames):
        raise InputError(f"{len(closes)} shutter falling edges, {len(frames)} frames expected")
    strobes = falling_edges(time, sample)
    if len(strobes) != len(frames) * len(slots):
        raise InputError(f"{len(strobes)} sample strobes, {len(frames) * len(slots)} expected")

    stored = [[value_at(time, memories[:, pixel], moment) for pixel in range(9)] for moment in closes]
    windows = {name: [] for name in slots}
    for frame_index in range(1, len(frames)):
        signals = [stored[0][pixel] - stored[frame_index][pixel] for pixel in range(9)]
        for slot, name in enumerate(slots):
            output = value_at(time, held, strobes[frame_index * len(slots) + slot] - HOLD_READ_S)
            expected = ZERO_LEVEL_V + ideal_output(KERNELS[name], signals)
            windows[name].append({"window": frames[frame_index]["window"], "held": output,
                                  "expected": expected, "error": output - expected})
    if not any(windows.values()):
        raise InputError("the schedule holds no window")
    result = {}
    for name, listed in windows.items():
        squares = [entry["error"] ** 2 for entry in listed]
        result[name] = (100.0 * math.sqrt(sum(squares) / len(squares)) / FULL_SCALE_V, listed)
    return result


def cds_reads(table, frame_count, slots):
    """Per CDS frame: the signals, the storage nodes at the reset read's
    shutter fall less the same nodes at the signal read's, and per slot the
    held output of the signal read less that of the reset read."""
    if table.ndim != 2 or table.shape[1] != CDS_COLUMNS:
        raise InputError(f"a CDS table has {CDS_COLUMNS} columns, the last one reset_read")
    time, shutter, sample, held = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    memories, flags = table[:, 4:13], table[:, 13]

    closes = falling_edges(time, shutter)
    if len(closes) != 2 * frame_count:
        raise InputError(f"{len(closes)} shutter falling edges, {2 * frame_count} expected for {frame_count} CDS frames")
    strobes = falling_edges(time, sample)
    if len(strobes) != 2 * frame_count * slots:
        raise InputError(f"{len(strobes)} sample strobes, {2 * frame_count * slots} expected")

    reads = []
    for frame in range(frame_count):
        first = 2 * frame * slots
        groups = (strobes[first:first + slots], strobes[first + slots:first + 2 * slots])
        reset_close, signal_close = closes[2 * frame], closes[2 * frame + 1]

        # order of the two reads
        following = closes[2 * frame + 2] if frame + 1 < frame_count else time[-1]
        if not (reset_close < groups[0][0] and groups[0][-1] < signal_close < groups[1][0]
                and groups[1][-1] < following):
            raise InputError(f"CDS frame {frame}: the strobes do not follow the two shutter falls in order")
        for group, expected in zip(groups, (1, 0)):
            for strobe in group:
                if (value_at(time, flags, strobe - HOLD_READ_S) > 0.5) != bool(expected):
                    raise InputError(f"CDS frame {frame}: a {'reset' if expected else 'signal'} read strobe at "
                                     f"{strobe * 1e9:.1f} ns has reset_read {1 - expected}")

        signals = [value_at(time, memories[:, pixel], reset_close) - value_at(time, memories[:, pixel], signal_close)
                   for pixel in range(9)]
        levels = [[value_at(time, held, strobe - HOLD_READ_S) for strobe in group] for group in groups]
        reads.append({"signals": signals, "reset": levels[0], "signal": levels[1],
                      "outputs": [signal - reset for reset, signal in zip(*levels)]})
    return reads


def worst(listed):
    return max(listed, key=lambda entry: abs(entry["error"]))


def write_windows(path, result, slots):
    """Each window's held and exact output and its error, as CSV."""
    with open(path, "w") as handle:
        handle.write("kernel,row,column,held_v,expected_v,error_mv\n")
        for name in slots:
            for entry in result.get(name, (0, []))[1]:
                row, column = entry["window"]
                handle.write(f"{name},{row},{column},{entry['held']:.6f},{entry['expected']:.6f},"
                             f"{1000 * entry['error']:.3f}\n")


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kernel_error.py")
    parser.add_argument("table")
    parser.add_argument("schedule")
    parser.add_argument("--windows")
    arguments = parser.parse_args(argv)
    try:
        frames, slots = read_schedule(arguments.schedule)
        result = kernel_errors(read_table(arguments.table), frames, slots)
    except InputError as error:
        print(f"kernel_error.py: error: {error}", file=sys.stderr)
        return 1

    for name in slots:
        if name in result:
            print(f"error_pct = {result[name][0]:.4f}")
    for name in slots:
        if name in result:
            percent, listed = result[name]
            print(f"{name}_error_pct = {percent:.4f}")
            print(f"{name}_worst_mv = {1000 * worst(listed)['error']:.3f}")
    if arguments.windows:
        write_windows(arguments.windows, result, slots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
