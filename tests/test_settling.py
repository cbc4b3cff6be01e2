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


# ---- overshoot ------------------------------------------------------------------

def ringing(tmp_path, steps, name="ring.dat", damping=0.5):
    """steps: (start, length, final) of 1 us slots; the output rings into each
    final value as a second-order system with a 10 ns natural period from
    the level it held when the previous slot ended (1.2 V at first)."""
    omega = 2 * math.pi / 10e-9
    damped = omega * math.sqrt(1 - damping**2)
    rows, time, level = [], 0.0, 1.2
    end = max(start + length for start, length, _ in steps) + 50e-9
    held = []
    for start, length, final in steps:
        held.append(level)
        level = final
    while time <= end:
        enable, out = 0.0, held[0]
        for (start, length, final), before in zip(steps, held):
            if start <= time < start + length:
                enable = 1.2
                elapsed = time - start
                decay = math.exp(-damping * omega * elapsed)
                shape = decay * (math.cos(damped * elapsed) + damping / math.sqrt(1 - damping**2) * math.sin(damped * elapsed))
                out = final + (before - final) * shape
            elif time >= start + length:
                out = final
        rows.append((time, enable, out))
        time += 0.1e-9
    path = tmp_path / name
    path.write_text("time col_en out\n" + "\n".join(f"{t:.10e} {e:.6f} {o:.9f}" for t, e, o in rows) + "\n")
    return path


def peak(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


def test_known_overshoot(tmp_path):
    # damping 0.5 peaks 16.3 % past the final value
    result = settling.overshoots(settling.read_table(ringing(tmp_path, [(100e-9, 1e-6, 2.2)])), 0.1)
    assert result[0][1] == pytest.approx(1.0, abs=1e-3)
    assert result[0][2] == pytest.approx(peak(0.5), abs=2e-3)


def test_overshoot_is_relative_to_the_step(tmp_path):
    full = settling.overshoots(settling.read_table(ringing(tmp_path, [(100e-9, 1e-6, 2.2)], "a.dat")), 0.1)
    half = settling.overshoots(settling.read_table(ringing(tmp_path, [(100e-9, 1e-6, 1.7)], "b.dat")), 0.1)
    assert half[0][1] == pytest.approx(0.5 * full[0][1], abs=1e-3)
    assert half[0][2] == pytest.approx(full[0][2], abs=2e-3)


def test_overshoot_doubles(tmp_path):
    # damping 0.2155 peaks near 50 %, about twice the 25 % of damping 0.4037
    light = settling.overshoots(settling.read_table(ringing(tmp_path, [(100e-9, 1e-6, 2.2)], "a.dat", 0.4037)), 0.1)
    heavy = settling.overshoots(settling.read_table(ringing(tmp_path, [(100e-9, 1e-6, 2.2)], "b.dat", 0.2155)), 0.1)
    assert light[0][2] == pytest.approx(0.25, abs=3e-3)
    assert heavy[0][2] == pytest.approx(0.50, abs=3e-3)


def test_falling_step_from_the_held_level(tmp_path):
    # The second slot starts from the 2.2 V that the first one held, 25 ns
    # after it, and falls by 1.5 V.
    path = ringing(tmp_path, [(100e-9, 1e-6, 2.2), (1.125e-6, 1e-6, 0.7)])
    result = settling.overshoots(settling.read_table(path), 0.1)
    assert [round(step, 3) for _, step, _ in result] == [1.0, -1.5]
    assert result[1][2] == pytest.approx(peak(0.5), abs=2e-3)


def test_overshoot_in_both_orders(tmp_path):
    first = ringing(tmp_path, [(100e-9, 1e-6, 2.2), (1.2e-6, 1e-6, 0.7)], "a.dat")
    second = ringing(tmp_path, [(100e-9, 1e-6, 0.7), (1.2e-6, 1e-6, 2.2)], "b.dat")
    one = settling.overshoots(settling.read_table(first), 0.1)
    other = settling.overshoots(settling.read_table(second), 0.1)
    assert [round(step, 3) for _, step, _ in one] == [1.0, -1.5]
    assert [round(step, 3) for _, step, _ in other] == [-0.5, 1.5]


def test_monotonic_step_has_no_overshoot(tmp_path):
    result = settling.overshoots(settling.read_table(write(tmp_path, [(100e-9, 1e-6, 2.2, 20e-9)])), 0.1)
    assert result[0][2] == pytest.approx(0.0, abs=1e-6)


def test_small_steps_left_out(tmp_path):
    path = ringing(tmp_path, [(100e-9, 1e-6, 1.25), (1.2e-6, 1e-6, 2.2)])
    result = settling.overshoots(settling.read_table(path), 0.1)
    assert len(result) == 1 and result[0][0] == pytest.approx(1.2e-6, abs=1e-9)


def test_only_small_steps_fail(tmp_path):
    assert settling.main([str(ringing(tmp_path, [(100e-9, 1e-6, 1.25)]))]) == 1


def test_overshoot_printed(tmp_path, capsys):
    assert settling.main([str(ringing(tmp_path, [(100e-9, 1e-6, 2.2)]))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_pct"]) == pytest.approx(100 * peak(0.5), abs=0.2)
    assert float(printed["step_v"]) == pytest.approx(1.0, abs=1e-3)
