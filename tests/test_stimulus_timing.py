# ----------------------------------------------------------------------------
# test_stimulus_timing.py  generated times follow the sequencer's timing
# ----------------------------------------------------------------------------
import re

import pytest

import bench_stimulus
import kernel_stimulus
import line_trace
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
    assert bits["d_cds"] == "logic_low"
    names = re.search(r"\[(.*)\]", kernel_stimulus.sequencer_settings(1, 0)[1]).group(1).split()
    assert names[:5] == ["d_cds", "d_n2", "d_n1", "d_n0", "d_t10"] and names[14] == "d_t0"


def test_sequencer_settings_cds_bit():
    assert settings_bits(kernel_stimulus.sequencer_settings(1, 0, cds=True))["d_cds"] == "logic_high"
    assert settings_bits(kernel_stimulus.sequencer_settings(1, 0, cds=False))["d_cds"] == "logic_low"


def test_kernel_deck_stays_in_the_normal_mode():
    text, _ = kernel_stimulus.stimulus([[0.5] * 6 for _ in range(6)])
    lines = [line for line in text.splitlines() if line.startswith("aseq_in") or line.startswith("+ [d_cds")]
    assert len(lines) == 2
    assert settings_bits(lines)["d_cds"] == "logic_low"


def test_sequencer_settings_match_the_cosim_vector():
    include = (timing.RTL.parent.parent / "benches" / "sequencer.inc").read_text()
    vector = re.search(r"^aseq \[(.*?)\]", include, re.M).group(1).split()
    names = re.search(r"\[(.*)\]", kernel_stimulus.sequencer_settings(1, 0)[1]).group(1).split()
    assert vector == names + ["d_clk"]


@pytest.mark.parametrize("t_int, n_slots, cds", [(2048, 0, False), (-1, 0, False), (1, 8, False),
                                                  (1, -1, False), (1, 0, 1), (1, 0, None)])
def test_sequencer_settings_out_of_range_fail(t_int, n_slots, cds):
    with pytest.raises(ValueError):
        kernel_stimulus.sequencer_settings(t_int, n_slots, cds)


# ---- CDS frame -------------------------------------------------------------------
@pytest.mark.parametrize("slots, clocks", [(1, 14), (2, 24), (8, 84)])
def test_shortest_cds_integration(slots, clocks):
    assert timing.shortest_cds_clocks(slots) == clocks


@pytest.mark.parametrize("integration, slots, cds, clocks", [
    (0, 1, True, 53),
    (14, 1, True, 53),
    (16, 1, True, 55),
    (28, 1, True, 67),
    (16, 2, False, 57),
    (16, 2, True, 73),
    (0, 8, True, 193),
])
def test_frame_clocks_hand_count(integration, slots, cds, clocks):
    assert timing.frame_clocks(integration, slots, cds) == clocks


def test_cds_exposure_is_t_int_and_the_freeze():
    for integration in (0, 14, 16, 512):
        edges = timing.frame_edges(0.0, integration, 1, cds=True)
        exposure = edges["shutter_close"] - edges["reset_read"]["shutter_close"]
        shortest = timing.shortest_cds_clocks(1)
        assert exposure == pytest.approx((max(integration, shortest) + timing.FREEZE_CLOCKS) * timing.CLOCK_NS)
        assert edges["freeze"] - edges["reopen"] >= timing.REOPEN_CLOCKS * timing.CLOCK_NS


def test_cds_reset_read_precedes_the_signal_read():
    edges = timing.frame_edges(0.0, 4, 2, cds=True)
    reset_read = edges["reset_read"]
    assert reset_read["freeze"] == pytest.approx(edges["reset_release"])
    assert reset_read["slots"][-1]["sample_fall"] == pytest.approx(edges["reopen"])
    assert edges["freeze"] - edges["reopen"] == pytest.approx(timing.REOPEN_CLOCKS * timing.CLOCK_NS)
    assert "reset_read" not in timing.frame_edges(0.0, 4, 2)


@pytest.mark.parametrize("code, n_slots, cds", [
    (0x000, 0, True),
    (0x003, 0, True),
    (0x004, 0, True),
    (0x001, 1, True),
    (0x015, 7, True),
    (0x014, 7, True),
    (0x302, 7, True),
    (0x004, 1, False),
])
def test_frame_edges_match_the_rtl(tmp_path, code, n_slots, cds):
    rows = line_trace.run(tmp_path, code, n_slots, cds)
    measured = line_trace.frame_edges(rows, cds)
    slots = n_slots + 1
    expected = timing.frame_edges(measured["entry"], timing.integration_clocks(code), slots, cds)
    assert line_trace.differences(expected, measured) == []
    assert measured["end"] - measured["entry"] == timing.frame_clocks(timing.integration_clocks(code), slots, cds) * timing.CLOCK_NS

    line = measured["reset_read_line"]
    if cds:
        assert line["rises"] == [expected["reset_read"]["slots"][0]["col_en_rise"]]
        assert line["falls"] == [expected["reset_read"]["slots"][-1]["sample_fall"]]
    else:
        assert line == {"rises": [], "falls": []}


def garbled(tmp_path, old, new):
    text = timing.RTL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, code", [
    ("if (count == REOPEN_CLOCKS - 1) begin", "if (count == REOPEN_CLOCKS) begin", 0x000),
    ("phase == INTEGRATE || phase == REOPEN", "phase == INTEGRATE", 0x302),
    ("if (reading_reset || mantissa == 8'd0) phase <= FREEZE;", "if (mantissa == 8'd0) phase <= FREEZE;", 0x001),
])
def test_garbled_rtl_is_one_clock_off(tmp_path, old, new, code):
    rows = line_trace.run(tmp_path, code, 1, True, rtl=garbled(tmp_path, old, new))
    measured = line_trace.frame_edges(rows, True)
    expected = timing.frame_edges(measured["entry"], timing.integration_clocks(code), 2, cds=True)
    assert line_trace.differences(expected, measured)


def test_missing_reopen_length_fails(tmp_path):
    path = garbled(tmp_path, "localparam logic [9:0] REOPEN_CLOCKS", "localparam logic [9:0] REOPENING")
    with pytest.raises(ValueError, match="REOPEN_CLOCKS"):
        timing.read_phase_lengths(path)


@pytest.mark.parametrize("text", [
    "",
    "clock 12.5 pix_rst_n 0 shutter 1 sink_en 1 col_en 0 sample 0 busy 0 reset_read 0 slot 0\n"
    "clock 37.5 pix_rst_n 0 shutter 1 sink_en x col_en 0 sample 0 busy 0 reset_read 0 slot 0\n",
    "clock 12.5 pix_rst_n 0 shutter 1 sink_en 1 col_en 0 sample 0 busy 0 slot 0\n"
    "clock 37.5 pix_rst_n 0 shutter 1 sink_en 1 col_en 0 sample 0 busy 0 slot 0\n",
])
def test_garbled_trace_fails(text):
    with pytest.raises(ValueError):
        line_trace.parse(text)


def test_trace_of_the_wrong_mode_fails(tmp_path):
    rows = line_trace.run(tmp_path, 0x001, 1, False)
    with pytest.raises(ValueError):
        line_trace.frame_edges(rows, True)


def test_missing_rtl_trace_fails(tmp_path):
    with pytest.raises(RuntimeError):
        line_trace.run(tmp_path, 1, 0, True, rtl=tmp_path / "absent.sv")
