# ----------------------------------------------------------------------------
# test_settling.py  tests of the settling-time measurement
# ----------------------------------------------------------------------------
import math

import pytest

import settling

STEP = 1e-9


def write(tmp_path, pulses, name="settle.dat"):
    """pulses: (start, length, final, tau) in seconds and volts; output relaxes to 1.2 V between them."""
    rows, time, end = [], 0.0, max(start + length for start, length, _, _ in pulses) + 200e-9
    while time <= end:
        enable, out = 0.0, 1.2
        for start, length, final, tau in pulses:
            if start <= time < start + length:
                enable = 1.2
                out = final + (1.2 - final) * math.exp(-(time - start) / tau)
            elif start + length <= time < start + length + 100e-9:
                out = 1.2 + 0.3 * math.exp(-(time - start - length) / 5e-9)
        rows.append((time, enable, out))
        time += STEP
    path = tmp_path / name
    path.write_text("time col_en out\n" + "\n".join(f"{t:.9e} {e:.6f} {o:.9f}" for t, e, o in rows) + "\n")
    return path


def test_known_time_constant(tmp_path):
    # 1.0 V step with tau = 20 ns leaves a 10 mV band at 20 ns * ln(100) = 92.1 ns.
    result = settling.settling_times(settling.read_table(write(tmp_path, [(100e-9, 1e-6, 2.2, 20e-9)])), 0.01)
    assert result[0][2] == pytest.approx(92.1e-9, abs=1.5e-9)
    assert result[0][1] == pytest.approx(2.2, abs=1e-6)


def test_falling_step(tmp_path):
    result = settling.settling_times(settling.read_table(write(tmp_path, [(100e-9, 1e-6, 0.7, 10e-9)])), 0.01)
    assert result[0][2] == pytest.approx(10e-9 * math.log(50), abs=1.5e-9)


def test_each_pulse_in_both_orders(tmp_path):
    slow_first = write(tmp_path, [(100e-9, 600e-9, 2.2, 30e-9), (1000e-9, 600e-9, 1.7, 10e-9)], "a.dat")
    fast_first = write(tmp_path, [(100e-9, 600e-9, 1.7, 10e-9), (1000e-9, 600e-9, 2.2, 30e-9)], "b.dat")
    first = [seconds for _, _, seconds in settling.settling_times(settling.read_table(slow_first), 0.01)]
    second = [seconds for _, _, seconds in settling.settling_times(settling.read_table(fast_first), 0.01)]
    assert first[0] == pytest.approx(second[1], abs=1e-9)
    assert first[1] == pytest.approx(second[0], abs=1e-9)
    assert first[0] > 2 * first[1]


def test_timed_from_rising_edge(tmp_path):
    # The output kicks after the falling edge; a falling-edge reference would
    # report a different time.
    result = settling.settling_times(settling.read_table(write(tmp_path, [(300e-9, 500e-9, 1.7, 10e-9)])), 0.01)
    assert result[0][0] == pytest.approx(300e-9, abs=1e-9)
    assert result[0][2] == pytest.approx(10e-9 * math.log(50), abs=1.5e-9)


def test_missing_file_fails(tmp_path):
    assert settling.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, [(100e-9, 1e-6, 2.2, 20e-9)])
    lines = path.read_text().splitlines()
    lines[50] = "1.0e-7 garbage"
    path.write_text("\n".join(lines) + "\n")
    assert settling.main([str(path)]) == 1


def test_no_enable_fails(tmp_path):
    path = tmp_path / "flat.dat"
    path.write_text("\n".join(f"{k * 1e-9} 0 1.2" for k in range(100)) + "\n")
    assert settling.main([str(path)]) == 1


def test_short_pulses_left_out(tmp_path):
    path = write(tmp_path, [(100e-9, 75e-9, 1.5, 40e-9), (400e-9, 1e-6, 2.2, 20e-9)])
    result = settling.settling_times(settling.read_table(path), 0.01, shortest=500e-9)
    assert len(result) == 1 and result[0][0] == pytest.approx(400e-9, abs=1e-9)


def test_only_short_pulses_fail(tmp_path):
    path = write(tmp_path, [(100e-9, 75e-9, 1.5, 40e-9)])
    assert settling.main([str(path), "--shortest", "5e-7"]) == 1
