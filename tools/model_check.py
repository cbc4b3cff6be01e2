#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_check.py  lowpass gain of the model with the characterised multiplier
# ----------------------------------------------------------------------------
"""Characterises the multiplier at the corner that signoff names, runs the
model on one uniform window under the lowpass kernel and prints its gain
error against the exact kernel, in percent.

    model_check.py OUT_DIR [--exposure 0.5]

Every other block takes its ideal transfer, so the figure is the
multiplier's own: the lowpass's centre weight 4 runs on the 4-unit copies.

CPU time: 0.2 min at typ (wall time in the local .ci/run of commit 6d893e4).
"""
import argparse
import pathlib
import sys
import tempfile

import characterise
import kernel_error
import kernel_stimulus
import model_kernel
import tables
from kernels import KERNELS, ORDER, WEIGHT_SCALE, ZERO_LEVEL_V
from tables import InputError

KERNEL = "lowpass"

# ---- ideal blocks ----------------------------------------------------------------
# The architecture's transfer exactly: R_eff four times R_F, so that one unit
# of weight gives 1/8, a unity follower, no offsets, no hold step and a
# summer that settles within a few nanoseconds.
FEEDBACK_OHM = 25e3
IDEAL = [
    ("temperature",                      300.15,                       "K"),
    ("photodiode_capacitance",           2 * kernel_stimulus.FULL_SWING_FC * 1e-15, "F"),
    ("follower_gain",                    1.0,                          "V/V"),
    ("follower_curvature",               0.0,                          "1/V"),
    ("pixel_dark",                       2.2,                          "V"),
    ("replica_dark",                     2.2,                          "V"),
    ("replica_shift_ratio",              0.0,                          "V/V"),
    ("transconductor_source_resistance", FEEDBACK_OHM * WEIGHT_SCALE / 2, "Ohm"),
    ("transconductor_tail",              10e-6,                        "A"),
    ("transconductor_tail_slope",        0.0,                          "A/V"),
    ("transconductor_pair_slope",        0.0,                          "V"),
    ("transconductor_offset",            0.0,                          "A"),
    ("transconductor_keepalive",         0.5e-6,                       "A"),
    ("summer_feedback_resistance",       FEEDBACK_OHM,                 "Ohm"),
    ("summer_open_loop_gain",            1e12,                         "V/V"),
    ("summer_offset",                    0.0,                          "V"),
    ("summer_output_high",               10.0,                         "V"),
    ("summer_output_low",                -10.0,                        "V"),
    ("summer_natural_frequency",         2e9,                          "rad/s"),
    ("summer_damping",                   1.0,                          "1"),
    ("zero_level",                       ZERO_LEVEL_V,                 "V"),
    ("converter_hold_step",              0.0,                          "V"),
    ("converter_hold_slope",             0.0,                          "V/V"),
    ("converter_hold_curvature",         0.0,                          "1/V"),
]


def schedule(exposure):
    """A dark frame and one window with every pixel at the same exposure."""
    frames = [{"window": None, "exposure": [0.0] * 9}, {"window": [0, 0], "exposure": [exposure] * 9}]
    return {"frames": frames, "slots": list(ORDER),
            "stop_ns": kernel_stimulus.frame_start_ns(len(frames)) + kernel_stimulus.CLOCK_NS}


def gain_error(result):
    """The window's held output against the exact kernel, in percent of the
    exact output above the zero level."""
    (entry,) = result[KERNEL][1]
    ideal = entry["expected"] - ZERO_LEVEL_V
    if abs(ideal) < 0.05:
        raise InputError(f"the window's exact output of {ideal:.4f} V is too small to hold a gain")
    return 100.0 * entry["error"] / ideal


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_check.py")
    parser.add_argument("out_dir")
    parser.add_argument("--exposure", type=float, default=0.5)
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.out_dir)
    if characterise.main([str(folder), "--blocks", "multiplier"]) != 0:
        return 1
    try:
        measured = [line.split() for line in (folder / "params.txt").read_text().splitlines()
                    if line.strip() and not line.startswith("#")]
        names = {words[0] for words in measured}
        listed = [entry for entry in IDEAL if entry[0] not in names]
        params = folder / "check_params.txt"
        characterise.write_params(params, listed + [(words[0], float(words[1]), words[2]) for words in measured])

        plan = schedule(arguments.exposure)
        with tempfile.TemporaryDirectory(prefix="model_check.") as scratch:
            event_path = pathlib.Path(scratch) / "events.txt"
            table_path = pathlib.Path(scratch) / "model.dat"
            model_kernel.write_events(event_path, model_kernel.events(plan))
            model_kernel.run_model(params.resolve(), event_path, table_path, 1, False)
            table = tables.read_table(table_path, kernel_error.COLUMNS)
        result = kernel_error.kernel_errors(table, plan["frames"], plan["slots"])
        figure = gain_error(result)
    except (InputError, OSError, ValueError, IndexError) as error:
        print(f"model_check.py: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_error_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
