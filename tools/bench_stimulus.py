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

CLOCK_NS = 25.0
ZERO = (0,) * 9
SINGLE_15 = (15, 0, 0, 0, 0, 0, 0, 0, 0)
SINGLE_MINUS_8 = (-8, 0, 0, 0, 0, 0, 0, 0, 0)

# ---- scenarios ------------------------------------------------------------------
# Each frame gives the exposure of the nine pixels and the weights of its
# slots. Settle holds column enable 1 us a slot with the converter tracking,
# and every kernel follows a slot of zero weights, so that each step selects
# its mirror copies afresh one clock before column enable rises. Offset
# strobes the converter 200 ns after column enable, as the sequencer does.
SCENARIOS = {
    "settle": {
        "slot_ns": 1000.0,
        "frames": [
            ([1.0] * 9, [ZERO, KERNELS["lowpass"]]),
            ([1.0] + [0.0] * 8, [ZERO, KERNELS["roberts"], ZERO, SINGLE_15, ZERO, SINGLE_MINUS_8]),
        ],
    },
    "offset": {
        "slot_ns": 9 * CLOCK_NS,
        "sample": True,
        "frames": [([0.0] * 9, [KERNELS["laplace"], KERNELS["lowpass"]])],
    },
}
POWER_WINDOW_NS = 1000.0
POWER_LEAD_NS = 3000.0
POWER_UP_NS = 1500.0


def frame_schedule(scenario):
    """Line, light and weight changes in ns for a sequence of frames, with the stop time."""
    lines = {name: [(0.0, level)] for name, level in
             (("rst_n", 0), ("shutter", 1), ("sink_en", 1), ("col_en", 0), ("sample", 0))}
    light = [[(0.0, 0.0)] for _ in range(9)]
    weights = [(0.0, ZERO)]
    start, slot_ns = POWER_UP_NS, scenario["slot_ns"]
    for exposure, slots in scenario["frames"]:
        for pixel in range(9):
            light[pixel].append((start + 10.0, exposure[pixel]))
        lines["rst_n"] += [(start, 0), (start + 12 * CLOCK_NS, 1)]
        lines["shutter"] += [(start, 1), (start + 30 * CLOCK_NS, 0)]
        lines["sink_en"] += [(start, 1), (start + 31 * CLOCK_NS, 0)]
        lines["col_en"] += [(start + 28 * CLOCK_NS, 1), (start + 31 * CLOCK_NS, 0)]
        slot_start = start + 32 * CLOCK_NS
        for kernel in slots:
            weights.append((slot_start - CLOCK_NS / 2, kernel))
            lines["col_en"] += [(slot_start, 1), (slot_start + slot_ns, 0)]
            if scenario.get("sample"):
                lines["sample"] += [(slot_start + slot_ns - CLOCK_NS, 1), (slot_start + slot_ns + CLOCK_NS, 0)]
            slot_start += slot_ns + CLOCK_NS
        start = slot_start + CLOCK_NS
    return lines, light, weights, start


def power_schedule():
    """Every block on, one test kernel a window, the pixels held at reset.

    The supply current still rises for more than 2 us after the ramp, so the
    first window starts at 3 us."""
    lines = {"rst_n": [(0.0, 0)], "shutter": [(0.0, 1)], "sink_en": [(0.0, 1)],
             "col_en": [(0.0, 1)], "sample": [(0.0, 0)]}
    light = [[(0.0, 0.0)] for _ in range(9)]
    weights = [(0.0, ZERO)] + [(POWER_LEAD_NS + POWER_WINDOW_NS * index, KERNELS[name]) for index, name in enumerate(ORDER)]
    return lines, light, weights, POWER_LEAD_NS + POWER_WINDOW_NS * len(ORDER)


def stimulus(name):
    lines, light, weights, stop = power_schedule() if name == "power" else frame_schedule(SCENARIOS[name])
    text = [f"* bench_stimulus.py output, generated: {name} lines, light and coefficients"]
    for line, points in lines.items():
        levels = [(time, "{vddd}" if level else "0") for time, level in points]
        text.append(f"v{line} {line}_drive 0 pwl({pwl(levels)})")
    for pixel in range(9):
        points = [(time, f"{value * full_swing_na(18 * CLOCK_NS):.4g}n" if value else "0") for time, value in light[pixel]]
        text.append(f"ipd{pixel} pd{pixel} 0 pwl({pwl(points)})")
    for pixel in range(9):
        signs = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[0] else "0") for time, kernel in weights]
        text.append(f"vs{pixel} s{pixel}_drive 0 pwl({pwl(signs)})")
        text.append(f"rs{pixel} s{pixel}_drive s{pixel} {COEFFICIENT_RESISTANCE}")
        for bit in range(4):
            bits = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[1][bit] else "0") for time, kernel in weights]
            text.append(f"vw{pixel}_{bit} w{pixel}_{bit}_drive 0 pwl({pwl(bits)})")
            text.append(f"rw{pixel}_{bit} w{pixel}_{bit}_drive w{pixel}_{bit} {COEFFICIENT_RESISTANCE}")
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
