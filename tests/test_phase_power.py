# ----------------------------------------------------------------------------
# test_phase_power.py  tests of the per-phase supply power
# ----------------------------------------------------------------------------
import json

import numpy
import pytest

import kernel_stimulus
import phase_power
from tables import InputError

SLOTS = 4
CURRENTS_UA = {"reset": 300.0, "integration": 320.0, "freeze": 700.0, "conversion": 600.0}


def build(tmp_path, frames=3, currents=CURRENTS_UA, vddd_current_ua=0.0, columns=5):
    """Supplies at 3.3 V and 1.2 V with a known VDDA current in each phase."""
    windows = phase_power.phase_windows(frames, kernel_stimulus.INTEGRATION_CLOCKS, SLOTS)
    stop = windows[-1]["conversion"][1] + 50.0
    time = numpy.arange(0.0, stop, 0.1)
    current = numpy.full(time.shape, 100e-6)
    for frame in windows:
        for phase, (start, end) in frame.items():
            current[(time >= start) & (time < end)] = currents[phase] * 1e-6
    rows = numpy.column_stack([time * 1e-9, numpy.full(time.shape, 3.3), numpy.full(time.shape, 1.2),
                               -current, numpy.full(time.shape, -vddd_current_ua * 1e-6)])
    table = tmp_path / "supply.dat"
    table.write_text("time v(vdda) v(vddd) i(vvdda) i(vvddd)\n"
                     + "\n".join(" ".join(f"{value:.9e}" for value in row[:columns]) for row in rows) + "\n")
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps({"frames": [{"window": None}] + [{"window": [0, k]} for k in range(frames - 1)],
                                    "slots": ["roberts", "sobel", "laplace", "lowpass"]}))
    return table, schedule


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_known_phase_currents(tmp_path, capsys):
    assert phase_power.main([str(path) for path in build(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    for phase, current in CURRENTS_UA.items():
        assert result[f"{phase}_power_mw"] == pytest.approx(3.3 * current * 1e-3, rel=2e-3)


def test_phases_are_not_swapped(tmp_path, capsys):
    swapped = dict(CURRENTS_UA, freeze=CURRENTS_UA["conversion"], conversion=CURRENTS_UA["freeze"])
    phase_power.main([str(path) for path in build(tmp_path, currents=swapped)])
    result = figures(capsys.readouterr().out)
    assert result["freeze_power_mw"] == pytest.approx(3.3 * 0.6, rel=2e-3)
    assert result["conversion_power_mw"] == pytest.approx(3.3 * 0.7, rel=2e-3)


def test_logic_supply_counts(tmp_path, capsys):
    phase_power.main([str(path) for path in build(tmp_path, vddd_current_ua=50.0)])
    result = figures(capsys.readouterr().out)
    assert result["reset_power_mw"] == pytest.approx(3.3 * 0.3 + 1.2 * 0.05, rel=2e-3)


def test_dark_frame_is_left_out(tmp_path):
    table, _ = build(tmp_path, frames=3)
    data = numpy.loadtxt(table, skiprows=1)
    result = phase_power.phase_power(data, 3, kernel_stimulus.INTEGRATION_CLOCKS, SLOTS)
    assert result["reset"] == pytest.approx(0.99, rel=2e-3)
    with pytest.raises(InputError):
        phase_power.phase_power(data, 1, kernel_stimulus.INTEGRATION_CLOCKS, SLOTS)


def test_short_table_fails(tmp_path, capsys):
    table, schedule = build(tmp_path, frames=3)
    schedule.write_text(json.dumps({"frames": [{"window": None}] + [{"window": [0, k]} for k in range(5)],
                                    "slots": ["roberts", "sobel", "laplace", "lowpass"]}))
    assert phase_power.main([str(table), str(schedule)]) == 1
    assert "outside the table" in capsys.readouterr().err


def test_garbled_or_missing_input_fails(tmp_path):
    table, schedule = build(tmp_path, columns=4)
    assert phase_power.main([str(table), str(schedule)]) == 1
    table, schedule = build(tmp_path)
    assert phase_power.main([str(tmp_path / "none.dat"), str(schedule)]) == 1
    schedule.write_text("{not json")
    assert phase_power.main([str(table), str(schedule)]) == 1
