#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# freeze_stimulus.py  lines, light and coefficients of the freeze bench
# ----------------------------------------------------------------------------
"""Writes the PWL sources, read times and stop time of the freeze bench.

    freeze_stimulus.py OUT_FOLDER
"""
import pathlib
import sys

from kernel_stimulus import COEFFICIENT_RESISTANCE, FULL_SWING_FC, pwl
from kernels import KERNELS, ORDER, coefficient_bits
from timing import CLOCK_NS, FREEZE_CLOCKS, frame_edges, integration_clocks

# ---- frames ----------------------------------------------------------------------
# A dark frame and a full-white frame, each one lowpass slot long, after the
# pixels have been held at reset while the bias lines come up. The
# integration is the longest that the specification asks for, as the shortest
# t_int code that reaches 30 ms (mantissa 74, exponent 6, 30.3 ms), because
# the pairs' sources collapse further the longer the tails stay off.
POWER_UP_NS        = 1500.0
T_INT              = (6 << 8) | 74
INTEGRATION_CLOCKS = integration_clocks(T_INT)
FRAMES             = (("dark", 0.0), ("white", 1.0))
KERNEL             = "lowpass"
SHUTTER_READ_NS    = 10.0
HOLD_READ_NS       = 2.0
LINES              = ("rst_n", "shutter", "sink_en", "col_en", "sample")

# ---- light -----------------------------------------------------------------------
# The white frame's light falls in the last 20 us before the shutter closes.
# At fast_hot the off reset device leaks about 0.1 nA into the photodiode,
# which would hold back the 1.3 pA that spreads full swing over 30 ms.
LIGHT_NS           = 20_000.0

# ---- lit CDS frame ---------------------------------------------------------------
# A CDS frame at the shortest t_int with eight slots a read follows the two
# frames. Its light is on from the reset onwards, so the followers keep
# falling through the reset read and every storage node has to come down on
# its sink in the reopen. Pixels 1, 3, 4 and 7 are full white, 0 at half
# swing, 2, 5 and 6 dark and 8 saturated. Both reads run the test kernels
# twice in the kernel deck's order.
CDS_T_INT              = 0
CDS_INTEGRATION_CLOCKS = integration_clocks(CDS_T_INT)
CDS_PICTURE            = (0.5, 1.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.6)
CDS_KERNELS            = ORDER * 2
RETURN_READ_NS         = 1.0


def light_window_ns(integration_clocks):
    """Time with light before the shutter's fall, within the exposure."""
    return min(LIGHT_NS, (integration_clocks + FREEZE_CLOCKS) * CLOCK_NS)


def full_white_na(integration_clocks):
    """Photocurrent that takes a storage node through full swing in the light window."""
    return 1e3 * FULL_SWING_FC / light_window_ns(integration_clocks)


def cds_slot_times(edges):
    """Coefficient changes of a CDS frame: each read's first kernel before
    its freeze, the others in clock 9 of the slot before."""
    if "reset_read" not in edges or not edges["slots"]:
        raise ValueError("coefficient changes need the edges of a CDS frame with slots")
    first = edges["reset_read"]
    times = [first["freeze"] - CLOCK_NS / 2]
    times += [slot["coefficient_change"] for slot in first["slots"]]
    return times + [slot["coefficient_change"] for slot in edges["slots"][:-1]]


def schedule(power_up_ns=POWER_UP_NS, integration_clocks=INTEGRATION_CLOCKS):
    """Line changes, light and coefficients of each pixel, read times in ns
    and the stop time. Light is in nA, coefficients are weight tuples."""
    if integration_clocks < 1:
        raise ValueError("the freeze bench needs an integration of at least one clock")
    lines = {"rst_n": [(0.0, 0)], "shutter": [(0.0, 1)], "sink_en": [(0.0, 1)],
             "col_en": [(0.0, 0)], "sample": [(0.0, 0)]}
    light = [[(0.0, 0.0)] for _ in range(9)]
    weights = [(0.0, KERNELS[KERNEL])]
    reads = {}
    entry = power_up_ns

    # dark and full-white frames
    white = full_white_na(integration_clocks)
    for name, level in FRAMES:
        edges = frame_edges(entry, integration_clocks, 1)
        slot = edges["slots"][0]
        for pixel in range(9):
            light[pixel] += [(edges["shutter_close"] - light_window_ns(integration_clocks), level * white),
                             (edges["shutter_close"], 0.0)]
        lines["rst_n"] += [(entry + CLOCK_NS, 0), (edges["reset_release"], 1)]
        lines["shutter"] += [(entry + CLOCK_NS, 1), (edges["shutter_close"], 0)]
        lines["sink_en"] += [(entry + CLOCK_NS, 1), (edges["sink_off"], 0)]
        lines["col_en"] += [(edges["freeze"], 1), (edges["sink_off"], 0),
                            (slot["col_en_rise"], 1), (slot["col_en_fall"], 0)]
        lines["sample"] += [(slot["sample_rise"], 1), (slot["sample_fall"], 0)]
        reads[f"{name}_freeze"] = edges["freeze"]
        reads[f"{name}_shutter"] = edges["shutter_close"] + SHUTTER_READ_NS
        reads[f"{name}_held"] = slot["sample_fall"] - HOLD_READ_NS
        entry = edges["end"]

    # lit CDS frame
    slots = len(CDS_KERNELS)
    edges = frame_edges(entry, CDS_INTEGRATION_CLOCKS, slots, cds=True)
    first = edges["reset_read"]
    full_white = 1e3 * FULL_SWING_FC / (edges["shutter_close"] - first["shutter_close"])
    for pixel in range(9):
        light[pixel].append((entry + CLOCK_NS + 10.0, CDS_PICTURE[pixel] * full_white))
    lines["rst_n"] += [(entry + CLOCK_NS, 0), (edges["reset_release"], 1)]
    lines["shutter"] += [(entry + CLOCK_NS, 1), (first["shutter_close"], 0),
                         (edges["reopen"], 1), (edges["shutter_close"], 0)]
    lines["sink_en"] += [(entry + CLOCK_NS, 1), (first["sink_off"], 0),
                         (edges["reopen"], 1), (edges["sink_off"], 0)]
    for read, label in ((first, "cds_reset_held"), (edges, "cds_held")):
        lines["col_en"] += [(read["freeze"], 1), (read["sink_off"], 0)]
        for index, slot in enumerate(read["slots"]):
            lines["col_en"] += [(slot["col_en_rise"], 1), (slot["col_en_fall"], 0)]
            lines["sample"] += [(slot["sample_rise"], 1), (slot["sample_fall"], 0)]
            reads[f"{label}_{index}"] = slot["sample_fall"] - HOLD_READ_NS
    weights += list(zip(cds_slot_times(edges), [KERNELS[name] for name in CDS_KERNELS * 2]))
    reads["cds_reset_shutter"] = first["shutter_close"] + SHUTTER_READ_NS
    reads["cds_return"] = edges["shutter_close"] - RETURN_READ_NS
    reads["cds_shutter"] = edges["shutter_close"] + SHUTTER_READ_NS
    return lines, light, weights, reads, edges["end"] + CLOCK_NS


def stimulus(power_up_ns=POWER_UP_NS, integration_clocks=INTEGRATION_CLOCKS):
    lines, light, weights, reads, stop = schedule(power_up_ns, integration_clocks)
    text = ["* freeze_stimulus.py output, generated: freeze lines, light and coefficients"]

    # sequencer lines, at VDDD into the bench's buffers
    for line in LINES:
        levels = [(time, "{vddd}" if level else "0") for time, level in lines[line]]
        text.append(f"v{line} {line}_drive 0 pwl({pwl(levels)})")

    # light
    for pixel in range(9):
        points = [(time, f"{current:.6g}n" if current else "0") for time, current in light[pixel]]
        text.append(f"ipd{pixel} pd{pixel} 0 pwl({pwl(points)})")

    # coefficients, lowpass in the first two frames
    for pixel in range(9):
        signs = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[0] else "0") for time, kernel in weights]
        text.append(f"vs{pixel} s{pixel}_drive 0 pwl({pwl(signs)})")
        text.append(f"rs{pixel} s{pixel}_drive s{pixel} {COEFFICIENT_RESISTANCE}")
        for bit in range(4):
            bits = [(time, "{vdd}" if coefficient_bits(kernel[pixel])[1][bit] else "0") for time, kernel in weights]
            text.append(f"vw{pixel}_{bit} w{pixel}_{bit}_drive 0 pwl({pwl(bits)})")
            text.append(f"rw{pixel}_{bit} w{pixel}_{bit}_drive w{pixel}_{bit} {COEFFICIENT_RESISTANCE}")

    # read times and run length
    for name, time in reads.items():
        text.append(f".csparam {name} = {time * 1e-9:.9e}")
    for pixel, weight in enumerate(KERNELS[KERNEL]):
        text.append(f".csparam weight_{pixel} = {weight}")
    text.append(f".csparam cds_slots = {len(CDS_KERNELS)}")
    text.append(f".param freeze_stop = {stop * 1e-9:.9e}")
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
