#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lef_pins.py  pin access and pin tables of a LEF abstract
# ----------------------------------------------------------------------------
"""Reads the one macro of a LEF abstract and checks that every pin can be
reached: some part of it at least LANDING um square must lie clear of every
other shape on its own layer and on the layer above. Every shape must lie
inside the footprint that ORIGIN and SIZE give. Without --describe it
prints one line a pin; with it, the block's size and an RST pin table.

    lef_pins.py BLOCK.lef [--describe BLOCK.pins] [--landing 0.29]

The description file has one pin a line: name, direction, then the function.
Exits 1 on a missing or garbled file, a shape past the footprint, a pin
without access, or a pin that
the LEF and the description do not both hold.
"""
import argparse
import itertools
import sys

# Metal stack of the kit, bottom up
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Via of 0.19 um with 0.05 um of metal beyond it at both ends
LANDING = 0.29

EPSILON = 1e-6


class LefError(Exception):
    pass


# ---- reading -------------------------------------------------------------------
def tokens(text):
    words = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        words.extend(line.replace(";", " ; ").split())
    return words


def number(word):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"not a number: {word!r}")


def statement(words, index):
    """The words up to the next ';' and the index after it."""
    end = index
    while end < len(words) and words[end] != ";":
        end += 1
    if end == len(words):
        raise LefError(f"statement {' '.join(words[index:index + 4])!r} has no ';'")
    return words[index:end], end + 1


def shapes(words, index, closing):
    """LAYER and RECT statements up to END, as (layer, rect) pairs."""
    found = []
    layer = None
    while index < len(words) and words[index] != "END":
        body, index = statement(words, index)
        if body[0] == "LAYER":
            if len(body) < 2:
                raise LefError(f"LAYER without a name in {closing}")
            layer = body[1]
        elif body[0] == "RECT":
            values = [number(word) for word in body[1:] if word != "MASK"]
            if len(values) != 4 or layer is None:
                raise LefError(f"bad RECT {' '.join(body)!r} in {closing}")
            x1, y1, x2, y2 = values
            found.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        else:
            raise LefError(f"unexpected {body[0]!r} in {closing}")
    if index == len(words):
        raise LefError(f"{closing} has no END")
    return found, index + 1


def parse(text):
    """The macro of a LEF text as a dictionary: name, origin, size, pins, obstructions."""
    words = tokens(text)
    macros = [index for index, word in enumerate(words) if word == "MACRO"]
    if len(macros) != 1:
        raise LefError(f"expected one MACRO, found {len(macros)}")
    index = macros[0]
    if index + 1 >= len(words):
        raise LefError("MACRO without a name")
    macro = {"name": words[index + 1], "origin": None, "size": None, "class": None,
             "pins": {}, "obstructions": []}
    index += 2
    while True:
        if index >= len(words):
            raise LefError(f"MACRO {macro['name']} has no END")
        word = words[index]
        if word == "END":
            if index + 1 >= len(words) or words[index + 1] != macro["name"]:
                raise LefError(f"MACRO {macro['name']} ends badly")
            break
        if word == "PIN":
            index = pin(words, index, macro)
        elif word == "OBS":
            found, index = shapes(words, index + 1, "OBS")
            macro["obstructions"].extend(found)
        else:
            body, index = statement(words, index)
            if body[0] == "ORIGIN":
                macro["origin"] = tuple(number(word) for word in body[1:3])
            elif body[0] == "SIZE":
                if len(body) != 4 or body[2] != "BY":
                    raise LefError(f"bad SIZE {' '.join(body)!r}")
                macro["size"] = (number(body[1]), number(body[3]))
            elif body[0] == "CLASS":
                macro["class"] = " ".join(body[1:])
    if macro["size"] is None or macro["origin"] is None:
        raise LefError(f"MACRO {macro['name']} has no SIZE or ORIGIN")
    if not macro["pins"]:
        raise LefError(f"MACRO {macro['name']} has no pins")
    outside(macro)
    return macro


def outside(macro):
    """Fails when a pin or an obstruction reaches past the footprint that
    ORIGIN and SIZE give, (-x0, -y0) to (width - x0, height - y0)."""
    x0, y0 = macro["origin"]
    width, height = macro["size"]
    left, bottom, right, top = -x0, -y0, width - x0, height - y0
    found = [(layer, rect) for entry in macro["pins"].values() for layer, rect in entry["shapes"]]
    found += macro["obstructions"]
    for layer, (x1, y1, x2, y2) in found:
        if x1 < left - EPSILON or y1 < bottom - EPSILON or x2 > right + EPSILON or y2 > top + EPSILON:
            raise LefError(f"{layer} shape {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} lies past the footprint "
                           f"{left:.3f} {bottom:.3f} {right:.3f} {top:.3f}")


def pin(words, index, macro):
    name = words[index + 1] if index + 1 < len(words) else None
    if name is None or name in macro["pins"]:
        raise LefError(f"PIN without a name or twice: {name!r}")
    entry = {"direction": None, "use": None, "shapes": []}
    index += 2
    while True:
        if index >= len(words):
            raise LefError(f"PIN {name} has no END")
        if words[index] == "END":
            if index + 1 >= len(words) or words[index + 1] != name:
                raise LefError(f"PIN {name} ends badly")
            index += 2
            break
        if words[index] == "PORT":
            found, index = shapes(words, index + 1, f"PIN {name}")
            entry["shapes"].extend(found)
            continue
        body, index = statement(words, index)
        if body[0] == "DIRECTION":
            entry["direction"] = body[1].lower()
        elif body[0] == "USE":
            entry["use"] = body[1].lower()
    if not entry["shapes"]:
        raise LefError(f"PIN {name} has no shapes")
    macro["pins"][name] = entry
    return index


# ---- access ----------------------------------------------------------------------
def overlaps(a, b):
    return a[0] < b[2] - EPSILON and b[0] < a[2] - EPSILON and a[1] < b[3] - EPSILON and b[1] < a[3] - EPSILON


def landing(rect, blockers, side):
    """The lower-left corner of a clear side x side square in rect, or None.

    A square that fits can be slid left and down until it meets the edge of
    rect or of a blocker, so only those positions are tried.
    """
    x1, y1, x2, y2 = rect
    near = [blocker for blocker in blockers if overlaps(blocker, rect)]
    xs = {x1} | {blocker[2] for blocker in near}
    ys = {y1} | {blocker[3] for blocker in near}
    for x, y in itertools.product(sorted(xs), sorted(ys)):
        square = (x, y, x + side, y + side)
        if x < x1 - EPSILON or y < y1 - EPSILON or square[2] > x2 + EPSILON or square[3] > y2 + EPSILON:
            continue
        if not any(overlaps(square, blocker) for blocker in near):
            return (x, y)
    return None


def access(macro, name, side=LANDING):
    """The layer from which the pin can be reached, or None."""
    own = macro["pins"][name]["shapes"]
    others = list(macro["obstructions"])
    for other, entry in macro["pins"].items():
        if other != name:
            others.extend(entry["shapes"])
    for layer, rect in own:
        if layer not in LAYERS:
            raise LefError(f"pin {name} on {layer}, which is no metal of the kit")
        level = LAYERS.index(layer)
        same = [shape for shape_layer, shape in others if shape_layer == layer]
        if level + 1 == len(LAYERS):
            if landing(rect, same, side):
                return layer
            continue
        above = LAYERS[level + 1]
        blockers = same + [shape for shape_layer, shape in others if shape_layer == above]
        if landing(rect, blockers, side):
            return above
    return None


# ---- output ----------------------------------------------------------------------
def describe(text):
    """Direction and function of each pin from a description file."""
    pins = {}
    for number_, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split(None, 2)
        if len(words) < 3:
            raise LefError(f"description line {number_} needs a name, a direction and a function")
        if words[0] in pins:
            raise LefError(f"pin {words[0]} described twice")
        pins[words[0]] = (words[1], words[2])
    if not pins:
        raise LefError("the description holds no pins")
    return pins


def rectangle(macro, name):
    """The pin's first shape, from the lower-left corner of the block."""
    _, (x1, y1, x2, y2) = macro["pins"][name]["shapes"][0]
    dx, dy = macro["origin"]
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def table(macro, descriptions, reached):
    missing = sorted(set(macro["pins"]) ^ set(descriptions))
    if missing:
        raise LefError(f"pins not both in the LEF and in the description: {' '.join(missing)}")
    width, height = macro["size"]
    lines = [
        f"Size: {width:.2f} x {height:.2f} um, {width * height:.0f} um2.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Pin",
        "     - Direction",
        "     - Layer",
        "     - Rectangle (um)",
        "     - Function",
    ]
    for name, (direction, function) in descriptions.items():
        layers = sorted({layer for layer, _ in macro["pins"][name]["shapes"]}, key=LAYERS.index)
        x1, y1, x2, y2 = rectangle(macro, name)
        lines += [
            f"   * - {name}",
            f"     - {direction}",
            f"     - {', '.join(layers)}, from {reached[name]}",
            f"     - x {x1:.2f} to {x2:.2f}, y {y1:.2f} to {y2:.2f}",
            f"     - {function}",
        ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin access and pin table of a LEF abstract.")
    parser.add_argument("lef")
    parser.add_argument("--describe", help="description file: pin, direction, function")
    parser.add_argument("--landing", type=float, default=LANDING, help="side of the clear square, um")
    options = parser.parse_args(argv)
    try:
        with open(options.lef) as handle:
            macro = parse(handle.read())
        reached = {name: access(macro, name, options.landing) for name in macro["pins"]}
        blocked = [name for name, layer in reached.items() if layer is None]
        if blocked:
            raise LefError(f"no clear {options.landing} um square on or above pins: {' '.join(blocked)}")
        if options.describe:
            with open(options.describe) as handle:
                print(table(macro, describe(handle.read()), reached))
        else:
            for name, entry in macro["pins"].items():
                layer, rect = entry["shapes"][0]
                print(f"{macro['name']} {name} {layer} {' '.join(f'{v:.3f}' for v in rect)} from {reached[name]}")
    except (OSError, LefError) as error:
        print(f"lef_pins.py: {options.lef}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
