#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_images.py  synthetic grey-level test images for the model
# ----------------------------------------------------------------------------
"""Writes the test images of the model's records, one exposure per pixel
with 1.0 = full swing, into a folder.

    make_images.py OUT_FOLDER
"""
import math
import pathlib
import sys

SIZE       = 16
SUBSAMPLES = 4
DARK       = 0.10
BRIGHT     = 0.90

# ---- shapes ------------------------------------------------------------------
# Each shape gives the brightness at a point in pixel units, (0, 0) being the
# top-left corner of the image. Edges are averaged over SUBSAMPLES^2 points a
# pixel, so that they fall between levels as a lens would render them.
DISC_RADIUS  = 5.0
EDGE_DEGREES = 30.0
BAR_PERIOD   = 4


def disc(x, y):
    centre = SIZE / 2
    return BRIGHT if math.hypot(x - centre, y - centre) <= DISC_RADIUS else DARK


def edge(x, y):
    angle = math.radians(EDGE_DEGREES)
    centre = SIZE / 2
    across = (x - centre) * math.cos(angle) + (y - centre) * math.sin(angle)
    return BRIGHT if across >= 0 else DARK


def gradient(x, y):
    return min(x + y, 2 * SIZE) / (2 * SIZE)


def bars(x, y):
    return BRIGHT if int(x) % BAR_PERIOD < BAR_PERIOD // 2 else DARK


SHAPES = {"disc": disc, "edge": edge, "gradient": gradient, "bars": bars}


def render(shape):
    rows = []
    for row in range(SIZE):
        values = []
        for column in range(SIZE):
            points = [shape(column + (i + 0.5) / SUBSAMPLES, row + (j + 0.5) / SUBSAMPLES)
                      for i in range(SUBSAMPLES) for j in range(SUBSAMPLES)]
            values.append(round(sum(points) / len(points), 3))
        rows.append(values)
    return rows


def write_image(path, name, rows):
    lines = [f"# make_images.py output, generated: {name}, exposure per pixel, 1.0 = full swing"]
    lines += [" ".join(f"{value:.3f}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, shape in SHAPES.items():
        write_image(folder / f"{name}.txt", name, render(shape))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
