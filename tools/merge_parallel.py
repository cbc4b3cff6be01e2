#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py  merge parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------
"""Merges the MOS fingers that Magic extracts one by one back into devices.

    merge_parallel.py EXTRACTED OUT

Fingers with the same gate, bulk, source and drain nets (in either order),
model and length become one device whose width, junction areas and
perimeters are the sums and whose ng is the finger count, as the kit's
wrapper takes them in a schematic. A device whose four terminals share one
net (a shorted dummy) is dropped, and so is a wiring capacitor under
SMALLEST_CAPACITANCE. Those are about half of the multiplier's capacitors
and 0.7 % of its capacitance, and cost the kernel deck 3.5 % of its time.
Every other line is kept as it is.
"""
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SMALLEST_CAPACITANCE = 0.1e-15


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    text = text.strip().lower()
    try:
        if text and text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}")


def parse_device(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = words[1:6]
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line!r}")
    return {"name": words[0], "nets": [drain, gate, source, bulk], "model": model, "parameters": parameters}


def small_capacitor(line):
    """True for a wiring capacitor (C name, two nets, a value) under
    SMALLEST_CAPACITANCE."""
    words = line.split()
    if line[:1] not in "Cc" or len(words) != 4:
        return False
    return value(words[3]) < SMALLEST_CAPACITANCE


def merge(lines):
    """The netlist's lines with parallel fingers merged, dummies and small
    wiring capacitors dropped."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if small_capacitor(line):
            continue
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        drain, gate, source, bulk = device["nets"]
        if drain == gate == source == bulk:
            continue
        parameters = device["parameters"]
        if source < drain:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                parameters[first], parameters[second] = parameters.get(second, "0"), parameters.get(first, "0")
        others = tuple((key, text) for key, text in parameters.items() if key not in SUMMED + ("ng",))
        key = (device["model"], drain, gate, source, bulk, value(parameters["l"]), others)
        if key not in groups:
            groups[key] = {"name": device["name"], "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0, "others": others}
            kept.append(key)
        group = groups[key]
        for name in SUMMED:
            group["sums"][name] += value(parameters.get(name, "0"))
        group["fingers"] += int(value(parameters.get("ng", "1")))
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, bulk, _, others = item
        group = groups[item]
        sums = group["sums"]
        words = [group["name"], drain, gate, source, bulk, model,
                 f"ad={sums['ad']:.6g}", f"pd={sums['pd']:.6g}", f"as={sums['as']:.6g}", f"ps={sums['ps']:.6g}",
                 f"w={sums['w']:.6g}", f"ng={group['fingers']}"]
        words += [f"{key}={text}" for key, text in others]
        out.append(" ".join(words))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
