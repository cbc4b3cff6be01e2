#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_kernel.py  kernel RMS error of the real-number model
# ----------------------------------------------------------------------------
"""Runs the model on the kernel bench's patch and prints each kernel's RMS
error, computed as kernel_error.py computes the transistors'.

    model_kernel.py PARAMS SCHEDULE [--seed N] [--noisy] [--windows CSV] [--reference CSV]

PARAMS is the characterisation's params.txt and SCHEDULE the kernel bench's
schedule.json. The figures are printed as model_error_pct, or noisy_error_pct
with --noisy. --reference takes the transistors' windows.csv and prints the
largest difference of the RMS errors (agreement_pct).
"""
import argparse
import csv
import json
import math
import pathlib
import subprocess
import sys
import tempfile

import kernel_error
import kernel_stimulus
import tables
from kernels import KERNELS, coefficient_bits
from tables import InputError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "model" / "kernel_bench"
ROW_NS = 0.5
PHOTOCURRENT_DELAY_NS = 5.0


# ---- events ------------------------------------------------------------------

def events(schedule):
    """The bench's timed events for the schedule's frames and slots, on the
    kernel deck's own timing."""
    frames, slots = schedule["frames"], schedule["slots"]
    if len(slots) != kernel_stimulus.SLOTS:
        raise InputError(f"the schedule has {len(slots)} slots a frame, the stimulus {kernel_stimulus.SLOTS}")
    listed = [(0.0, "t_int", 0, kernel_stimulus.T_INT), (0.0, "n_slots", 0, len(slots) - 1),
              (kernel_stimulus.RESET_RELEASE_NS, "rst_n", 0, 1), (kernel_stimulus.START_NS, "start", 0, 1)]

    integration_ns = (kernel_stimulus.INTEGRATION_CLOCKS + kernel_stimulus.FREEZE_CLOCKS) * kernel_stimulus.CLOCK_NS
    full = kernel_stimulus.full_swing_na(integration_ns) * 1e-9
    for index, frame in enumerate(frames):
        moment = kernel_stimulus.frame_start_ns(index) + PHOTOCURRENT_DELAY_NS
        if len(frame["exposure"]) != 9:
            raise InputError(f"frame {index} has {len(frame['exposure'])} exposures, 9 expected")
        for pixel, exposure in enumerate(frame["exposure"]):
            listed.append((moment, "photocurrent", pixel, exposure * full))

    order = [slots[0]] + [slots[(slot + 1) % len(slots)] for _ in frames for slot in range(len(slots))]
    times = [0.0] + [kernel_stimulus.slot_change_ns(index, slot) for index in range(len(frames))
                     for slot in range(len(slots))]
    for moment, name in zip(times, order):
        for pixel, weight in enumerate(KERNELS[name]):
            sign, bits = coefficient_bits(weight)
            listed.append((moment, "weight", pixel, sum(bit << index for index, bit in enumerate(bits))))
            listed.append((moment, "sign", pixel, sign))

    listed.append((float(schedule["stop_ns"]), "stop", 0, 0))
    return sorted(listed, key=lambda event: event[0])


def write_events(path, listed):
    with open(path, "w") as handle:
        handle.write("# model_kernel.py output, generated: time_ns name index value\n")
        for moment, name, index, value in listed:
            handle.write(f"{moment:.4f} {name} {index} {value:.9g}\n")


# ---- run -----------------------------------------------------------------------

def run_model(params, event_path, table_path, seed, noisy, reset_read=False):
    """The model bench on an event list. With reset_read the table gains the
    sequencer's reset_read line as its last column."""
    if not BENCH.is_file():
        raise InputError(f"{BENCH} is missing: run make model")
    command = [str(BENCH), f"+params={params}", f"+events={event_path}", f"+table={table_path}",
               f"+row_ns={ROW_NS}", f"+seed={seed}", f"+noisy={1 if noisy else 0}",
               f"+reset_read={1 if reset_read else 0}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"the model stopped: {(result.stdout + result.stderr).strip()[-600:]}")


def reference_errors(path):
    """RMS error of each kernel from the transistors' windows.csv."""
    squares = {}
    try:
        with open(path) as handle:
            for row in csv.DictReader(handle):
                squares.setdefault(row["kernel"], []).append(float(row["error_mv"]) ** 2)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except (KeyError, ValueError, TypeError) as error:
        raise InputError(f"{path}: not a windows table ({error})")
    if not squares:
        raise InputError(f"{path}: no window")
    return {name: 0.1 * math.sqrt(sum(values) / len(values)) for name, values in squares.items()}


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_kernel.py")
    parser.add_argument("params")
    parser.add_argument("schedule")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noisy", action="store_true")
    parser.add_argument("--windows")
    parser.add_argument("--reference")
    arguments = parser.parse_args(argv)
    prefix = "noisy" if arguments.noisy else "model"
    try:
        params = pathlib.Path(arguments.params).resolve()
        if not params.is_file():
            raise InputError(f"cannot read {arguments.params}")
        frames, slots = kernel_error.read_schedule(arguments.schedule)
        with open(arguments.schedule) as handle:
            schedule = json.load(handle)
        with tempfile.TemporaryDirectory(prefix="model_kernel.") as folder:
            event_path = pathlib.Path(folder) / "events.txt"
            table_path = pathlib.Path(folder) / "model.dat"
            write_events(event_path, events(schedule))
            run_model(params, event_path, table_path, arguments.seed, arguments.noisy)
            table = tables.read_table(table_path, kernel_error.COLUMNS)
        result = kernel_error.kernel_errors(table, frames, slots)
        reference = reference_errors(arguments.reference) if arguments.reference else None
    except InputError as error:
        print(f"model_kernel.py: error: {error}", file=sys.stderr)
        return 1

    for name in slots:
        print(f"{prefix}_error_pct = {result[name][0]:.4f}")
    for name in slots:
        percent, listed = result[name]
        print(f"{prefix}_{name}_error_pct = {percent:.4f}")
        print(f"{prefix}_{name}_worst_mv = {1000 * kernel_error.worst(listed)['error']:.3f}")
    if reference is not None:
        missing = [name for name in slots if name not in reference]
        if missing:
            print(f"model_kernel.py: error: the reference has no kernel {missing}", file=sys.stderr)
            return 1
        differences = {name: result[name][0] - reference[name] for name in slots}
        for name in slots:
            print(f"{name}_difference_pct = {differences[name]:.4f}")
        print(f"agreement_pct = {max(abs(value) for value in differences.values()):.4f}")
    if arguments.windows:
        kernel_error.write_windows(arguments.windows, result, slots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
