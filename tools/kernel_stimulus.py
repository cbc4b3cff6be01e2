#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kernel_stimulus.py  photocurrents and coefficients for the kernel bench
# ----------------------------------------------------------------------------
"""Writes the PWL sources of the kernel bench and the schedule that its
measurement reads.

    kernel_stimulus.py PATCH OUT_FOLDER
"""
import json
import math
import pathlib
import sys

from kernels import KERNELS, ORDER, coefficient_bits
from timing import CLOCK_NS, FREEZE_CLOCKS, frame_clocks, frame_edges, integration_clocks

# ---- bench timing ------------------------------------------------------------
# The clock of benches/sequencer.inc starts low and first rises half a period
# in. The logic leaves reset and start rises once the supplies and bias lines
# have come up, and frames then run back to back, because start stays high.
FIRST_RISE_NS      = CLOCK_NS / 2
RESET_RELEASE_NS   = 1480.0
START_NS           = 1500.0
FIRST_EDGE_NS      = FIRST_RISE_NS + math.ceil((START_NS + 1.0 - FIRST_RISE_NS) / CLOCK_NS) * CLOCK_NS
T_INT              = 1
INTEGRATION_CLOCKS = integration_clocks(T_INT)
SLOTS              = len(ORDER)
FRAME_CLOCKS       = frame_clocks(INTEGRATION_CLOCKS, SLOTS)
EDGE_NS            = 2.0

# ---- exposure ----------------------------------------------------------------
# Photodiode charge that takes a storage node through full swing, collected
# between reset release and shutter close (integration plus freeze).
FULL_SWING_FC  = 38.4
COEFFICIENT_RESISTANCE = "2k"


def full_swing_na(integration_ns):
    return 1e3 * FULL_SWING_FC / integration_ns


def read_patch(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append([float(word) for word in line.split()])
    if len(rows) != 6 or any(len(row) != 6 for row in rows):
        raise ValueError(f"{path}: a patch is 6 rows of 6 exposures")
    return rows


def frames(patch):
    """The dark frame, then each 3x3 window of the patch in raster order."""
    listed = [{"window": None, "exposure": [0.0] * 9}]
    for row in range(4):
        for column in range(4):
            exposure = [patch[row + i // 3][column + i % 3] for i in range(9)]
            listed.append({"window": [row, column], "exposure": exposure})
    return listed


def frame_entry_ns(index):
    """Clock edge at which the sequencer enters reset in frame index."""
    return FIRST_EDGE_NS + index * FRAME_CLOCKS * CLOCK_NS


def frame_start_ns(index):
    """Time at which the sequencer's lines enter reset in frame index."""
    return frame_entry_ns(index) + CLOCK_NS


def slot_change_ns(frame, slot):
    """Middle of clock 9 of a slot, where the coefficients may change."""
    return frame_edges(frame_entry_ns(frame), INTEGRATION_CLOCKS, SLOTS)["slots"][slot]["coefficient_change"]


def sequencer_settings(t_int, n_slots, cds=False):
    """The sequencer's static inputs as constant digital lines, most significant bit first."""
    integration_clocks(t_int)  # raises on a code out of range
    if not 0 <= n_slots < 8:
        raise ValueError(f"n_slots {n_slots} is not a 3-bit code")
    if not isinstance(cds, bool):
        raise ValueError(f"cds {cds!r} is not a bool")
    bits = [int(cds)] + [(n_slots >> bit) & 1 for bit in (2, 1, 0)]
    bits += [(t_int >> bit) & 1 for bit in range(10, -1, -1)]
    levels = " ".join("logic_high" if bit else "logic_low" for bit in bits)
    names = "d_cds d_n2 d_n1 d_n0 " + " ".join(f"d_t{bit}" for bit in range(10, -1, -1))
    return [f"aseq_in [{levels} start rst_n_logic]", f"+ [{names} d_start d_rst_n] seq_in"]


def pwl(points, edge_ns=EDGE_NS):
    """A PWL list holding each value until the next change, with edges of edge_ns."""
    text, level = [f"0 {points[0][1]}"], points[0][1]
    for time, value in points[1:]:
        if value != level:
            text.append(f"{time * 1e-9:.7e} {level}")
            text.append(f"{(time + edge_ns) * 1e-9:.7e} {value}")
            level = value
    return " ".join(text)


def stimulus(patch):
    listed = frames(patch)
    lines = ["* kernel_stimulus.py output, generated: sequencer inputs, photocurrents and coefficients"]

    # logic reset, start and frame settings
    lines.append(f"vrst rst_drive 0 pwl({pwl([(0.0, '0'), (RESET_RELEASE_NS, '{vddd}')])})")
    lines.append("rrst rst_drive rst_n_logic 200")
    lines.append(f"vstart start_drive 0 pwl({pwl([(0.0, '0'), (START_NS, '{vddd}')])})")
    lines.append("rstart start_drive start 200")
    lines += sequencer_settings(T_INT, SLOTS - 1, cds=False)

    # photocurrents, changed while the pixels are held at reset
    for pixel in range(9):
        points = [(0.0, "0")]
        for index, frame in enumerate(listed):
            current = frame["exposure"][pixel] * full_swing_na((INTEGRATION_CLOCKS + FREEZE_CLOCKS) * CLOCK_NS)
            points.append((frame_start_ns(index) + 5.0, f"{current:.4g}n" if current else "0"))
        lines.append(f"ipd{pixel} pd{pixel} 0 pwl({pwl(points)})")

    # coefficients, one kernel a slot, set in clock 9 of the slot before
    schedule = [ORDER[0]] + [ORDER[(slot + 1) % SLOTS] for _ in listed for slot in range(SLOTS)]
    times = [0.0] + [slot_change_ns(index, slot) for index in range(len(listed)) for slot in range(SLOTS)]
    for pixel in range(9):
        sign_points, bit_points = [], [[] for _ in range(4)]
        for time, name in zip(times, schedule):
            sign, bits = coefficient_bits(KERNELS[name][pixel])
            sign_points.append((time, "{vdd}" if sign else "0"))
            for bit in range(4):
                bit_points[bit].append((time, "{vdd}" if bits[bit] else "0"))
        lines.append(f"vs{pixel} s{pixel}_drive 0 pwl({pwl(sign_points)})")
        lines.append(f"rs{pixel} s{pixel}_drive s{pixel} {COEFFICIENT_RESISTANCE}")
        for bit in range(4):
            lines.append(f"vw{pixel}_{bit} w{pixel}_{bit}_drive 0 pwl({pwl(bit_points[bit])})")
            lines.append(f"rw{pixel}_{bit} w{pixel}_{bit}_drive w{pixel}_{bit} {COEFFICIENT_RESISTANCE}")

    stop_ns = frame_start_ns(len(listed)) + CLOCK_NS
    lines.append(f".param kernel_stop = {stop_ns * 1e-9:.6g}")
    return "\n".join(lines) + "\n", {"frames": listed, "slots": list(ORDER), "stop_ns": stop_ns}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    text, schedule = stimulus(read_patch(argv[1]))
    folder = pathlib.Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(text)
    (folder / "schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
