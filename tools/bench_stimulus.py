#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_stimulus.py  lines, light and coefficients of whole-channel benches
# ----------------------------------------------------------------------------
"""Writes the PWL sources of the settle, offset and power benches.

    bench_stimulus.py settle|offset|power OUT_FOLDER

Lines come from sources through kit buffers in these benches, because they
need column enable held longer than the sequencer holds it (settle) or all
blocks on at once (power).
"""
import pathlib
import sys

from kernel_stimulus import COEFFICIENT_RESISTANCE, full_swing_na, pwl
from kernels import KERNELS, ORDER, coefficient_bits
from timing import CLOCK_NS, frame_edges, integration_clocks

ZERO = (0,) * 9
SINGLE_15 = (15, 0, 0, 0, 0, 0, 0, 0, 0)
SINGLE_MINUS_8 = (-8, 0, 0, 0, 0, 0, 0, 0, 0)

# ---- scenarios ------------------------------------------------------------------
# Each frame gives the exposure of the nine pixels and the weights of its
# slots. Settle holds column enable 1 us a slot with the converter tracking,
# and every kernel follows a slot of zero weights, so that each step selects
# its mirror copies afresh one clock before column enable rises. Offset runs
# the sequencer's own slots and strobes the converter as it does. It starts
# from the operating point with the supplies up, so its frame begins at once.
# Its frame is a CDS frame at the shortest setting with one Laplace slot in
# each read. Every line edge costs about 60 time points against 5 for a quiet
# clock, so the Laplace weights are set from the start and the run stops at
# the last strobe's fall, which keeps the 53-clock CDS frame from costing more
# than the 57-clock frame of two slots before it.
SCENARIOS = {
    "settle": {
        "power_up_ns": 1500.0,
        "slot_ns": 1000.0,
        "frames": [
            ([1.0] * 9, [ZERO, KERNELS["lowpass"]]),
            ([1.0] + [0.0] * 8, [ZERO, KERNELS["roberts"], ZERO, SINGLE_15, ZERO, SINGLE_MINUS_8]),
        ],
    },
    "offset": {
        "power_up_ns": 100.0,
        "t_int": 0,
        "cds": True,
        "kernel_at_start": KERNELS["laplace"],
        "frames": [([0.0] * 9, [KERNELS["laplace"]])],
    },
}
T_INT = 4
INTEGRATION_CLOCKS = integration_clocks(T_INT)
POWER_ENABLE_NS = 1500.0
POWER_LEAD_NS = 3000.0
POWER_WINDOW_NS = 1000.0
POWER_AVERAGE_NS = 500.0
HOLD_READ_NS = 2.0


def exposure_ns(edges, cds=False):
    """Light-collecting time of a frame: reset release (or, in the CDS mode,
    the reset read's shutter fall) to the signal read's shutter fall."""
    start = edges["reset_read"]["shutter_close"] if cds else edges["reset_release"]
    return edges["shutter_close"] - start


def read_slots(lines, weights, reads, read, kernels):
    """Column enable, strobes, coefficients and held-output reads of one read."""
    for kernel, slot in zip(kernels, read["slots"]):
        weights.append((slot["col_en_rise"] - CLOCK_NS / 2, kernel))
        lines["col_en"] += [(slot["col_en_rise"], 1), (slot["col_en_fall"], 0)]
        lines["sample"] += [(slot["sample_rise"], 1), (slot["sample_fall"], 0)]
        reads.append(slot["sample_fall"] - HOLD_READ_NS)


def frame_schedule(scenario):
    """Line, light and weight changes in ns for a sequence of frames, the
    converter's read times and the stop time.

    The sequencer's own slots are used unless the scenario gives slot_ns, the
    time column enable is held high in each slot. A CDS scenario reads every
    frame's reset levels first, with the same kernels, and the reads stay in
    time order."""
    cds = scenario.get("cds", False)
    if cds and "slot_ns" in scenario:
        raise ValueError("a CDS frame runs the sequencer's own slots")
    integration = integration_clocks(scenario.get("t_int", T_INT))
    lines = {name: [(0.0, level)] for name, level in
             (("rst_n", 0), ("shutter", 1), ("sink_en", 1), ("col_en", 0), ("sample", 0))}
    light = [[(0.0, 0.0)] for _ in range(9)]
    weights = [(0.0, scenario.get("kernel_at_start", ZERO))]
    reads = []
    entry = scenario["power_up_ns"] + CLOCK_NS
    for exposure, slots in scenario["frames"]:
        edges = frame_edges(entry, integration, len(slots), cds)
        full_white = full_swing_na(exposure_ns(edges, cds))
        for pixel in range(9):
            light[pixel].append((entry + CLOCK_NS + 10.0, exposure[pixel] * full_white))
        lines["rst_n"] += [(entry + CLOCK_NS, 0), (edges["reset_release"], 1)]
        lines["shutter"] += [(entry + CLOCK_NS, 1)]
        lines["sink_en"] += [(entry + CLOCK_NS, 1)]

        # reset read and reopening
        if cds:
            first = edges["reset_read"]
            lines["shutter"] += [(first["shutter_close"], 0), (edges["reopen"], 1)]
            lines["sink_en"] += [(first["sink_off"], 0), (edges["reopen"], 1)]
            lines["col_en"] += [(first["freeze"], 1), (first["sink_off"], 0)]
            read_slots(lines, weights, reads, first, slots)

        # signal read
        lines["shutter"] += [(edges["shutter_close"], 0)]
        lines["sink_en"] += [(edges["sink_off"], 0)]
        lines["col_en"] += [(edges["freeze"], 1), (edges["sink_off"], 0)]
        if "slot_ns" in scenario:
            slot_start = edges["slots"][0]["col_en_rise"]
            for kernel in slots:
                weights.append((slot_start - CLOCK_NS / 2, kernel))
                lines["col_en"] += [(slot_start, 1), (slot_start + scenario["slot_ns"], 0)]
                slot_start += scenario["slot_ns"] + CLOCK_NS
            entry = slot_start
            stop = entry + CLOCK_NS
        else:
            read_slots(lines, weights, reads, edges, slots)
            entry = edges["end"]
            stop = entry
    return lines, light, weights, reads, stop


def power_schedule():
    """Every block on, one test kernel a window, then a window of integration.

    The kernel windows hold the pixels at reset with every line on, which the
    sequencer never does, so they bound the supply current. Column enable
    rises only once the bias lines are up, because every transconductor
    samples its held tail line while column enable is low. The last window
    releases reset and turns column enable off, as in an exposure. The supply
    current still rises for more than 2 us after the ramp, so the first window
    starts at 3 us."""
    lines = {"rst_n": [(0.0, 0)], "shutter": [(0.0, 1)], "sink_en": [(0.0, 1)],
             "col_en": [(0.0, 0), (POWER_ENABLE_NS, 1)], "sample": [(0.0, 0)]}
    light = [[(0.0, 0.0)] for _ in range(9)]
    starts = [POWER_LEAD_NS + POWER_WINDOW_NS * index for index in range(len(ORDER) + 1)]
    weights = [(0.0, ZERO)] + [(start, KERNELS[name]) for start, name in zip(starts, ORDER)]
    lines["rst_n"].append((starts[-1], 1))
    lines["col_en"].append((starts[-1], 0))
    reads = [(start + POWER_WINDOW_NS - POWER_AVERAGE_NS, start + POWER_WINDOW_NS) for start in starts]
    return lines, light, weights, reads, starts[-1] + POWER_WINDOW_NS


def stimulus(name):
    lines, light, weights, reads, stop = power_schedule() if name == "power" else frame_schedule(SCENARIOS[name])
    text = [f"* bench_stimulus.py output, generated: {name} lines, light and coefficients"]
    for line, points in lines.items():
        levels = [(time, "{vddd}" if level else "0") for time, level in points]
        text.append(f"v{line} {line}_drive 0 pwl({pwl(levels)})")
    for pixel in range(9):
        points = [(time, f"{current:.4g}n" if current else "0") for time, current in light[pixel]]
        text.append(f"ipd{pixel} pd{pixel} 0 pwl({pwl(points)})")
    for pixel in range(9):
        signs = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[0] else "0") for time, kernel in weights]
        text.append(f"vs{pixel} s{pixel}_drive 0 pwl({pwl(signs)})")
        text.append(f"rs{pixel} s{pixel}_drive s{pixel} {COEFFICIENT_RESISTANCE}")
        for bit in range(4):
            bits = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[1][bit] else "0") for time, kernel in weights]
            text.append(f"vw{pixel}_{bit} w{pixel}_{bit}_drive 0 pwl({pwl(bits)})")
            text.append(f"rw{pixel}_{bit} w{pixel}_{bit}_drive w{pixel}_{bit} {COEFFICIENT_RESISTANCE}")
    if name == "power":
        for index, (start, stop_average) in enumerate(reads):
            text.append(f".csparam power_from_{index} = {start * 1e-9:.7e}")
            text.append(f".csparam power_to_{index} = {stop_average * 1e-9:.7e}")
        text.append(f".csparam power_windows = {len(reads)}")
    else:
        for index, time in enumerate(reads):
            text.append(f".csparam {name}_read_{index} = {time * 1e-9:.7e}")
    text.append(f".param {name}_stop = {stop * 1e-9:.6g}")
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 3 or argv[1] not in (*SCENARIOS, "power"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
