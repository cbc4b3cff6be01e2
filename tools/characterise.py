#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py  block parameters of the real-number model
# ----------------------------------------------------------------------------
"""Runs the block decks of model/characterise at the corner that signoff
names and writes the model's parameters to OUT_DIR/params.txt.

    characterise.py OUT_DIR [--blocks pixel,transconductor,multiplier,summer,converter] [--normal-only]

The decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run one after
another, one thread each.
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

import kernel_stimulus
import model_fits
import tables
from kernel_stimulus import FULL_SWING_FC, INTEGRATION_CLOCKS
from kernels import ZERO_LEVEL_V
from tables import InputError
from timing import CLOCK_NS, FREEZE_CLOCKS, frame_clocks, frame_edges, shortest_cds_clocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "characterise"
BLOCKS = ("pixel", "transconductor", "multiplier", "summer", "converter", "noise", "mismatch")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# ---- pixel frames --------------------------------------------------------------
# Two frames of one slot each, dark and then exposed, the nine pixels spread
# from dark to the patch's saturated level. The first frame waits 1.5 us
# after the supply ramp for the bias lines, as in the kernel deck.
SUPPLY_RAMP_NS    = 100.0
FIRST_ENTRY_NS    = 1500.0
EXPOSURES         = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
EDGE_NS           = 0.2
SLOT_READ_NS      = 10.0

# ---- storage-node return -----------------------------------------------------------
# A CDS frame of one slot follows the two frames. The photocurrents flow
# only from the reset read's shutter fall to the reopen, so every storage
# node returns from its held reset level to a follower level that no longer
# moves. The deck stops at the signal read's freeze, RETURN_CLOCKS after
# the reopen.
RETURN_CLOCKS     = 12
RETURN_SLEW_FROM  = 0.8
RETURN_SLEW_TO    = 0.3
RETURN_SLEW_STEP  = 0.3
RETURN_SKIP_NS    = 10.0

# ---- transconductor sweep --------------------------------------------------------
X_LOW_V           = -0.15
X_HIGH_V          = 0.95
SWEEP_START_NS    = 600.0
SWEEP_TURN_NS     = 3600.0
SWEEP_POINTS      = 400
KEEPALIVE_READ_NS = 90.0

# ---- summer and converter ----------------------------------------------------------
STEP_CURRENT_A    = 40e-6
STEP_START_NS     = 100.0
TRACK_READ_NS     = 99.0
HELD_READ_NS      = 190.0
LEVELS            = 7

# ---- mismatch ------------------------------------------------------------------------
MISMATCH_X_V      = 0.25
MISMATCH_STEP_A   = 5e-6


class SimulationError(Exception):
    pass


# ---- running -----------------------------------------------------------------

def spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / (name + '.osdi')}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, name, header, netlist, includes=()):
    """The deck's title line, the corner header and cells, then its body."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [f".include {include}" for include in includes]
    text += [".option method=gear reltol=1e-4", body]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def run_deck(folder, name):
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err).returncode
    text = (folder / f"{name}.log").read_text() + (folder / f"{name}.err").read_text()
    failed = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix).*$", text)
    if code != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {code}"
        raise SimulationError(f"{name}.sp failed: {reason}")
    return (folder / f"{name}.log").read_text()


def read(folder, name, columns, ordered=True):
    return tables.read_table(folder / name, columns, ordered=ordered)


# ---- pixel -----------------------------------------------------------------------

def pixel_frames():
    """Edges of the two frames, back to back as the sequencer runs them."""
    length = frame_clocks(INTEGRATION_CLOCKS, 1) * CLOCK_NS
    return [frame_edges(FIRST_ENTRY_NS + index * length, INTEGRATION_CLOCKS, 1) for index in range(2)]


def return_frame(frames):
    """Edges of the CDS frame that follows the two frames."""
    return frame_edges(frames[-1]["end"], shortest_cds_clocks(1) + RETURN_CLOCKS, 1, cds=True)


def pwl(points):
    return kernel_stimulus.pwl(points, EDGE_NS)


def pixel_stimulus(frames, cds_frame=None):
    high, low = "{vddd}", "0"
    lines = {"rst_n": [(0.0, low)], "shutter": [(0.0, high)], "sink": [(0.0, high)], "col": [(0.0, low)]}

    def read(edges):
        lines["col"].append((edges["freeze"], high))
        lines["shutter"].append((edges["shutter_close"], low))
        lines["sink"].append((edges["sink_off"], low))
        lines["col"].append((edges["sink_off"], low))
        for slot in edges["slots"]:
            lines["col"].append((slot["col_en_rise"], high))
            lines["col"].append((slot["col_en_fall"], low))

    for edges in frames:
        lines["rst_n"].append((edges["reset_release"], high))
        read(edges)
        lines["rst_n"].append((edges["end"], low))
        lines["shutter"].append((edges["end"], high))
        lines["sink"].append((edges["end"], high))
    stop_ns = frames[-1]["end"] + CLOCK_NS

    # reset read and reopen
    if cds_frame is not None:
        lines["rst_n"].append((cds_frame["reset_release"], high))
        read(cds_frame["reset_read"])
        lines["shutter"].append((cds_frame["reopen"], high))
        lines["sink"].append((cds_frame["reopen"], high))
        stop_ns = cds_frame["freeze"]

    drives = (("vrst", "rst_n_drive", "rst_n"), ("vshutter", "shutter_drive", "shutter"),
              ("vsink", "sink_drive", "sink"), ("vcol", "col_drive", "col"))
    text = []
    for source, node, line in drives:
        points = pwl(lines[line])

        # lines that start high rise with VDDD
        if lines[line][0][1] == high:
            points = f"0 0 {SUPPLY_RAMP_NS * 1e-9:.7e} {high}" + points[len(f"0 {high}"):]
        text.append(f"{source} {node} 0 pwl({points})")
    change_ns = frames[1]["reset_release"] - 5 * CLOCK_NS
    for pixel, exposure in enumerate(EXPOSURES):
        current = exposure * exposure_current()
        points = [(0.0, "0"), (change_ns, f"{current:.6g}")]
        if cds_frame is not None:
            points.append((cds_frame["reset_release"] - 5 * CLOCK_NS, "0"))
            points.append((cds_frame["reset_read"]["shutter_close"], f"{current:.6g}"))
            points.append((cds_frame["reopen"], "0"))
        text.append(f"ipd{pixel} pd{pixel} 0 pwl({pwl(points)})")
    text.append(f".csparam pixel_stop = {stop_ns * 1e-9:.7e}")
    return "\n".join(text) + "\n"


def exposure_current():
    """Photocurrent of exposure 1.0, the kernel bench's full swing."""
    return FULL_SWING_FC * 1e-15 / ((INTEGRATION_CLOCKS + FREEZE_CLOCKS) * CLOCK_NS * 1e-9)


def first_below(moments, vector, level):
    """First time at which vector falls below level, interpolated."""
    below = numpy.nonzero(vector < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise InputError(f"the return does not fall through {level:.4f} V after its start")
    index = below[0]
    fraction = (vector[index - 1] - level) / (vector[index - 1] - vector[index])
    return float(moments[index - 1] + fraction * (moments[index] - moments[index - 1]))


def return_fit(time, storage, reopen, stop):
    """Slew rate and settling time constant of the storage nodes' return
    after the reopen, each node falling from its held level to a settled
    one. The largest steps between RETURN_SLEW_FROM and RETURN_SLEW_TO of
    the step give a first slew, and both are then chosen so that
    de/dt = -min(slew, e/tau) best follows every node from RETURN_SKIP_NS
    after the reopen."""
    time = numpy.asarray(time, float)
    inside = (time >= reopen) & (time <= stop)
    if numpy.count_nonzero(inside) < 10:
        raise InputError("fewer than 10 points between the reopen and the stop")
    moments = time[inside]
    errors = [numpy.asarray(node, float)[inside] - numpy.asarray(node, float)[inside][-1] for node in storage]
    steps = [float(error[0]) for error in errors]

    # slew
    slews = []
    for error, step in zip(errors, steps):
        if step >= RETURN_SLEW_STEP:
            start = first_below(moments, error, RETURN_SLEW_FROM * step)
            end = first_below(moments, error, RETURN_SLEW_TO * step)
            slews.append((RETURN_SLEW_FROM - RETURN_SLEW_TO) * step / (end - start))
    if len(slews) < 2:
        raise InputError(f"{len(slews)} storage nodes return by {RETURN_SLEW_STEP} V or more, 2 needed")
    slew = float(numpy.median(slews))

    # time constant, then both by turns
    later = moments >= reopen + RETURN_SKIP_NS * 1e-9
    if numpy.count_nonzero(later) < 10:
        raise InputError(f"fewer than 10 points from {RETURN_SKIP_NS} ns after the reopen")

    def misfit(rate, constant):
        return sum(float(numpy.sum((return_response(moments[later], error[later][0], rate, constant)
                                    - error[later]) ** 2)) for error in errors)

    def best_of(candidates, function, name, wide=False):
        choice = candidates[int(numpy.argmin([function(value) for value in candidates]))]
        if not wide and choice in (candidates[0], candidates[-1]):
            raise InputError(f"the return's {name} fits at the end of its range ({choice:.3g})")
        return float(choice)

    constant = best_of(numpy.geomspace(0.1e-9, 200e-9, 200), lambda value: misfit(slew, value), "time constant")
    for spread in (4.0, 4.0, 4.0, 2.0, 1.2, 1.05):
        slew = best_of(numpy.geomspace(slew / spread, slew * spread, 41), lambda value: misfit(value, constant), "slew",
                       spread > 2.0)
        constant = best_of(numpy.geomspace(constant / spread, constant * spread, 41),
                           lambda value: misfit(slew, value), "time constant", spread > 2.0)
    return {"slew": slew, "time_constant": constant, "steps": steps}


def return_response(moments, start, slew, constant):
    """A node's excess over its settled level, slewing at slew while that is
    slower than settling with the time constant."""
    response = numpy.empty(len(moments))
    response[0] = error = start
    for index in range(1, len(moments)):
        interval = moments[index] - moments[index - 1]
        if error > 0:
            error -= min(slew * interval, error * -math.expm1(-interval / constant))
        else:
            error *= math.exp(-interval / constant)
        response[index] = error
    return response


def pixel_block(folder, header, netlist, cds=True):
    frames = pixel_frames()
    cds_frame = return_frame(frames) if cds else None
    (folder / "pixel_stimulus.inc").write_text(pixel_stimulus(frames, cds_frame))
    write_deck(folder, "pixel", header, netlist, ["pixel_stimulus.inc"])
    run_deck(folder, "pixel")
    table = read(folder, "pixel.dat", 21)
    time, shutter = table[:, 0], table[:, 1]
    photodiodes, storage, replica = table[:, 2:11], table[:, 11:20], table[:, 20]
    closes = model_fits.falling_edges(time, shutter)
    expected = 3 if cds else 2
    if len(closes) != expected:
        raise InputError(f"pixel.dat: {len(closes)} shutter falls, {expected} expected")
    closes = closes[:2]
    reads = [edges["slots"][0]["col_en_fall"] * 1e-9 - SLOT_READ_NS * 1e-9 for edges in frames]

    def at(vector, moment):
        return model_fits.interpolate(time, vector, moment)

    stored = [[at(storage[:, pixel], moment) for pixel in range(9)] for moment in reads]
    diode = [[at(photodiodes[:, pixel], moment) for pixel in range(9)] for moment in closes]
    charges = [exposure * FULL_SWING_FC * 1e-15 for exposure in EXPOSURES]
    photodiode_drops = [diode[0][pixel] - diode[1][pixel] for pixel in range(9)]
    storage_drops = [stored[0][pixel] - stored[1][pixel] for pixel in range(9)]
    transfer = model_fits.pixel_transfer(charges, photodiode_drops, storage_drops)
    replica_levels = [at(replica, moment) for moment in reads]
    listed = [
        ("photodiode_capacitance", transfer["capacitance"], "F"),
        ("follower_gain", transfer["gain"], "V/V"),
        ("follower_curvature", transfer["curvature"], "1/V"),
        ("follower_fit_residue", transfer["residue"], "V"),
        ("pixel_dark", float(numpy.mean(stored[0])), "V"),
        ("replica_dark", replica_levels[0], "V"),
        ("replica_shift_ratio", (replica_levels[1] - replica_levels[0]) / float(numpy.mean(photodiode_drops)), "V/V"),
    ]
    if cds:
        returned = return_fit(time, storage.T, cds_frame["reopen"] * 1e-9, time[-1])
        listed += [
            ("storage_return_slew", returned["slew"], "V/s"),
            ("storage_return_time_constant", returned["time_constant"], "s"),
        ]
    return listed


# ---- transconductor ----------------------------------------------------------------

def transconductor_block(folder, header, netlist, dark):
    (folder / "transconductor_levels.inc").write_text(
        f".param dark_v = {dark:.6f}\n.param x_low = {X_LOW_V}\n.param x_high = {X_HIGH_V}\n")
    write_deck(folder, "transconductor", header, netlist, ["transconductor_levels.inc"])
    run_deck(folder, "transconductor")
    table = read(folder, "transconductor.dat", 9)
    time = table[:, 0]
    x = table[:, 1] - table[:, 2]
    current_a, current_b, source_a, source_b = table[:, 3], table[:, 4], table[:, 5], table[:, 6]
    read_at = numpy.searchsorted(time, KEEPALIVE_READ_NS * 1e-9)
    keepalive = 0.5 * (current_a[read_at] + current_b[read_at])
    averaged = model_fits.ramp_average(time, x, [current_a, current_b, source_a, source_b],
                                       SWEEP_START_NS * 1e-9, SWEEP_TURN_NS * 1e-9, SWEEP_POINTS)
    fit = model_fits.transconductor_fit(*averaged, keepalive)
    return [
        ("transconductor_source_resistance", fit["resistance"], "Ohm"),
        ("transconductor_tail", fit["tail"], "A"),
        ("transconductor_tail_slope", fit["tail_slope"], "A/V"),
        ("transconductor_pair_slope", fit["slope"], "V"),
        ("transconductor_offset", fit["offset"], "A"),
        ("transconductor_keepalive", keepalive, "A"),
        ("transconductor_fit_residue", fit["residue"], "A"),
    ]


# ---- multiplier --------------------------------------------------------------------

def multiplier_points(log):
    points, capacitance = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            if len(words) != 6:
                raise InputError(f"multiplier.log: garbled line '{line}'")
            code, side = int(float(words[1])), words[2]
            ia, ib, isum = (float(word) for word in words[3:])
            points.setdefault((code, side), []).append((ia, ib, -isum))
        elif words[:1] == ["sum_capacitance"]:
            capacitance = float(words[1])
    if capacitance is None:
        raise InputError("multiplier.log: no SUM capacitance")
    for key, listed in points.items():
        if len(listed) != 2:
            raise InputError(f"multiplier.log: {len(listed)} points for {key}, 2 expected")
    return points, capacitance


def multiplier_block(folder, header, netlist):
    write_deck(folder, "multiplier", header, netlist)
    points, capacitance = multiplier_points(run_deck(folder, "multiplier"))
    fit = model_fits.multiplier_fit(points)
    listed = [(f"multiplier_{name}", value, "A" if name.startswith("residue") else "A/A")
              for name, value in fit.items()]
    listed.append(("multiplier_sum_capacitance", capacitance, "F"))
    step = read(folder, "multiplier_step.dat", 2)
    settling = model_fits.second_order_fit(step[:, 0], -step[:, 1], STEP_START_NS * 1e-9)
    listed.append(("multiplier_natural_frequency", settling["frequency"], "rad/s"))
    listed.append(("multiplier_damping", settling["damping"], "1"))
    return listed


# ---- summer ------------------------------------------------------------------------

def summer_block(folder, header, netlist, sum_capacitance):
    (folder / "summer_load.inc").write_text(
        f".param sum_capacitance = {sum_capacitance:.6g}\n.param step_current = {STEP_CURRENT_A:.6g}\n")
    write_deck(folder, "summer", header, netlist, ["summer_load.inc"])
    run_deck(folder, "summer")
    sweep = numpy.vstack([read(folder, "summer_down.dat", 4, ordered=False)[::-1], read(folder, "summer_up.dat", 4)[1:]])
    fit = model_fits.summer_fit(sweep[:, 0], sweep[:, 1], sweep[:, 2], ZERO_LEVEL_V)
    step = read(folder, "summer_step.dat", 2)
    settling = model_fits.second_order_fit(step[:, 0], step[:, 1], STEP_START_NS * 1e-9)
    return [
        ("summer_feedback_resistance", fit["feedback"], "Ohm"),
        ("summer_open_loop_gain", fit["gain"], "V/V"),
        ("summer_offset", fit["offset"], "V"),
        ("summer_output_high", fit["high"], "V"),
        ("summer_output_low", fit["low"], "V"),
        ("summer_natural_frequency", settling["frequency"], "rad/s"),
        ("summer_damping", settling["damping"], "1"),
        ("zero_level", ZERO_LEVEL_V, "V"),
    ]


# ---- converter ---------------------------------------------------------------------

def converter_block(folder, header, netlist, sum_capacitance):
    (folder / "summer_load.inc").write_text(
        f".param sum_capacitance = {sum_capacitance:.6g}\n.param step_current = {STEP_CURRENT_A:.6g}\n")
    write_deck(folder, "converter", header, netlist, ["summer_load.inc"])
    run_deck(folder, "converter")
    table = read(folder, "converter.dat", 1 + 2 * LEVELS)
    time = table[:, 0]
    levels = [model_fits.interpolate(time, table[:, 1 + level], TRACK_READ_NS * 1e-9) for level in range(LEVELS)]
    steps = [model_fits.interpolate(time, table[:, 1 + LEVELS + level], HELD_READ_NS * 1e-9) - levels[level]
             for level in range(LEVELS)]
    fit = model_fits.hold_fit(levels, steps, ZERO_LEVEL_V)
    return [
        ("converter_hold_step", fit["step"], "V"),
        ("converter_hold_slope", fit["slope"], "V/V"),
        ("converter_hold_curvature", fit["curvature"], "1/V"),
    ]


# ---- noise and sampling capacitances ------------------------------------------------

def tagged_lines(log, tag):
    """Words after each line that starts with tag. ngspice quotes an echo
    that holds a whole vector, so quotes are dropped."""
    lines = [line.strip().strip('"').split() for line in log.splitlines()]
    return [words[1:] for words in lines if words[:1] == [tag]]


def noise_block(folder, header, netlist, dark, other_capacitance):
    (folder / "noise_levels.inc").write_text(
        f".param dark_v = {dark:.6f}\n.param other_capacitance = {other_capacitance:.6g}\n.csparam supply = {{vdd}}\n")
    write_deck(folder, "noise", header, netlist, ["noise_levels.inc"])
    log = run_deck(folder, "noise")
    found = {}
    for words in tagged_lines(log, "noise") + tagged_lines(log, "capacitance"):
        if len(words) != 2:
            raise InputError(f"noise.log: garbled line {words}")
        found[words[0]] = float(words[1])
    missing = [name for name in ("idle", "weight8", "storage", "hold") if name not in found]
    if missing:
        raise InputError(f"noise.log: no {', '.join(missing)}")
    fit = model_fits.noise_split(found["idle"], found["weight8"], 8 / 8.0)
    return [
        ("summer_noise", fit["output"], "V"),
        ("transconductor_noise", fit["input"], "V"),
        ("storage_capacitance", found["storage"], "F"),
        ("converter_hold_capacitance", found["hold"], "F"),
    ]


# ---- mismatch ------------------------------------------------------------------------

def mismatch_header(header, folder):
    """The corner's header with the MOS and resistor sections switched to
    their mismatch variants."""
    text = pathlib.Path(header).read_text()
    text, count_mos = re.subn(r"(cornerMOS(?:hv|lv)\.lib\s+)(mos_\w+?)(\s*)$", r"\1\2_mismatch\3", text, flags=re.M)
    text, count_res = re.subn(r"(cornerRES\.lib\s+)(res_\w+?)(\s*)$", r"\1\2_mismatch\3", text, flags=re.M)
    if count_mos < 1 or count_res != 1:
        raise InputError(f"{header}: no MOS or resistor section to switch to mismatch")
    path = folder / "mismatch_header.spice"
    path.write_text(text)
    return path


def mismatch_block(folder, header, netlist, dark):
    (folder / "mismatch_levels.inc").write_text(
        f".param dark_v = {dark:.6f}\n.csparam supply = {{vdd}}\n"
        f".csparam x_step = {MISMATCH_X_V}\n.csparam step_current = {MISMATCH_STEP_A:.6g}\n")
    switched = mismatch_header(header, folder)
    lines = []
    for name in ("mismatch", "mismatch_multiplier"):
        write_deck(folder, name, switched, netlist, ["mismatch_levels.inc"])
        lines += tagged_lines(run_deck(folder, name), "sample")
    fit = model_fits.mismatch_fit(lines, ZERO_LEVEL_V)
    listed = [
        ("transconductor_offset_sigma", fit["offset"], "V"),
        ("transconductor_resistance_sigma", fit["resistance"], "1"),
        ("summer_offset_sigma", fit["summer"], "V"),
    ]
    listed += [(f"multiplier_ratio_sigma_b{bit}", fit["ratio"][bit], "1") for bit in model_fits.BITS]
    return listed


# ---- parameters file ---------------------------------------------------------------

def write_params(path, listed):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"# characterise.py output, generated at corner {corner}: name value unit"]
    lines += [f"{name:<40s} {value:.9g} {unit}" for name, value, unit in listed]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.py")
    parser.add_argument("out_dir")
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--normal-only", action="store_true",
                        help="leave out the pixel's CDS frame and its return parameters")
    arguments = parser.parse_args(argv)
    blocks = [name for name in arguments.blocks.split(",") if name]
    unknown = [name for name in blocks if name not in BLOCKS]
    if unknown or not blocks:
        print(f"characterise.py: error: unknown blocks {unknown}, choose from {', '.join(BLOCKS)}", file=sys.stderr)
        return 2
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        print(f"characterise.py: error: {error.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments.out_dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    listed = [("temperature", 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")), "K")]
    try:
        if "pixel" in blocks:
            listed += pixel_block(folder, header, netlist, cds=not arguments.normal_only)
        if "transconductor" in blocks:
            levels = dict((name, value) for name, value, _ in listed)
            if "replica_dark" not in levels:
                raise InputError("the transconductor needs the pixel's replica level: characterise the pixel too")
            listed += transconductor_block(folder, header, netlist, levels["replica_dark"])
        if "multiplier" in blocks:
            listed += multiplier_block(folder, header, netlist)
        if "summer" in blocks:
            levels = dict((name, value) for name, value, _ in listed)
            if "multiplier_sum_capacitance" not in levels:
                raise InputError("the summer needs the multipliers' load: characterise the multiplier too")
            listed += summer_block(folder, header, netlist, 9 * levels["multiplier_sum_capacitance"])
        if "converter" in blocks:
            levels = dict((name, value) for name, value, _ in listed)
            if "multiplier_sum_capacitance" not in levels:
                raise InputError("the converter needs the multipliers' load on SUM: characterise the multiplier too")
            listed += converter_block(folder, header, netlist, 9 * levels["multiplier_sum_capacitance"])
        levels = dict((name, value) for name, value, _ in listed)
        if "noise" in blocks:
            if "replica_dark" not in levels or "multiplier_sum_capacitance" not in levels:
                raise InputError("the noise deck needs the pixel's and the multiplier's figures: characterise them too")
            listed += noise_block(folder, header, netlist, levels["replica_dark"],
                                  8 * levels["multiplier_sum_capacitance"])
        if "mismatch" in blocks:
            if "replica_dark" not in levels:
                raise InputError("the mismatch deck needs the pixel's replica level: characterise the pixel too")
            listed += mismatch_block(folder, header, netlist, levels["replica_dark"])
    except (SimulationError, InputError) as error:
        print(f"characterise.py: error: {error}", file=sys.stderr)
        return 1
    write_params(folder / "params.txt", listed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
