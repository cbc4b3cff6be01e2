# ----------------------------------------------------------------------------
# test_bench_stimulus.py  CDS frame of the offset bench
# ----------------------------------------------------------------------------
import pytest

import bench_stimulus
import timing
from kernels import KERNELS

# The frame enters reset at 125 ns, so clock edge n of the frame is at
# 125 + 25 (n + 1) ns.
ENTRY_NS = 125.0


def clock(count):
    return ENTRY_NS + (count + 1) * timing.CLOCK_NS


def offset_schedule():
    return bench_stimulus.frame_schedule(bench_stimulus.SCENARIOS["offset"])


def test_offset_lines_known_times():
    # reset read: freeze at clock 10, shutter at 18, slot at 20;
    # reopen at 30, signal freeze at 32, shutter at 40, slot at 42
    lines, _, _, _, _ = offset_schedule()
    assert lines["rst_n"][1:] == [(clock(0), 0), (clock(10), 1)]
    assert lines["shutter"][1:] == [(clock(0), 1), (clock(18), 0), (clock(30), 1), (clock(40), 0)]
    assert lines["sink_en"][1:] == [(clock(0), 1), (clock(19), 0), (clock(30), 1), (clock(41), 0)]
    assert lines["col_en"][1:] == [(clock(10), 1), (clock(19), 0), (clock(20), 1), (clock(29), 0),
                                   (clock(32), 1), (clock(41), 0), (clock(42), 1), (clock(51), 0)]
    assert lines["sample"][1:] == [(clock(28), 1), (clock(30), 0), (clock(50), 1), (clock(52), 0)]


def test_offset_reads_reset_then_signal():
    _, _, weights, reads, stop = offset_schedule()
    assert reads == [clock(30) - 2.0, clock(52) - 2.0]
    assert stop == pytest.approx(ENTRY_NS + 53 * timing.CLOCK_NS)
    assert [kernel for _, kernel in weights] == [KERNELS["laplace"]] * 3
    assert weights[0][0] == 0.0 and weights[1][0] == pytest.approx(clock(20) - timing.CLOCK_NS / 2)


def test_held_slots_keep_their_stop():
    lines, _, _, _, stop = bench_stimulus.frame_schedule(bench_stimulus.SCENARIOS["settle"])
    assert stop == pytest.approx(lines["col_en"][-1][0] + 2 * timing.CLOCK_NS)


def test_offset_frame_is_shorter_than_the_normal_frame():
    assert timing.frame_clocks(0, 1, cds=True) == 53
    assert timing.frame_clocks(bench_stimulus.INTEGRATION_CLOCKS, 2) == 57


def test_cds_exposure_runs_from_the_reset_read():
    edges = timing.frame_edges(0.0, 0, 1, cds=True)
    assert bench_stimulus.exposure_ns(edges, cds=True) == pytest.approx(22 * timing.CLOCK_NS)
    assert bench_stimulus.exposure_ns(edges) == pytest.approx(30 * timing.CLOCK_NS)
    normal = timing.frame_edges(0.0, 16, 2)
    assert bench_stimulus.exposure_ns(normal) == pytest.approx(24 * timing.CLOCK_NS)


def test_offset_stimulus_names_both_reads():
    text = bench_stimulus.stimulus("offset")
    assert f".csparam offset_read_0 = {(clock(30) - 2.0) * 1e-9:.7e}" in text
    assert f".csparam offset_read_1 = {(clock(52) - 2.0) * 1e-9:.7e}" in text
    assert "offset_read_2" not in text


def test_cds_with_held_slots_fails():
    scenario = dict(bench_stimulus.SCENARIOS["offset"], slot_ns=1000.0)
    with pytest.raises(ValueError):
        bench_stimulus.frame_schedule(scenario)
    scenario = dict(bench_stimulus.SCENARIOS["offset"], t_int=1 << 11)
    with pytest.raises(ValueError):
        bench_stimulus.frame_schedule(scenario)
