# ----------------------------------------------------------------------------
# timing.py  sequencer timing read from the RTL
# ----------------------------------------------------------------------------
import pathlib
import re

RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"
CLOCK_NS = 25.0
NAMES = ("RESET_CLOCKS", "FREEZE_CLOCKS", "SLOT_CLOCKS", "SAMPLE_CLOCK", "REOPEN_CLOCKS")


def read_phase_lengths(path=RTL):
    """The sequencer's phase lengths in clocks, from its localparams."""
    text = pathlib.Path(path).read_text()
    lengths = {}
    for name in NAMES:
        found = re.findall(rf"localparam\s+(?:logic\s*\[[^]]*\]\s*)?{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is defined {len(found)} times")
        lengths[name] = int(found[0])
    return lengths


PHASES = read_phase_lengths()
RESET_CLOCKS = PHASES["RESET_CLOCKS"]
FREEZE_CLOCKS = PHASES["FREEZE_CLOCKS"]
SLOT_CLOCKS = PHASES["SLOT_CLOCKS"]
SAMPLE_CLOCK = PHASES["SAMPLE_CLOCK"]
REOPEN_CLOCKS = PHASES["REOPEN_CLOCKS"]


def integration_clocks(t_int):
    """Clocks of integration for a t_int code {exponent[2:0], mantissa[7:0]}."""
    if isinstance(t_int, bool) or not isinstance(t_int, int) or not 0 <= t_int < 1 << 11:
        raise ValueError(f"t_int {t_int!r} is not an 11-bit code")
    mantissa, exponent = t_int & 0xff, t_int >> 8
    return mantissa * 4 ** (exponent + 1)


def shortest_cds_clocks(slots):
    """Shortest integration of the CDS mode: the reset read's close, gap and
    slots and the reopen, from its shutter fall to the signal read's freeze."""
    return 2 + slots * SLOT_CLOCKS + REOPEN_CLOCKS


def signal_freeze_clock(integration_clocks, slots, cds=False):
    """Clock count, from the entry into reset, at which the signal read's freeze begins."""
    if not cds:
        return RESET_CLOCKS + integration_clocks
    return RESET_CLOCKS + FREEZE_CLOCKS + max(integration_clocks, shortest_cds_clocks(slots))


def frame_clocks(integration_clocks, slots, cds=False):
    """Clocks from one frame's entry into reset to the next frame's."""
    return signal_freeze_clock(integration_clocks, slots, cds) + FREEZE_CLOCKS + 2 + slots * SLOT_CLOCKS + 1


def read_edges(clock, freeze, slots):
    """Edges of one read: its freeze, shutter fall, sink fall and slots."""
    convert = freeze + FREEZE_CLOCKS + 2
    edges = {
        "freeze": clock(freeze),
        "shutter_close": clock(freeze + FREEZE_CLOCKS),
        "sink_off": clock(freeze + FREEZE_CLOCKS + 1),
        "slots": [],
    }
    for slot in range(slots):
        start = convert + slot * SLOT_CLOCKS
        edges["slots"].append({
            "col_en_rise": clock(start),
            "col_en_fall": clock(start + SAMPLE_CLOCK + 1),
            "sample_rise": clock(start + SAMPLE_CLOCK),
            "sample_fall": clock(start + SLOT_CLOCKS),
            "coefficient_change": clock(start + SLOT_CLOCKS - 1) + CLOCK_NS / 2,
        })
    return edges


def frame_edges(entry_ns, integration_clocks, slots, cds=False):
    """Times of the sequencer's line edges in one frame.

    entry_ns is the clock edge at which the sequencer enters reset. Every line
    is registered once after the phase decode, so it moves one clock after its
    phase begins. The signal read's edges are at the top level; a CDS frame
    adds the reset read's under "reset_read" and the shutter's reopening,
    with the sinks, under "reopen"."""
    clock = lambda count: entry_ns + (count + 1) * CLOCK_NS
    edges = read_edges(clock, signal_freeze_clock(integration_clocks, slots, cds), slots)
    edges["reset_release"] = clock(RESET_CLOCKS)
    edges["end"] = entry_ns + frame_clocks(integration_clocks, slots, cds) * CLOCK_NS
    if cds:
        edges["reset_read"] = read_edges(clock, RESET_CLOCKS, slots)
        edges["reopen"] = clock(RESET_CLOCKS + FREEZE_CLOCKS + 2 + slots * SLOT_CLOCKS)
    return edges
