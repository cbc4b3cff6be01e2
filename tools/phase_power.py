#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_power.py  supply power in each phase of the frame
# ----------------------------------------------------------------------------
"""Average supply power of the channel in each phase of the kernel bench's
window frames, in mW.

    phase_power.py TABLE SCHEDULE

TABLE is the kernel bench's wrdata output with one scale column and the
vectors v(vdda), v(vddd), i(vvdda), i(vvddd) in that order (ngspice's source
currents, negative while the supply delivers power). SCHEDULE is the JSON
that kernel_stimulus.py wrote; the phase boundaries come from the
sequencer's timing, as the stimulus generator places the frames.
"""
import argparse
import sys

import numpy

import kernel_error
import kernel_stimulus
import tables
from tables import InputError
from timing import CLOCK_NS, frame_edges

PHASES = ("reset", "integration", "freeze", "conversion")


def phase_windows(frame_count, integration_clocks, slots):
    """Per frame, each phase's start and stop in ns, from the lines' edges.

    Reset runs from the lines entering reset to reset release, integration
    to the tails' turn-on, freeze to the sinks' turn-off (the shutter falls
    one clock before), and conversion to the lines entering reset again."""
    windows = []
    for index in range(frame_count):
        entry = kernel_stimulus.frame_entry_ns(index)
        edges = frame_edges(entry, integration_clocks, slots)
        windows.append({
            "reset": (entry + CLOCK_NS, edges["reset_release"]),
            "integration": (edges["reset_release"], edges["freeze"]),
            "freeze": (edges["freeze"], edges["sink_off"]),
            "conversion": (edges["sink_off"], edges["end"] + CLOCK_NS),
        })
    return windows


def average_power_mw(table, start_ns, stop_ns):
    time = table[:, 0]
    if start_ns < time[0] * 1e9 or stop_ns > time[-1] * 1e9 or stop_ns <= start_ns:
        raise InputError(f"window {start_ns:.1f} to {stop_ns:.1f} ns is outside the table")
    grid = numpy.linspace(start_ns * 1e-9, stop_ns * 1e-9, 2001)
    power = -(numpy.interp(grid, time, table[:, 1]) * numpy.interp(grid, time, table[:, 3])
              + numpy.interp(grid, time, table[:, 2]) * numpy.interp(grid, time, table[:, 4]))
    return 1e3 * float(numpy.trapezoid(power, grid) / (grid[-1] - grid[0]))


def phase_power(table, frame_count, integration_clocks, slots):
    """Mean power of each phase over the window frames (every frame but the dark one)."""
    if frame_count < 2:
        raise InputError("the schedule holds no window frame")
    windows = phase_windows(frame_count, integration_clocks, slots)[1:]
    return {phase: sum(average_power_mw(table, *frame[phase]) for frame in windows) / len(windows)
            for phase in PHASES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="phase_power.py")
    parser.add_argument("table")
    parser.add_argument("schedule")
    arguments = parser.parse_args(argv)
    try:
        frames, slots = kernel_error.read_schedule(arguments.schedule)
        table = tables.read_table(arguments.table, 5)
        result = phase_power(table, len(frames), kernel_stimulus.INTEGRATION_CLOCKS, len(slots))
    except InputError as error:
        print(f"phase_power.py: error: {error}", file=sys.stderr)
        return 1
    for phase in PHASES:
        print(f"{phase}_power_mw = {result[phase]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
