#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle_stimulus.py  lines, light and coefficients of the settle bench
# ----------------------------------------------------------------------------
"""Writes the PWL sources of the settle bench.

    settle_stimulus.py OUT_FOLDER

Two frames: all nine pixels at full swing, then pixel 0 alone. Each slot
holds column enable for 1 us so that the final value is known, and every
kernel follows a slot of zero weights, so that each step also selects its
mirror copies afresh one clock before column enable rises.
"""
import pathlib
import sys

from kernel_stimulus import COEFFICIENT_RESISTANCE, FULL_SWING_NA, pwl
from kernels import KERNELS, coefficient_bits

CLOCK_NS = 25.0
SLOT_NS = 1000.0
ZERO = (0,) * 9
SINGLE_15 = (15, 0, 0, 0, 0, 0, 0, 0, 0)
SINGLE_MINUS_8 = (-8, 0, 0, 0, 0, 0, 0, 0, 0)

# Each frame: the exposure of the nine pixels and the weights of its slots.
FRAMES = [
    ([1.0] * 9, [ZERO, KERNELS["lowpass"]]),
    ([1.0] + [0.0] * 8, [ZERO, KERNELS["roberts"], ZERO, SINGLE_15, ZERO, SINGLE_MINUS_8]),
]


def schedule():
    """Line, light and weight changes in ns, with the stop time."""
    lines = {name: [(0.0, level)] for name, level in (("rst_n", 0), ("shutter", 1), ("sink_en", 1), ("col_en", 0))}
    light = [[(0.0, 0.0)] for _ in range(9)]
    weights = [(0.0, ZERO)]
    start = 0.0
    for exposure, slots in FRAMES:
        for pixel in range(9):
            light[pixel].append((start + 10.0, exposure[pixel]))
        weights.append((start + 10.0, ZERO))
        lines["rst_n"] += [(start, 0), (start + 12 * CLOCK_NS, 1)]
        lines["shutter"] += [(start, 1), (start + 30 * CLOCK_NS, 0)]
        lines["sink_en"] += [(start, 1), (start + 31 * CLOCK_NS, 0)]
        lines["col_en"] += [(start + 28 * CLOCK_NS, 1), (start + 31 * CLOCK_NS, 0)]
        slot_start = start + 32 * CLOCK_NS
        for kernel in slots:
            weights.append((slot_start - CLOCK_NS / 2, kernel))
            lines["col_en"] += [(slot_start, 1), (slot_start + SLOT_NS, 0)]
            slot_start += SLOT_NS + CLOCK_NS
        start = slot_start + CLOCK_NS
    return lines, light, weights, start


def stimulus():
    lines, light, weights, stop = schedule()
    text = ["* settle_stimulus.py output, generated: lines, light and coefficients"]
    for name, points in lines.items():
        levels = [(time, "{vddd}" if level else "0") for time, level in points]
        text.append(f"v{name} {name}_drive 0 pwl({pwl(levels)})")
    for pixel in range(9):
        points = [(time, f"{value * FULL_SWING_NA:.4g}n" if value else "0") for time, value in light[pixel]]
        text.append(f"ipd{pixel} pd{pixel} 0 pwl({pwl(points)})")
    for pixel in range(9):
        signs = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[0] else "0") for time, kernel in weights]
        text.append(f"vs{pixel} s{pixel}_drive 0 pwl({pwl(signs)})")
        text.append(f"rs{pixel} s{pixel}_drive s{pixel} {COEFFICIENT_RESISTANCE}")
        for bit in range(4):
            bits = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[1][bit] else "0") for time, kernel in weights]
            text.append(f"vw{pixel}_{bit} w{pixel}_{bit}_drive 0 pwl({pwl(bits)})")
            text.append(f"rw{pixel}_{bit} w{pixel}_{bit}_drive w{pixel}_{bit} {COEFFICIENT_RESISTANCE}")
    text.append(f".param settle_stop = {stop * 1e-9:.6g}")
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
