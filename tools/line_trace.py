#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# line_trace.py  sequencer lines of one frame from Icarus
# ----------------------------------------------------------------------------
"""Runs tb/line_trace_tb.sv on the sequencer RTL for one frame and prints the
edges of its lines, in the form of timing.frame_edges.

    line_trace.py T_INT N_SLOTS CDS
"""
import json
import pathlib
import re
import subprocess
import sys
import tempfile

from timing import CLOCK_NS, RTL

BENCH = RTL.parent.parent / "tb" / "line_trace_tb.sv"
LINES = ("pix_rst_n", "shutter", "sink_en", "col_en", "sample", "busy", "reset_read")
ROW = re.compile(r"^clock (\S+) " + " ".join(rf"{name} (\S+)" for name in LINES) + r" slot (\S+)$")


# ---- simulation ----------------------------------------------------------------
def run(folder, t_int, n_slots, cds, rtl=RTL):
    """Clock rows of one frame: (time of the clock edge in ns, line values, slot)."""
    program = pathlib.Path(folder) / "line_trace.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(rtl), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(program), f"+t_int={t_int}", f"+n_slots={n_slots}",
                                 f"+cds={int(cds)}"], capture_output=True, text=True, timeout=60)
    if simulation.returncode != 0 or "ERROR" in simulation.stdout:
        raise RuntimeError(f"line trace failed:\n{simulation.stdout[-2000:]}{simulation.stderr}")
    return parse(simulation.stdout)


def parse(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("clock "):
            continue
        found = ROW.match(line)
        if not found:
            raise ValueError(f"garbled trace line: {line!r}")
        values = found.groups()
        levels = values[1:1 + len(LINES)]
        if any(level not in ("0", "1") for level in levels) or not values[-1].isdigit():
            raise ValueError(f"unknown line level: {line!r}")
        rows.append((float(values[0]), {name: int(level) for name, level in zip(LINES, levels)}, int(values[-1])))
    if len(rows) < 2:
        raise ValueError("the trace holds no frame")
    return rows


# ---- edges ---------------------------------------------------------------------
def transitions(rows):
    """Times of the rises and falls of every line."""
    rises = {name: [] for name in LINES}
    falls = {name: [] for name in LINES}
    for (_, before, _), (time, after, _) in zip(rows, rows[1:]):
        for name in LINES:
            if after[name] > before[name]:
                rises[name].append(time)
            elif after[name] < before[name]:
                falls[name].append(time)
    return rises, falls


def frame_edges(rows, cds):
    """Measured edges of the one frame in rows, keyed like timing.frame_edges."""
    rises, falls = transitions(rows)
    if len(rises["busy"]) != 1 or len(falls["busy"]) != 1:
        raise ValueError(f"the trace holds {len(rises['busy'])} frame starts and {len(falls['busy'])} ends")
    reads = 2 if cds else 1
    slots, left = divmod(len(rises["sample"]), reads)
    if left or slots == 0 or len(rises["col_en"]) != reads * (slots + 1) or len(falls["shutter"]) != reads:
        raise ValueError(f"{len(rises['col_en'])} column enables and {len(rises['sample'])} strobes "
                         f"do not make {reads} reads")
    if rises["shutter"] != rises["sink_en"]:
        raise ValueError(f"the shutter opens at {rises['shutter']} and the sinks at {rises['sink_en']}")

    def read(index):
        first = index * (slots + 1)
        return {
            "freeze": rises["col_en"][first],
            "shutter_close": falls["shutter"][index],
            "sink_off": falls["sink_en"][index],
            "slots": [{
                "col_en_rise": rises["col_en"][first + 1 + slot],
                "col_en_fall": falls["col_en"][first + 1 + slot],
                "sample_rise": rises["sample"][index * slots + slot],
                "sample_fall": falls["sample"][index * slots + slot],
            } for slot in range(slots)],
        }

    edges = read(reads - 1)
    edges["entry"] = rises["busy"][0] - CLOCK_NS
    edges["reset_release"] = rises["pix_rst_n"][0]
    edges["end"] = falls["busy"][0]
    edges["reset_read_line"] = {"rises": rises["reset_read"], "falls": falls["reset_read"]}
    if cds:
        edges["reset_read"] = read(0)
        edges["reopen"] = rises["shutter"][0]
    return edges


def differences(expected, measured, path=""):
    """Every entry of expected that measured lacks or times differently.
    Coefficient changes are not line edges and are left out."""
    found = []
    if isinstance(expected, dict):
        for key, value in expected.items():
            if key == "coefficient_change":
                continue
            if key not in measured:
                found.append(f"{path}{key}: missing")
            else:
                found += differences(value, measured[key], f"{path}{key}.")
    elif isinstance(expected, list):
        if len(expected) != len(measured):
            found.append(f"{path[:-1]}: {len(measured)} entries against {len(expected)}")
        for index, (value, other) in enumerate(zip(expected, measured)):
            found += differences(value, other, f"{path}{index}.")
    elif abs(expected - measured) > 1e-6:
        found.append(f"{path[:-1]}: {measured} ns against {expected} ns")
    return found


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    t_int, n_slots, cds = int(argv[1], 0), int(argv[2]), bool(int(argv[3]))
    with tempfile.TemporaryDirectory() as folder:
        rows = run(folder, t_int, n_slots, cds)
    print(json.dumps(frame_edges(rows, cds), indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
