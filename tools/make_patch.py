#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_patch.py  writes the synthetic 6x6 test patch
# ----------------------------------------------------------------------------
"""Exposure of each pixel of the kernel test patch, as a share of full swing.

    make_patch.py > tests/cases/patch.txt
"""
SATURATED = 1.6

# ---- features ----------------------------------------------------------------
# A full-white 3x3 block (the lowpass reaches full scale) with a vertical edge
# at its left side, a horizontal edge under the dark corner, a diagonal edge at
# the lower left, a gradient at the lower right and down the last column, and
# one pixel exposed past full well.
PATCH = [
    [0.00, 0.05, 1.00, 1.00, 1.00, 0.20],
    [0.00, 0.05, 1.00, 1.00, 1.00, 0.40],
    [0.05, 0.00, 1.00, 1.00, 1.00, 0.60],
    [0.90, 0.10, 0.10, 0.30, 0.50, 0.80],
    [0.90, 0.90, 0.10, 0.40, SATURATED, 0.90],
    [0.90, 0.90, 0.90, 0.50, 0.70, 1.00],
]


def main():
    print("# make_patch.py output, generated: exposure per pixel, 1.0 = full swing")
    for row in PATCH:
        print(" ".join(f"{value:.2f}" for value in row))


if __name__ == "__main__":
    main()
