# ----------------------------------------------------------------------------
# test_stimulus_timing.py  generated times follow the sequencer's timing
# ----------------------------------------------------------------------------
import re

import pytest

import bench_stimulus
import kernel_stimulus
import stimulus_times
import timing

SHIFT_NS = 100.0


def times(text):
    return stimulus_times.times(text, counts=("power_windows",))


def moved(before, after):
    assert before.keys() == after.keys()
    for name in before:
        assert len(before[name]) == len(after[name]), name
        for old, new in zip(before[name], after[name]):
            assert new - old == pytest.approx(SHIFT_NS * 1e-9, abs=1e-13), name


def test_kernel_times_follow_the_first_edge(monkeypatch):
    patch = [[0.5] * 6 for _ in range(6)]
    text, schedule = kernel_stimulus.stimulus(patch)
    for name in ("RESET_RELEASE_NS", "START_NS", "FIRST_EDGE_NS"):
        monkeypatch.setattr(kernel_stimulus, name, getattr(kernel_stimulus, name) + SHIFT_NS)
    shifted, shifted_schedule = kernel_stimulus.stimulus(patch)
    moved(times(text), times(shifted))
    assert shifted_schedule["stop_ns"] - schedule["stop_ns"] == pytest.approx(SHIFT_NS)


def test_first_edge_is_the_clock_edge_after_start():
    assert kernel_stimulus.FIRST_EDGE_NS == pytest.approx(1512.5)


@pytest.mark.parametrize("bench", ["settle", "offset", "power"])
def test_bench_times_follow_the_first_edge(monkeypatch, bench):
    text = bench_stimulus.stimulus(bench)
    if bench == "power":
        monkeypatch.setattr(bench_stimulus, "POWER_LEAD_NS", bench_stimulus.POWER_LEAD_NS + SHIFT_NS)
        monkeypatch.setattr(bench_stimulus, "POWER_ENABLE_NS", bench_stimulus.POWER_ENABLE_NS + SHIFT_NS)
    else:
        scenario = dict(bench_stimulus.SCENARIOS[bench])
        scenario["power_up_ns"] += SHIFT_NS
        monkeypatch.setitem(bench_stimulus.SCENARIOS, bench, scenario)
    moved(times(text), times(bench_stimulus.stimulus(bench)))


def test_offset_reads_two_ns_before_each_strobe_falls():
    found = times(bench_stimulus.stimulus("offset"))
    sample = found["vsample"]
    falls = sample[2::4]
    assert [found["offset_read_0"][0], found["offset_read_1"][0]] == pytest.approx([fall - 2e-9 for fall in falls])


def rtl_with(tmp_path, freeze):
    text = re.sub(r"FREEZE_CLOCKS = 10'd\d+;", f"FREEZE_CLOCKS = 10'd{freeze};", timing.RTL.read_text())
    path = tmp_path / "sequencer.sv"
    path.write_text(text)
    return path


def test_phase_lengths_come_from_the_rtl(tmp_path):
    lengths = timing.read_phase_lengths(rtl_with(tmp_path, timing.FREEZE_CLOCKS + 3))
    assert lengths["FREEZE_CLOCKS"] == timing.FREEZE_CLOCKS + 3
    assert lengths["RESET_CLOCKS"] == timing.RESET_CLOCKS


def test_freeze_and_slots_in_frame_order():
    edges = timing.frame_edges(0.0, 4, 2)
    freeze = timing.FREEZE_CLOCKS * timing.CLOCK_NS
    assert edges["shutter_close"] - edges["freeze"] == pytest.approx(freeze)
    assert edges["sink_off"] - edges["shutter_close"] == pytest.approx(timing.CLOCK_NS)
    first, second = edges["slots"]
    assert first["sample_rise"] - first["col_en_rise"] == pytest.approx(200.0)
    assert second["col_en_rise"] - first["col_en_rise"] == pytest.approx(timing.SLOT_CLOCKS * timing.CLOCK_NS)
    assert first["col_en_fall"] < first["coefficient_change"] < second["col_en_rise"]


def test_missing_phase_length_fails(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text(timing.RTL.read_text().replace("FREEZE_CLOCKS", "FROZEN_CLOCKS"))
    with pytest.raises(ValueError, match="FREEZE_CLOCKS"):
        timing.read_phase_lengths(path)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(OSError):
        timing.read_phase_lengths(tmp_path / "absent.sv")


@pytest.mark.parametrize("code, clocks", [
    (0x001, 4),
    (0x0ff, 1020),
    (0x103, 48),
    (0x201, 64),
    (0x64a, 74 * 16384),
    (0x7ff, 255 * 65536),
    (0x500, 0),
])
def test_integration_clocks_known_codes(code, clocks):
    assert timing.integration_clocks(code) == clocks


def test_integration_range_covers_the_specification():
    assert timing.integration_clocks(1) * timing.CLOCK_NS == pytest.approx(100.0)
    assert timing.integration_clocks(0x7ff) * timing.CLOCK_NS >= 30e6


@pytest.mark.parametrize("code", [-1, 2048, 1.0, "1", True, None])
def test_integration_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        timing.integration_clocks(code)


def test_benches_keep_their_integration():
    assert kernel_stimulus.INTEGRATION_CLOCKS == 4
    assert bench_stimulus.INTEGRATION_CLOCKS == 16


def settings_bits(lines):
    levels = re.search(r"\[(.*)\]", lines[0]).group(1).split()
    names = re.search(r"\[(.*)\]", lines[1]).group(1).split()
    assert len(levels) == len(names)
    return {name: level for name, level in zip(names, levels)}


def test_sequencer_settings_bit_order():
    bits = settings_bits(kernel_stimulus.sequencer_settings((5 << 8) | 0x96, 6))
    t_int = sum(1 << bit for bit in range(11) if bits[f"d_t{bit}"] == "logic_high")
    n_slots = sum(1 << bit for bit in range(3) if bits[f"d_n{bit}"] == "logic_high")
    assert (t_int, n_slots) == ((5 << 8) | 0x96, 6)
    assert bits["d_start"] == "start" and bits["d_rst_n"] == "rst_n_logic"
    names = re.search(r"\[(.*)\]", kernel_stimulus.sequencer_settings(1, 0)[1]).group(1).split()
    assert names[:4] == ["d_n2", "d_n1", "d_n0", "d_t10"] and names[13] == "d_t0"


def test_sequencer_settings_match_the_cosim_vector():
    include = (timing.RTL.parent.parent / "benches" / "sequencer.inc").read_text()
    vector = re.search(r"^aseq \[(.*?)\]", include, re.M).group(1).split()
    names = re.search(r"\[(.*)\]", kernel_stimulus.sequencer_settings(1, 0)[1]).group(1).split()
    assert vector == names + ["d_clk"]


@pytest.mark.parametrize("t_int, n_slots", [(2048, 0), (-1, 0), (1, 8), (1, -1)])
def test_sequencer_settings_out_of_range_fail(t_int, n_slots):
    with pytest.raises(ValueError):
        kernel_stimulus.sequencer_settings(t_int, n_slots)
