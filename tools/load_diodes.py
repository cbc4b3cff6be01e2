#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# load_diodes.py  input diodes of a multiplier netlist as a load
# ----------------------------------------------------------------------------
"""Writes the input side of a multiplier netlist as a load subcircuit.

    load_diodes.py NETLIST OUT

The load keeps the sign switches, both cascoded diodes with their source
switches, the sign inverter and the capacitance of those nets, which is what
a transconductor sees of a multiplier whose weight bits are low. Capacitors
to any other net are tied to vss, so each node keeps its total capacitance,
and capacitors between the same two nets are summed.
"""
import sys

DIODE_NETS = {"ia", "ib", "gd", "gr", "xd", "xr", "sd", "sr"}
STATIC_NETS = {"s", "s_n", "vcasn", "vdda", "vss"}
PORTS = ("ia", "ib", "s", "vcasn", "vdda", "vss")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
NAME = "multiplier_load"


class NetlistError(Exception):
    pass


def body(lines):
    """The lines of the multiplier subcircuit, without its own .subckt and .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "multiplier":
            start = index
        elif start is not None and words[:1] and words[0].lower() == ".ends":
            return lines[start + 1:index]
    raise NetlistError("no complete .subckt multiplier")


def keep_device(drain, gate, source):
    nets = DIODE_NETS | STATIC_NETS
    on_path = drain in DIODE_NETS or source in DIODE_NETS
    inverter = gate == "s" and "s_n" in (drain, source)
    return (on_path or inverter) and {drain, gate, source} <= nets


def load(lines):
    """The load subcircuit's lines, from the lines of a multiplier netlist."""
    kept = []
    gates = []
    capacitance = {}
    nets = DIODE_NETS | STATIC_NETS
    for line in body(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise NetlistError("continuation lines are not expected")
        if words[0][0] in "Xx" and len(words) >= 6 and words[5] in MOS_MODELS:
            drain, gate, source = words[1:4]
            if keep_device(drain, gate, source):
                kept.append(line)
                gates.append((gate, {drain, source}))
        elif words[0][0] in "Cc" and len(words) >= 4:
            pair = tuple(sorted(net if net in nets else "vss" for net in words[1:3]))
            if pair[0] != pair[1] and set(pair) & DIODE_NETS:
                try:
                    capacitance[pair] = capacitance.get(pair, 0.0) + float(words[3])
                except ValueError:
                    raise NetlistError(f"unreadable capacitor {line!r}")
    for diode, drain in (("gd", "xd"), ("gr", "xr")):
        if not any(gate == diode and drain in ends for gate, ends in gates):
            raise NetlistError(f"no diode with its gate on {diode} and a channel end on {drain}")
    for sign in ("s", "s_n"):
        if sum(gate == sign for gate, _ in gates) < 2:
            raise NetlistError(f"fewer than two sign switches on {sign}")
    for index, (first, second) in enumerate(sorted(capacitance)):
        kept.append(f"Cload{index} {first} {second} {capacitance[first, second]:.6g}")
    return [f".subckt {NAME} " + " ".join(PORTS)] + kept + [f".ends {NAME}"]


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            out = load(handle.read().splitlines())
    except (OSError, NetlistError) as error:
        print(f"load_diodes.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {NAME}, input side of {argv[1]}\n" + "\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
