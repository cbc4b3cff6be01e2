# ----------------------------------------------------------------------------
# test_freeze_stimulus.py  generated times of the freeze bench
# ----------------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

import freeze_stimulus
import stimulus_times
import timing

SHIFT_NS = 100.0
INTEGRATION_CLOCKS = 4000


def times(text):
    return stimulus_times.times(text, counts=("weight_", "cds_slots"))


def test_every_time_follows_the_first_edge():
    before = times(freeze_stimulus.stimulus(1500.0, INTEGRATION_CLOCKS))
    after = times(freeze_stimulus.stimulus(1500.0 + SHIFT_NS, INTEGRATION_CLOCKS))
    assert before.keys() == after.keys()
    assert {"dark_shutter", "white_shutter", "dark_held", "white_held", "stop", "vcol_en", "ipd0",
            "cds_reset_shutter", "cds_shutter", "cds_return", "cds_held_7", "vs0"} <= before.keys()
    for name in before:
        assert len(before[name]) == len(after[name]), name
        for old, new in zip(before[name], after[name]):
            assert new - old == pytest.approx(SHIFT_NS * 1e-9, abs=1e-13), name


def test_reads_follow_the_sequencer_edges():
    lines, light, weights, reads, stop = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    edges = timing.frame_edges(1500.0, INTEGRATION_CLOCKS, 1)
    assert reads["dark_freeze"] == edges["freeze"]
    assert reads["dark_shutter"] == pytest.approx(edges["shutter_close"] + freeze_stimulus.SHUTTER_READ_NS)
    assert edges["shutter_close"] - edges["freeze"] == pytest.approx(timing.FREEZE_CLOCKS * timing.CLOCK_NS)
    assert reads["dark_freeze"] < reads["dark_shutter"] < reads["dark_held"] < reads["white_freeze"]
    assert reads["white_freeze"] < reads["white_shutter"] < reads["white_held"] < stop * 1.0
    assert reads["white_freeze"] - reads["dark_freeze"] == pytest.approx(
        timing.frame_clocks(INTEGRATION_CLOCKS, 1) * timing.CLOCK_NS)


def test_column_enable_is_high_through_the_freeze():
    lines, _, _, reads, _ = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    level = dict(lines["col_en"])
    rises = [time for time, value in lines["col_en"] if value == 1]
    assert reads["dark_freeze"] in rises
    shutter = dict(lines["shutter"])
    assert any(value == 0 and time == pytest.approx(reads["dark_shutter"] - freeze_stimulus.SHUTTER_READ_NS)
               for time, value in shutter.items())
    assert level[reads["dark_freeze"]] == 1


def test_white_frame_takes_full_swing_charge():
    # 38.4 fC in the 20 us before the shutter's fall of the white frame only
    current_na = freeze_stimulus.full_white_na(INTEGRATION_CLOCKS)
    assert current_na * 20_000.0 * 1e-3 == pytest.approx(38.4, rel=1e-9)
    lines, light, _, reads, _ = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    before_cds = [(time, current) for time, current in light[2] if time < reads["white_held"]]
    on = [time for time, current in before_cds if current == current_na]
    off = [time for time, current in before_cds[1:] if current == 0.0]
    shutter_fall = reads["white_shutter"] - freeze_stimulus.SHUTTER_READ_NS
    assert on == [pytest.approx(shutter_fall - 20_000.0)]
    assert off[-1] == pytest.approx(shutter_fall)
    assert on[0] > reads["dark_held"]
    text = freeze_stimulus.stimulus(1500.0, INTEGRATION_CLOCKS)
    levels = re.search(r"ipd2 pd2 0 pwl\((.*)\)", text).group(1).split()
    assert f"{current_na:.6g}n" in levels and levels[-1] == "0"


def test_short_exposure_spreads_light_over_it():
    clocks = 100
    window_ns = (clocks + timing.FREEZE_CLOCKS) * timing.CLOCK_NS
    assert freeze_stimulus.full_white_na(clocks) * window_ns * 1e-3 == pytest.approx(38.4, rel=1e-9)


def test_lowpass_coefficients():
    text = freeze_stimulus.stimulus(1500.0, INTEGRATION_CLOCKS)
    weights = [int(value) for value in re.findall(r"\.csparam weight_\d = (-?\d+)", text)]
    assert weights == [1, 2, 1, 2, 4, 2, 1, 2, 1]
    _, _, weights, reads, _ = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    assert weights[0] == (0.0, (1, 2, 1, 2, 4, 2, 1, 2, 1))
    assert weights[1][0] > reads["white_held"]
    assert re.search(r"vw4_2 w4_2_drive 0 pwl\(0 \{vdd\} [0-9.e-]+ \{vdd\} ", text)
    assert re.search(r"vw4_0 w4_0_drive 0 pwl\(0 0\)", text)
    assert re.search(r"vw4_3 w4_3_drive 0 pwl\(0 0 [0-9.e-]+ 0 ", text)


def test_bad_input_fails(tmp_path):
    with pytest.raises(ValueError):
        freeze_stimulus.schedule(1500.0, 0)
    with pytest.raises(ValueError):
        freeze_stimulus.cds_slot_times({"slots": []})
    script = freeze_stimulus.__file__
    result = subprocess.run([sys.executable, script], capture_output=True, text=True)
    assert result.returncode == 2
    result = subprocess.run([sys.executable, script, str(tmp_path / "a"), "extra"], capture_output=True, text=True)
    assert result.returncode == 2


def test_integration_is_the_shortest_code_of_30_ms():
    code = freeze_stimulus.T_INT
    assert freeze_stimulus.INTEGRATION_CLOCKS == timing.integration_clocks(code)
    assert freeze_stimulus.INTEGRATION_CLOCKS * timing.CLOCK_NS >= 30e6
    longer = [timing.integration_clocks(other) for other in range(1 << 11)
              if timing.integration_clocks(other) * timing.CLOCK_NS >= 30e6]
    assert min(longer) == freeze_stimulus.INTEGRATION_CLOCKS
    assert freeze_stimulus.INTEGRATION_CLOCKS * timing.CLOCK_NS == pytest.approx(30.3104e6)


# ---- lit CDS frame ---------------------------------------------------------------
def cds_frame():
    lines, light, weights, reads, stop = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    entry = 1500.0 + 2 * timing.frame_clocks(INTEGRATION_CLOCKS, 1) * timing.CLOCK_NS
    return entry, lines, light, weights, reads, stop


def changes(points, after):
    return [(time, level) for time, level in points if time > after]


def test_cds_frame_lines_known_times():
    # reset-read shutter at clock 18, reopen at 100, freeze at 102, shutter at 110
    entry, lines, _, _, reads, stop = cds_frame()
    clock = lambda count: entry + (count + 1) * timing.CLOCK_NS
    assert changes(lines["shutter"], entry) == [
        (clock(0), 1), (clock(18), 0), (clock(100), 1), (clock(110), 0)]
    assert changes(lines["sink_en"], entry) == [
        (clock(0), 1), (clock(19), 0), (clock(100), 1), (clock(111), 0)]
    assert changes(lines["rst_n"], entry) == [(clock(0), 0), (clock(10), 1)]
    rises = [time for time, level in changes(lines["col_en"], entry) if level == 1]
    assert rises[:2] == [clock(10), clock(20)] and rises[9:11] == [clock(102), clock(112)]
    assert len(rises) == 18
    assert stop == pytest.approx(clock(192) + timing.CLOCK_NS)


def test_cds_reads_known_times():
    entry, _, _, _, reads, _ = cds_frame()
    clock = lambda count: entry + (count + 1) * timing.CLOCK_NS
    assert reads["cds_reset_shutter"] == pytest.approx(clock(18) + 10.0)
    assert reads["cds_return"] == pytest.approx(clock(110) - 1.0)
    assert reads["cds_shutter"] == pytest.approx(clock(110) + 10.0)
    for slot in range(8):
        assert reads[f"cds_reset_held_{slot}"] == pytest.approx(clock(30 + 10 * slot) - 2.0)
        assert reads[f"cds_held_{slot}"] == pytest.approx(clock(122 + 10 * slot) - 2.0)
    assert "cds_reset_held_8" not in reads and "cds_held_8" not in reads


def test_cds_exposure_is_the_shortest_of_eight_slots():
    # 84 clocks of t_int and 8 of freeze between the two shutter falls
    entry, _, light, _, reads, _ = cds_frame()
    exposure = reads["cds_shutter"] - reads["cds_reset_shutter"]
    assert exposure == pytest.approx(92 * timing.CLOCK_NS)
    assert timing.shortest_cds_clocks(8) == 84
    white = 38.4e3 / (92 * timing.CLOCK_NS)
    for pixel, level in enumerate(freeze_stimulus.CDS_PICTURE):
        assert light[pixel][-1] == (pytest.approx(entry + 35.0), pytest.approx(level * white))
    assert sorted(freeze_stimulus.CDS_PICTURE) == [0.0, 0.0, 0.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.6]


def test_cds_coefficients_change_in_clock_9_with_column_enable_low():
    entry, lines, _, weights, reads, _ = cds_frame()
    clock = lambda count: entry + (count + 1) * timing.CLOCK_NS
    cds = weights[1:]
    names = ("roberts", "sobel", "laplace", "lowpass") * 4
    assert [kernel for _, kernel in cds] == [freeze_stimulus.KERNELS[name] for name in names]
    half = timing.CLOCK_NS / 2
    expected = [clock(9) + half] + [clock(29 + 10 * slot) + half for slot in range(8)]
    expected += [clock(121 + 10 * slot) + half for slot in range(7)]
    assert [time for time, _ in cds] == pytest.approx(expected)
    for time, _ in cds:
        level = [value for moment, value in lines["col_en"] if moment <= time][-1]
        assert level == 0, time
