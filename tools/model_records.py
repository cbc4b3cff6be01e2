#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py  test images, transfer and noise on the model
# ----------------------------------------------------------------------------
"""Runs the real-number model on the records' stimuli at one or more corners.

    model_records.py images   --params CORNER=FILE ... --out FOLDER IMAGE ... [--png FILE]
    model_records.py transfer --params CORNER=FILE ... --out FOLDER [--png FILE]
    model_records.py noise    --params CORNER=FILE ... --out FOLDER --patch FILE [--seeds N] [--png FILE]
    model_records.py cds      --params CORNER=FILE ... --out FOLDER IMAGE ... [--seed N]

FILE is the characterisation's params.txt of that corner. Errors are the
held output less the exact kernel of the storage-node signals, as
kernel_error.py takes them. The cds record runs the images on the noisy
model in the CDS mode, whose errors are each slot's signal read less its
reset read, less the exact kernel of the storage nodes at the two shutter
falls, and in the normal mode beside it.
"""
import argparse
import concurrent.futures
import math
import pathlib
import sys
import tempfile

import numpy

import kernel_error
import kernel_stimulus
import model_kernel
import tables
from kernels import FULL_SCALE_V, KERNELS, ORDER, WEIGHT_SCALE, ZERO_LEVEL_V, coefficient_bits, ideal_output
from tables import InputError
from timing import CLOCK_NS, frame_clocks, frame_edges, integration_clocks

SLOTS          = kernel_stimulus.SLOTS
FRAMES_PER_RUN = 49

# ---- transfer sweep ----------------------------------------------------------
# Exposure 1.0 moves the storage node by about 0.54 V at typical, so the
# sweep to 1.2 ends near 0.65 V, past the 0.5 V signal range.
CENTRE          = 4
TRANSFER_STEPS  = 61
TRANSFER_STEP   = 0.02
SIGNAL_RANGE_V  = 0.5
WEIGHTS         = tuple(range(-15, 16))
PLOTTED_WEIGHTS = (-15, -8, -1, 1, 8, 15)

# ---- noise histogram ----------------------------------------------------------
HISTOGRAM_BIN_MV = 0.5

# ---- CDS mode -------------------------------------------------------------------
# t_int code 0 runs the shortest CDS exposure for the slot count, and
# exposure 1.0 is the full-swing charge between the two shutter falls.
CDS_T_INT = 0
CDS_SEED  = 1
CDS_MODES = ("cds", "normal")


# ---- images and windows --------------------------------------------------------

def read_image(path):
    """Rows of exposures, 1.0 = full swing, at least 3 by 3."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: not a row of exposures")
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise InputError(f"{path}:{number}: an exposure is negative or not finite")
        rows.append(values)
    if len(rows) < 3 or len(rows[0]) < 3 or len({len(row) for row in rows}) != 1:
        raise InputError(f"{path}: an image is at least 3 rows of at least 3 exposures, every row alike")
    return rows


def windows(image):
    """Every 3x3 window in raster order, as its top-left pixel and nine
    exposures in the order of kernels.KERNELS."""
    listed = []
    for row in range(len(image) - 2):
        for column in range(len(image[0]) - 2):
            listed.append(((row, column), [image[row + i // 3][column + i % 3] for i in range(9)]))
    return listed


def output_map(entries, rows, columns, key):
    """The value named key of each window at its top-left pixel."""
    picture = numpy.full((rows - 2, columns - 2), numpy.nan)
    for entry in entries:
        row, column = entry["window"]
        picture[row, column] = entry[key]
    if numpy.isnan(picture).any():
        raise InputError("a window of the image has no result")
    return picture


# ---- statistics ------------------------------------------------------------------

def rms_percent(errors):
    """RMS of errors in volts, in percent of full scale."""
    values = numpy.asarray(errors, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise InputError("no errors, or an error that is not finite")
    return 100.0 * math.sqrt(float(numpy.mean(values ** 2))) / FULL_SCALE_V


def spread(values):
    """Mean and sample standard deviation."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise InputError(f"{values.size} values, at least 2 finite ones needed")
    return float(numpy.mean(values)), float(numpy.std(values, ddof=1))


def histogram(values, width):
    """Counts in bins of width aligned to multiples of it, as (low, high, count)."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)) or width <= 0:
        raise InputError("no values, a value that is not finite, or a bin that is not positive")
    low = math.floor(values.min() / width)
    high = math.floor(values.max() / width) + 1
    edges = numpy.arange(low, high + 1) * width
    counts, _ = numpy.histogram(values, bins=edges)
    return [(float(edges[i]), float(edges[i + 1]), int(count)) for i, count in enumerate(counts)]


def largest(pairs):
    """The (label, value) pair of largest absolute value."""
    pairs = list(pairs)
    if not pairs:
        raise InputError("nothing to pick the worst of")
    return max(pairs, key=lambda pair: abs(pair[1]))


# ---- model runs -------------------------------------------------------------------

def events(frames):
    """Timed events of frames, each with nine exposures and one weight
    vector a slot. The weights of a slot are set in clock 9 of the slot
    before, as in the kernel stimulus."""
    listed = [(0.0, "t_int", 0, kernel_stimulus.T_INT), (0.0, "n_slots", 0, SLOTS - 1),
              (kernel_stimulus.RESET_RELEASE_NS, "rst_n", 0, 1), (kernel_stimulus.START_NS, "start", 0, 1)]

    integration_ns = (kernel_stimulus.INTEGRATION_CLOCKS + kernel_stimulus.FREEZE_CLOCKS) * kernel_stimulus.CLOCK_NS
    full = kernel_stimulus.full_swing_na(integration_ns) * 1e-9
    for index, frame in enumerate(frames):
        if len(frame["exposure"]) != 9 or len(frame["weights"]) != SLOTS:
            raise InputError(f"frame {index} needs 9 exposures and {SLOTS} weight vectors")
        moment = kernel_stimulus.frame_start_ns(index) + model_kernel.PHOTOCURRENT_DELAY_NS
        for pixel, exposure in enumerate(frame["exposure"]):
            listed.append((moment, "photocurrent", pixel, exposure * full))

    slots = [weights for frame in frames for weights in frame["weights"]]
    times = [0.0] + [kernel_stimulus.slot_change_ns(index, slot) for index in range(len(frames))
                     for slot in range(SLOTS)]
    for moment, weights in zip(times, slots + slots[:1]):
        if len(weights) != 9:
            raise InputError(f"a slot has {len(weights)} weights, 9 expected")
        for pixel, weight in enumerate(weights):
            sign, bits = coefficient_bits(weight)
            listed.append((moment, "weight", pixel, sum(bit << index for index, bit in enumerate(bits))))
            listed.append((moment, "sign", pixel, sign))

    listed.append((kernel_stimulus.frame_start_ns(len(frames)) + kernel_stimulus.CLOCK_NS, "stop", 0, 0))
    return sorted(listed, key=lambda event: event[0])


def measure(table, frame_count):
    """Signals and held outputs of every frame after the dark one. Signals
    are the storage nodes at the dark frame's shutter fall less the same
    nodes at the frame's own, outputs the held value less the zero level."""
    time, shutter, sample, held = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    memories = table[:, 4:13]
    closes = kernel_error.falling_edges(time, shutter)
    if len(closes) != frame_count:
        raise InputError(f"{len(closes)} shutter falling edges, {frame_count} frames expected")
    strobes = kernel_error.falling_edges(time, sample)
    if len(strobes) != frame_count * SLOTS:
        raise InputError(f"{len(strobes)} sample strobes, {frame_count * SLOTS} expected")

    stored = [[kernel_error.value_at(time, memories[:, pixel], moment) for pixel in range(9)] for moment in closes]
    measured = []
    for index in range(1, frame_count):
        signals = [stored[0][pixel] - stored[index][pixel] for pixel in range(9)]
        outputs = [kernel_error.value_at(time, held, strobes[index * SLOTS + slot] - kernel_error.HOLD_READ_S)
                   - ZERO_LEVEL_V for slot in range(SLOTS)]
        measured.append({"signals": signals, "outputs": outputs})
    return measured


def run_frames(params, frames, seed=1, noisy=False):
    """Signals and outputs of frames, run FRAMES_PER_RUN at a time behind a
    dark frame of their own."""
    measured = []
    for first in range(0, len(frames), FRAMES_PER_RUN):
        chunk = frames[first:first + FRAMES_PER_RUN]
        dark = {"exposure": [0.0] * 9, "weights": chunk[0]["weights"]}
        with tempfile.TemporaryDirectory(prefix="model_records.") as folder:
            event_path = pathlib.Path(folder) / "events.txt"
            table_path = pathlib.Path(folder) / "model.dat"
            model_kernel.write_events(event_path, events([dark] + chunk))
            model_kernel.run_model(params, event_path, table_path, seed, noisy)
            table = tables.read_table(table_path, kernel_error.COLUMNS)
        measured += measure(table, len(chunk) + 1)
    return measured


def kernel_windows(params, found, seed=1, noisy=False, runner=None):
    """Per kernel, each window's output, exact value and error in volts."""
    frames = [{"exposure": exposure, "weights": [list(KERNELS[name]) for name in ORDER]} for _, exposure in found]
    measured = (runner or run_frames)(params, frames, seed, noisy)
    result = {name: [] for name in ORDER}
    for (window, _), entry in zip(found, measured):
        for slot, name in enumerate(ORDER):
            exact = ideal_output(KERNELS[name], entry["signals"])
            output = entry["outputs"][slot]
            result[name].append({"window": window, "output": output, "exact": exact, "error": output - exact})
    return result


# ---- images ------------------------------------------------------------------------

def image_task(task):
    params, path = task
    return kernel_windows(params, windows(read_image(path)))


def record_images(corners, paths, out, jobs):
    images = {pathlib.Path(path).stem: read_image(path) for path in paths}
    tasks = [(corner, params, path) for corner, params in corners for path in paths]
    computed = parallel(image_task, [(params, path) for _, params, path in tasks], jobs)
    results = {}
    with open(out / "errors.csv", "w") as errors, open(out / "windows.csv", "w") as listing:
        errors.write("corner,image,kernel,rms_pct,worst_mv\n")
        listing.write("corner,image,kernel,row,column,output_v,exact_v,error_mv\n")
        for (corner, _, path), result in zip(tasks, computed):
            name = pathlib.Path(path).stem
            results[corner, name] = (images[name], result)
            for kernel in ORDER:
                entries = result[kernel]
                percent = rms_percent([entry["error"] for entry in entries])
                worst = largest((entry["window"], entry["error"]) for entry in entries)[1]
                print(f"{corner:<10s} {name:<10s} {kernel:<8s} rms_pct = {percent:7.4f}  worst_mv = {1000 * worst:8.3f}")
                errors.write(f"{corner},{name},{kernel},{percent:.4f},{1000 * worst:.3f}\n")
                for entry in entries:
                    row, column = entry["window"]
                    listing.write(f"{corner},{name},{kernel},{row},{column},{entry['output']:.6f},"
                                  f"{entry['exact']:.6f},{1000 * entry['error']:.3f}\n")
    return results


def plot_images(results, corner, name, png):
    pyplot = plotting()
    image, result = results[corner, name]
    rows, columns = len(image), len(image[0])
    figure, axes = pyplot.subplots(3, 5, figsize=(10, 6.2))
    axes[0, 0].imshow(numpy.array(image), cmap="gray", vmin=0, vmax=1, interpolation="nearest")
    axes[0, 0].set_title(f"{name}, exposure")
    for axis in axes.flat:
        axis.set_xticks([])
        axis.set_yticks([])
    axes[1, 0].axis("off")
    axes[2, 0].axis("off")
    for column, kernel in enumerate(ORDER, 1):
        exact = output_map(result[kernel], rows, columns, "exact")
        output = output_map(result[kernel], rows, columns, "output")
        error = 1000 * (output - exact)
        limit = max(float(numpy.abs(exact).max()), 1e-3)
        axes[0, column].imshow(exact, cmap="RdBu_r", vmin=-limit, vmax=limit, interpolation="nearest")
        axes[0, column].set_title(f"{kernel}, exact")
        shown = axes[1, column].imshow(output, cmap="RdBu_r", vmin=-limit, vmax=limit, interpolation="nearest")
        axes[1, column].set_title(f"{kernel}, model")
        figure.colorbar(shown, ax=axes[1, column], fraction=0.046, pad=0.03)
        spread_mv = max(float(numpy.abs(error).max()), 0.1)
        shown = axes[2, column].imshow(error, cmap="PuOr_r", vmin=-spread_mv, vmax=spread_mv, interpolation="nearest")
        axes[2, column].set_title("model less exact (mV)")
        figure.colorbar(shown, ax=axes[2, column], fraction=0.046, pad=0.03)
    figure.suptitle(f"Model at {corner}: outputs in V above the zero level")
    figure.tight_layout()
    figure.savefig(png, dpi=72)


# ---- transfer ----------------------------------------------------------------------

def transfer_frames():
    """Eight frames an exposure step, their slots carrying every weight on
    the centre input with the other eight dark and at weight zero."""
    weights = list(WEIGHTS)
    weights += [None] * (-len(weights) % SLOTS)
    frames = []
    for step in range(TRANSFER_STEPS):
        exposure = [0.0] * 9
        exposure[CENTRE] = step * TRANSFER_STEP
        for first in range(0, len(weights), SLOTS):
            listed = weights[first:first + SLOTS]
            vectors = [[weight if pixel == CENTRE and weight is not None else 0 for pixel in range(9)]
                       for weight in listed]
            frames.append({"exposure": exposure, "weights": vectors, "listed": listed})
    return frames


def transfer_points(frames, measured):
    points = []
    for frame, entry in zip(frames, measured):
        x = entry["signals"][CENTRE]
        for slot, weight in enumerate(frame["listed"]):
            if weight is None:
                continue
            exact = weight * x / WEIGHT_SCALE
            output = entry["outputs"][slot]
            points.append({"weight": weight, "x": x, "output": output, "exact": exact, "error": output - exact})
    return points


def worst_per_weight(points, x_limit=None):
    """Per weight, the (x, error) of largest absolute error, within x_limit if given."""
    worst = {}
    for weight in sorted({point["weight"] for point in points}):
        chosen = [(point["x"], point["error"]) for point in points
                  if point["weight"] == weight and (x_limit is None or point["x"] <= x_limit)]
        worst[weight] = largest(chosen)
    return worst


def transfer_task(task):
    params, first = task
    frames = transfer_frames()[first:first + FRAMES_PER_RUN]
    return transfer_points(frames, run_frames(params, frames))


def record_transfer(corners, out, jobs):
    starts = range(0, len(transfer_frames()), FRAMES_PER_RUN)
    tasks = [(corner, params, first) for corner, params in corners for first in starts]
    computed = parallel(transfer_task, [(params, first) for _, params, first in tasks], jobs)
    results = {corner: [] for corner, _ in corners}
    for (corner, _, _), points in zip(tasks, computed):
        results[corner] += points
    with open(out / "transfer.csv", "w") as listing, open(out / "worst.csv", "w") as summary:
        listing.write("corner,weight,x_v,output_v,exact_v,error_mv\n")
        summary.write("corner,weight,worst_in_range_mv,at_x_v,worst_overall_mv,at_x_overall_v\n")
        for corner, points in results.items():
            for point in points:
                listing.write(f"{corner},{point['weight']},{point['x']:.6f},{point['output']:.6f},"
                              f"{point['exact']:.6f},{1000 * point['error']:.3f}\n")
            inside = worst_per_weight(points, SIGNAL_RANGE_V)
            overall = worst_per_weight(points)
            for weight in inside:
                summary.write(f"{corner},{weight},{1000 * inside[weight][1]:.3f},{inside[weight][0]:.4f},"
                              f"{1000 * overall[weight][1]:.3f},{overall[weight][0]:.4f}\n")
            largest_x = max(point["x"] for point in points)
            weight, (x, error) = max(inside.items(), key=lambda item: abs(item[1][1]))
            print(f"{corner:<10s} x up to {largest_x:.3f} V, worst within {SIGNAL_RANGE_V} V: "
                  f"{1000 * error:.3f} mV at weight {weight}, x = {x:.3f} V")
            for weight in WEIGHTS:
                print(f"{corner:<10s} weight {weight:+3d}  worst_in_range_mv = {1000 * inside[weight][1]:8.3f}"
                      f"  worst_overall_mv = {1000 * overall[weight][1]:8.3f}")
    return results


def plot_transfer(results, png):
    pyplot = plotting()
    figure, axes = pyplot.subplots(1, len(results) + 1, figsize=(3.6 * (len(results) + 1), 3.4), squeeze=False)
    inside = [1000 * point["error"] for points in results.values() for point in points if point["x"] <= SIGNAL_RANGE_V]
    margin = 0.15 * (max(inside) - min(inside))
    for axis, (corner, points) in zip(axes[0], results.items()):
        for weight in PLOTTED_WEIGHTS:
            chosen = sorted((point["x"], 1000 * point["error"]) for point in points if point["weight"] == weight)
            axis.plot([x for x, _ in chosen], [error for _, error in chosen], label=f"w = {weight:+d}")
        axis.axvline(SIGNAL_RANGE_V, color="grey", linestyle=":")
        axis.set_ylim(min(inside) - margin, max(inside) + margin)
        axis.set_title(corner)
        axis.set_xlabel("x (V)")
        axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("output less w x / 8 (mV)")
    axes[0, 0].legend(fontsize=7)
    summary = axes[0, -1]
    for corner, points in results.items():
        worst = worst_per_weight(points, SIGNAL_RANGE_V)
        summary.plot(list(worst), [1000 * error for _, error in worst.values()], marker=".", label=corner)
    summary.set_title(f"worst for x up to {SIGNAL_RANGE_V} V")
    summary.set_xlabel("weight")
    summary.grid(alpha=0.3)
    summary.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


# ---- noise -------------------------------------------------------------------------

def noise_task(task):
    params, found, seed = task
    return kernel_windows(params, found, seed=seed, noisy=True)


def record_noise(corners, patch, seeds, out, jobs):
    found = kernel_stimulus.frames(kernel_stimulus.read_patch(patch))[1:]
    found = [(tuple(frame["window"]), frame["exposure"]) for frame in found]
    tasks = [(corner, params, seed) for corner, params in corners for seed in range(1, seeds + 1)]
    computed = parallel(noise_task, [(params, found, seed) for _, params, seed in tasks], jobs)
    results = {corner: {name: [] for name in ORDER} for corner, _ in corners}
    rms = {corner: {name: [] for name in ORDER} for corner, _ in corners}
    with open(out / "seeds.csv", "w") as listing, open(out / "windows.csv", "w") as windows_file:
        listing.write("corner,seed,kernel,rms_pct\n")
        windows_file.write("corner,seed,kernel,row,column,error_mv\n")
        for (corner, _, seed), result in zip(tasks, computed):
            for name in ORDER:
                values = [entry["error"] for entry in result[name]]
                results[corner][name] += values
                rms[corner][name].append((seed, rms_percent(values)))
                listing.write(f"{corner},{seed},{name},{rms[corner][name][-1][1]:.4f}\n")
                for entry in result[name]:
                    row, column = entry["window"]
                    windows_file.write(f"{corner},{seed},{name},{row},{column},{1000 * entry['error']:.3f}\n")
    with open(out / "summary.csv", "w") as summary:
        summary.write("corner,kernel,mean_mv,sigma_mv,mean_rms_pct,largest_rms_pct,largest_seed\n")
        for corner, errors in results.items():
            for name in ORDER:
                mean, sigma = spread(errors[name])
                seed, worst = largest(rms[corner][name])
                typical = float(numpy.mean([value for _, value in rms[corner][name]]))
                print(f"{corner:<10s} {name:<8s} mean_mv = {1000 * mean:7.3f}  sigma_mv = {1000 * sigma:6.3f}"
                      f"  mean_rms_pct = {typical:6.3f}  largest_rms_pct = {worst:6.3f} (seed {seed})")
                summary.write(f"{corner},{name},{1000 * mean:.3f},{1000 * sigma:.3f},{typical:.4f},{worst:.4f},{seed}\n")
    with open(out / "histogram.csv", "w") as handle:
        handle.write("corner,kernel,low_mv,high_mv,count\n")
        for corner, errors in results.items():
            for name in ORDER:
                for low, high, count in histogram([1000 * value for value in errors[name]], HISTOGRAM_BIN_MV):
                    handle.write(f"{corner},{name},{low:.2f},{high:.2f},{count}\n")
    return results


def plot_noise(results, png):
    pyplot = plotting()
    figure, axes = pyplot.subplots(2, 2, figsize=(8, 5.6))
    for axis, name in zip(axes.flat, ORDER):
        for corner, errors in results.items():
            values = [1000 * value for value in errors[name]]
            edges = [low for low, _, _ in histogram(values, HISTOGRAM_BIN_MV)]
            edges.append(edges[-1] + HISTOGRAM_BIN_MV)
            axis.hist(values, bins=edges, histtype="step", label=corner)
        axis.set_title(name)
        axis.set_xlabel("window error (mV)")
        axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("windows")
    axes[1, 0].set_ylabel("windows")
    axes[0, 1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=72)


# ---- CDS mode ----------------------------------------------------------------------

def cds_frame_entry_ns(index):
    """Clock edge at which the sequencer enters reset in CDS frame index,
    the frames running back to back from the kernel stimulus's first."""
    return kernel_stimulus.FIRST_EDGE_NS + index * frame_clocks(integration_clocks(CDS_T_INT), SLOTS, cds=True) * CLOCK_NS


def cds_frame_edges(index):
    return frame_edges(cds_frame_entry_ns(index), integration_clocks(CDS_T_INT), SLOTS, cds=True)


def cds_full_current_a():
    edges = cds_frame_edges(0)
    return kernel_stimulus.full_swing_na(edges["shutter_close"] - edges["reset_read"]["shutter_close"]) * 1e-9


def cds_events(frames):
    """Timed events of CDS frames, each with nine exposures and one weight
    vector a slot, used by the slot of the reset read and the slot of the
    signal read alike."""
    listed = [(0.0, "t_int", 0, CDS_T_INT), (0.0, "n_slots", 0, SLOTS - 1), (0.0, "cds", 0, 1),
              (kernel_stimulus.RESET_RELEASE_NS, "rst_n", 0, 1), (kernel_stimulus.START_NS, "start", 0, 1)]

    full = cds_full_current_a()
    changes = [(0.0, frames[0]["weights"][0] if frames else [0] * 9)]
    for index, frame in enumerate(frames):
        if len(frame["exposure"]) != 9 or len(frame["weights"]) != SLOTS:
            raise InputError(f"frame {index} needs 9 exposures and {SLOTS} weight vectors")
        edges = cds_frame_edges(index)
        moment = cds_frame_entry_ns(index) + CLOCK_NS + model_kernel.PHOTOCURRENT_DELAY_NS
        for pixel, exposure in enumerate(frame["exposure"]):
            listed.append((moment, "photocurrent", pixel, exposure * full))

        # the next slot's weights in clock 9 of each slot
        following = frames[index + 1]["weights"][0] if index + 1 < len(frames) else frame["weights"][0]
        for read, next_first in ((edges["reset_read"], frame["weights"][0]), (edges, following)):
            for slot in range(SLOTS):
                weights = frame["weights"][slot + 1] if slot + 1 < SLOTS else next_first
                changes.append((read["slots"][slot]["coefficient_change"], weights))

    for moment, weights in changes:
        if len(weights) != 9:
            raise InputError(f"a slot has {len(weights)} weights, 9 expected")
        for pixel, weight in enumerate(weights):
            sign, bits = coefficient_bits(weight)
            listed.append((moment, "weight", pixel, sum(bit << index for index, bit in enumerate(bits))))
            listed.append((moment, "sign", pixel, sign))

    listed.append((cds_frame_entry_ns(len(frames)) + 2 * CLOCK_NS, "stop", 0, 0))
    return sorted(listed, key=lambda event: event[0])


def run_cds_frames(params, frames, seed=CDS_SEED, noisy=True):
    """Signals and CDS results of frames, FRAMES_PER_RUN at a time."""
    measured = []
    for first in range(0, len(frames), FRAMES_PER_RUN):
        chunk = frames[first:first + FRAMES_PER_RUN]
        with tempfile.TemporaryDirectory(prefix="model_records.") as folder:
            event_path = pathlib.Path(folder) / "events.txt"
            table_path = pathlib.Path(folder) / "model.dat"
            model_kernel.write_events(event_path, cds_events(chunk))
            model_kernel.run_model(params, event_path, table_path, seed, noisy, reset_read=True)
            table = tables.read_table(table_path, kernel_error.CDS_COLUMNS)
        measured += kernel_error.cds_reads(table, len(chunk), SLOTS)
    return measured


def cds_kernel_windows(params, found, seed=CDS_SEED, noisy=True):
    """Per kernel, each window's CDS result, exact value and error in volts."""
    return kernel_windows(params, found, seed, noisy, runner=run_cds_frames)


def cds_task(task):
    params, path, seed, mode = task
    found = windows(read_image(path))
    if mode == "cds":
        return cds_kernel_windows(params, found, seed)
    return kernel_windows(params, found, seed, noisy=True)


def record_cds(corners, paths, out, jobs, seed=CDS_SEED):
    """The images in the CDS mode, and beside them in the normal mode, on
    the noisy model at one seed."""
    tasks = [(corner, params, path, mode) for mode in CDS_MODES for corner, params in corners for path in paths]
    computed = parallel(cds_task, [(params, path, seed, mode) for _, params, path, mode in tasks], jobs)
    pooled = {(corner, mode, kernel): [] for mode in CDS_MODES for corner, _ in corners for kernel in ORDER}
    with open(out / "errors.csv", "w") as errors, open(out / "windows.csv", "w") as listing:
        errors.write("corner,mode,image,kernel,rms_pct,worst_mv\n")
        listing.write("corner,mode,image,kernel,row,column,output_v,exact_v,error_mv\n")
        for (corner, _, path, mode), result in zip(tasks, computed):
            name = pathlib.Path(path).stem
            for kernel in ORDER:
                entries = result[kernel]
                pooled[corner, mode, kernel] += entries
                percent = rms_percent([entry["error"] for entry in entries])
                worst = largest((entry["window"], entry["error"]) for entry in entries)[1]
                print(f"{corner:<10s} {mode:<7s} {name:<10s} {kernel:<8s} rms_pct = {percent:7.4f}  worst_mv = {1000 * worst:8.3f}")
                errors.write(f"{corner},{mode},{name},{kernel},{percent:.4f},{1000 * worst:.3f}\n")
                for entry in entries:
                    row, column = entry["window"]
                    listing.write(f"{corner},{mode},{name},{kernel},{row},{column},{entry['output']:.6f},"
                                  f"{entry['exact']:.6f},{1000 * entry['error']:.3f}\n")
    summary = {}
    with open(out / "summary.csv", "w") as handle:
        handle.write("corner,mode,kernel,windows,rms_pct,worst_mv\n")
        for (corner, mode, kernel), entries in pooled.items():
            percent = rms_percent([entry["error"] for entry in entries])
            worst = largest((entry["window"], entry["error"]) for entry in entries)[1]
            summary[corner, mode, kernel] = (percent, worst)
            print(f"{corner:<10s} {mode:<7s} all images {kernel:<8s} rms_pct = {percent:7.4f}  worst_mv = {1000 * worst:8.3f}"
                  f"  ({len(entries)} windows, seed {seed})")
            handle.write(f"{corner},{mode},{kernel},{len(entries)},{percent:.4f},{1000 * worst:.3f}\n")
    return summary


# ---- command line ------------------------------------------------------------------

def parallel(function, tasks, jobs):
    """function over tasks in order, on up to jobs processes."""
    if jobs <= 1:
        return [function(task) for task in tasks]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, tasks))


def plotting():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def corner_params(listed):
    corners = []
    for item in listed:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise InputError(f"--params {item}: CORNER=FILE expected")
        resolved = pathlib.Path(path).resolve()
        if not resolved.is_file():
            raise InputError(f"cannot read {path}")
        corners.append((corner, resolved))
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_records.py")
    parser.add_argument("record", choices=("images", "transfer", "noise", "cds"))
    parser.add_argument("images", nargs="*")
    parser.add_argument("--params", action="append", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--png")
    parser.add_argument("--plot", default="typ:disc", help="corner and image of the picture")
    parser.add_argument("--patch")
    parser.add_argument("--seeds", type=int, default=100)
    parser.add_argument("--seed", type=int, default=CDS_SEED)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_intermixed_args(argv)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        corners = corner_params(arguments.params)
        if arguments.record == "images":
            if not arguments.images:
                raise InputError("no image given")
            results = record_images(corners, arguments.images, out, arguments.jobs)
            if arguments.png:
                corner, _, name = arguments.plot.partition(":")
                if (corner, name) not in results:
                    raise InputError(f"--plot {arguments.plot}: no such corner and image")
                plot_images(results, corner, name, arguments.png)
        elif arguments.record == "cds":
            if not arguments.images:
                raise InputError("no image given")
            record_cds(corners, arguments.images, out, arguments.jobs, arguments.seed)
        elif arguments.record == "transfer":
            results = record_transfer(corners, out, arguments.jobs)
            if arguments.png:
                plot_transfer(results, arguments.png)
        else:
            if not arguments.patch or arguments.seeds < 2:
                raise InputError("the noise record needs --patch and at least 2 seeds")
            results = record_noise(corners, arguments.patch, arguments.seeds, out, arguments.jobs)
            if arguments.png:
                plot_noise(results, arguments.png)
    except (InputError, ValueError) as error:
        print(f"model_records.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
