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
    return stimulus_times.times(text, counts=("weight_",))


def test_every_time_follows_the_first_edge():
    before = times(freeze_stimulus.stimulus(1500.0, INTEGRATION_CLOCKS))
    after = times(freeze_stimulus.stimulus(1500.0 + SHIFT_NS, INTEGRATION_CLOCKS))
    assert before.keys() == after.keys()
    assert {"dark_shutter", "white_shutter", "dark_held", "white_held", "stop", "vcol_en", "ipd0"} <= before.keys()
    for name in before:
        assert len(before[name]) == len(after[name]), name
        for old, new in zip(before[name], after[name]):
            assert new - old == pytest.approx(SHIFT_NS * 1e-9, abs=1e-13), name


def test_reads_follow_the_sequencer_edges():
    lines, light, reads, stop = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    edges = timing.frame_edges(1500.0, INTEGRATION_CLOCKS, 1)
    assert reads["dark_freeze"] == edges["freeze"]
    assert reads["dark_shutter"] == pytest.approx(edges["shutter_close"] + freeze_stimulus.SHUTTER_READ_NS)
    assert edges["shutter_close"] - edges["freeze"] == pytest.approx(timing.FREEZE_CLOCKS * timing.CLOCK_NS)
    assert reads["dark_freeze"] < reads["dark_shutter"] < reads["dark_held"] < reads["white_freeze"]
    assert reads["white_freeze"] < reads["white_shutter"] < reads["white_held"] < stop * 1.0
    assert reads["white_freeze"] - reads["dark_freeze"] == pytest.approx(
        timing.frame_clocks(INTEGRATION_CLOCKS, 1) * timing.CLOCK_NS)


def test_column_enable_is_high_through_the_freeze():
    lines, _, reads, _ = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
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
    lines, light, reads, _ = freeze_stimulus.schedule(1500.0, INTEGRATION_CLOCKS)
    on = [time for time, level in light if level == 1.0]
    off = [time for time, level in light[1:] if level == 0.0]
    shutter_fall = reads["white_shutter"] - freeze_stimulus.SHUTTER_READ_NS
    assert on == [pytest.approx(shutter_fall - 20_000.0)]
    assert off[-1] == pytest.approx(shutter_fall)
    assert on[0] > reads["dark_held"]
    text = freeze_stimulus.stimulus(1500.0, INTEGRATION_CLOCKS)
    levels = re.search(r"ipd4 pd4 0 pwl\((.*)\)", text).group(1).split()
    assert f"{current_na:.6g}n" in levels and levels[-1] == "0"


def test_short_exposure_spreads_light_over_it():
    clocks = 100
    window_ns = (clocks + timing.FREEZE_CLOCKS) * timing.CLOCK_NS
    assert freeze_stimulus.full_white_na(clocks) * window_ns * 1e-3 == pytest.approx(38.4, rel=1e-9)


def test_lowpass_coefficients():
    text = freeze_stimulus.stimulus(1500.0, INTEGRATION_CLOCKS)
    weights = [int(value) for value in re.findall(r"\.csparam weight_\d = (-?\d+)", text)]
    assert weights == [1, 2, 1, 2, 4, 2, 1, 2, 1]
    assert re.search(r"vw4_2 w4_2_drive 0 pwl\(0 \{vdd\}\)", text)
    assert re.search(r"vw4_0 w4_0_drive 0 pwl\(0 0\)", text)


def test_bad_input_fails(tmp_path):
    with pytest.raises(ValueError):
        freeze_stimulus.schedule(1500.0, 0)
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
