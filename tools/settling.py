#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settling.py  settling and overshoot after each column-enable pulse
# ----------------------------------------------------------------------------
"""Settling time and overshoot of the output after each rising edge of
column enable.

    settling.py TABLE [--tolerance VOLTS] [--shortest SECONDS] [--name NAME]
                      [--least-step VOLTS]

TABLE holds a scale column and the vectors col_en and out, as ngspice's
wrdata writes them with wr_singlescale. The final value is the mean output
over the last FINAL_WINDOW_S before column enable falls. The settling time is
the last moment the output lies outside the tolerance band, after the rising
edge. Pulses shorter than --shortest (the freeze of each frame) are not
slots and are left out.

The step runs to the final value from the output where the slot begins, at
the previous falling edge of column enable or START_LEAD_S before the rising
edge, whichever is later. The overshoot is the furthest excursion past the
final value in the step's direction from then on, in percent of the step.
Steps under --least-step get no overshoot figure, since a zero-weight slot
has nothing to overshoot.
"""
import argparse
import sys

import numpy

import tables
from tables import InputError

FINAL_WINDOW_S = 20e-9
GUARD_S = 5e-9
START_LEAD_S = 30e-9


def read_table(path):
    return tables.read_table(path, 3)


def crossings(time, line):
    """Rising and falling times through the middle of the line's own swing."""
    threshold = 0.5 * (numpy.max(line) + numpy.min(line))
    above = line >= threshold
    found = {"rise": [], "fall": []}
    for index in numpy.nonzero(above[:-1] != above[1:])[0]:
        fraction = (line[index] - threshold) / (line[index] - line[index + 1])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        found["fall" if above[index] else "rise"].append(moment)
    return found["rise"], found["fall"]


def slots(table, shortest=0.0):
    """(rise, end, final value) of every column-enable pulse that is a slot."""
    time, enable, out = table[:, 0], table[:, 1], table[:, 2]
    rises, falls = crossings(time, enable)
    if not rises:
        raise InputError("column enable never rises")
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise InputError(f"column enable rises at {rise:.4g} s and never falls")
        if later[0] - rise < shortest:
            continue
        end = later[0] - GUARD_S
        final_window = (time >= end - FINAL_WINDOW_S) & (time <= end)
        if numpy.count_nonzero(final_window) < 2 or end - rise < 2 * FINAL_WINDOW_S:
            raise InputError(f"the pulse at {rise:.4g} s is too short to find a final value")
        found.append((rise, end, float(numpy.mean(out[final_window]))))
    if not found:
        raise InputError("no column-enable pulse is long enough to judge")
    return found


def settling_times(table, tolerance, shortest=0.0):
    time, out = table[:, 0], table[:, 2]
    results = []
    for rise, end, final in slots(table, shortest):
        inside = (time >= rise) & (time <= end)
        moments, values = time[inside], out[inside]
        outside = numpy.nonzero(numpy.abs(values - final) > tolerance)[0]
        if len(outside) == 0:
            results.append((rise, final, 0.0))
            continue
        last = outside[-1]
        if last + 1 >= len(values):
            raise InputError(f"the output after {rise:.4g} s never settles within the pulse")
        band = final + tolerance * numpy.sign(values[last] - final)
        fraction = (values[last] - band) / (values[last] - values[last + 1])
        leaving = moments[last] + fraction * (moments[last + 1] - moments[last])
        results.append((rise, final, leaving - rise))
    return results


def overshoots(table, least_step, shortest=0.0):
    """(rise, step, overshoot as a fraction of the step) of every slot whose
    step is at least least_step volts."""
    time, enable, out = table[:, 0], table[:, 1], table[:, 2]
    _, falls = crossings(time, enable)
    results = []
    for rise, end, final in slots(table, shortest):
        start = max([rise - START_LEAD_S] + [fall for fall in falls if fall < rise])
        step = final - float(numpy.interp(start, time, out))
        if abs(step) < least_step:
            continue
        values = out[(time >= start) & (time <= end)]
        excursion = numpy.max(values) - final if step > 0 else final - numpy.min(values)
        results.append((rise, step, max(float(excursion), 0.0) / abs(step)))
    if not results:
        raise InputError(f"no slot steps by {least_step} V or more")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settling.py")
    parser.add_argument("table")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--shortest", type=float, default=0.0)
    parser.add_argument("--name", default="settle_ns")
    parser.add_argument("--least-step", type=float, default=0.1)
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.table)
        results = settling_times(table, arguments.tolerance, arguments.shortest)
        steps = overshoots(table, arguments.least_step, arguments.shortest)
    except InputError as error:
        print(f"settling.py: error: {error}", file=sys.stderr)
        return 1
    for rise, final, seconds in results:
        print(f"{arguments.name} = {seconds * 1e9:.3f}")
        print(f"final_v = {final:.5f}")
    for rise, step, fraction in steps:
        print(f"step_v = {step:.5f}")
        print(f"overshoot_pct = {fraction * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
