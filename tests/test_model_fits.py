# ----------------------------------------------------------------------------
# test_model_fits.py  tests of the model's block fits
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

import model_fits
from tables import InputError


# ---- pixel -------------------------------------------------------------------

def test_pixel_transfer_known_answer():
    charges = numpy.linspace(0, 60e-15, 9)
    photodiode = charges / 57e-15
    storage = 0.81 * photodiode - 0.02 * photodiode ** 2
    fit = model_fits.pixel_transfer(charges, photodiode, storage)
    assert fit["capacitance"] == pytest.approx(57e-15, rel=1e-6)
    assert fit["gain"] == pytest.approx(0.81, rel=1e-6)
    assert fit["curvature"] == pytest.approx(-0.02, rel=1e-4)


def test_pixel_transfer_rejects_a_rising_photodiode():
    charges = numpy.linspace(0, 60e-15, 9)
    with pytest.raises(InputError):
        model_fits.pixel_transfer(charges, -charges / 57e-15, charges)


def test_falling_edges_interpolate_the_crossing():
    time = numpy.arange(10.0)
    line = numpy.array([0, 1, 1, 1, 0, 0, 1, 1, 0, 0], float)
    assert model_fits.falling_edges(time, line) == pytest.approx([3.5, 7.5])


def test_interpolate_outside_the_run_fails():
    with pytest.raises(InputError):
        model_fits.interpolate(numpy.arange(3.0), numpy.arange(3.0), 5.0)


# ---- transconductor ------------------------------------------------------------

def synthetic_pair(resistance=89e3, tail=11e-6, slope=0.054, keepalive=0.5e-6, offset=0.0):
    x = numpy.linspace(-0.1, 0.9, 200)
    half = numpy.array([model_fits.pair_current(value, resistance, tail, slope) for value in x]) + offset / 2
    current_a, current_b = keepalive + tail + half, keepalive + tail - half
    source_a = 2.5 - 0.5 * half * resistance
    source_b = 2.5 + 0.5 * half * resistance
    return x, current_a, current_b, source_a, source_b, keepalive


def test_pair_current_solves_its_equation():
    current = model_fits.pair_current(0.5, 89e3, 11e-6, 0.054)
    assert current * 89e3 + 0.054 * math.log((11e-6 + current) / (11e-6 - current)) == pytest.approx(0.5, abs=1e-9)
    assert model_fits.pair_current(-0.5, 89e3, 11e-6, 0.054) == pytest.approx(-current, rel=1e-9)


def test_transconductor_fit_recovers_the_pair():
    fit = model_fits.transconductor_fit(*synthetic_pair())
    assert fit["resistance"] == pytest.approx(89e3, rel=1e-6)
    assert fit["tail"] == pytest.approx(11e-6, rel=1e-6)
    assert fit["slope"] == pytest.approx(0.054, rel=1e-3)
    assert fit["offset"] == pytest.approx(0, abs=1e-12)


def test_transconductor_fit_keeps_the_offset_sign():
    fit = model_fits.transconductor_fit(*synthetic_pair(offset=40e-9))
    assert fit["offset"] == pytest.approx(40e-9, rel=1e-3)


def test_transconductor_fit_rejects_a_short_sweep():
    x, *rest = synthetic_pair()
    with pytest.raises(InputError):
        model_fits.transconductor_fit(x * 0.1, *rest)


def test_ramp_average_cancels_a_lag():
    time = numpy.linspace(0, 2.0, 2001)
    x = numpy.where(time < 1.0, time, 2.0 - time)
    lagging = 3 * x + numpy.where(time < 1.0, 0.1, -0.1)
    grid, averaged = model_fits.ramp_average(time, x, [lagging], 0.0, 1.0, 50)
    assert averaged == pytest.approx(3 * grid, abs=1e-6)


def test_ramp_average_needs_both_ramps():
    time = numpy.linspace(0, 1.0, 100)
    with pytest.raises(InputError):
        model_fits.ramp_average(time, time, [time], 0.0, 2.0, 10)


# ---- multiplier ----------------------------------------------------------------

def synthetic_multiplier(direct, returned, residue=-2e-9, base=10.5e-6, step=5e-6):
    points = {}
    for sign_index in (0, 1):
        for code in [16 * sign_index] + [16 * sign_index + (1 << bit) for bit in range(4)]:
            magnitude = code % 16
            bit = magnitude.bit_length() - 1
            for side in ("a", "b"):
                listed = []
                for moved in (0.0, step):
                    ia = base + (moved if side == "a" else 0.0)
                    ib = base + (moved if side == "b" else 0.0)
                    d_in, r_in = (ia, ib) if sign_index == 0 else (ib, ia)
                    sink = residue + (direct[bit] * d_in - returned[bit] * r_in if magnitude else 0.0)
                    listed.append((ia, ib, sink))
                points[(code, side)] = listed
    return points


def test_multiplier_fit_ratios_of_each_bit():
    direct = [0.25, 0.5, 0.75, 2.0]
    returned = [0.251, 0.502, 1.004, 2.008]
    fit = model_fits.multiplier_fit(synthetic_multiplier(direct, returned))
    for bit in range(4):
        for sign in ("pos", "neg"):
            assert fit[f"direct_ratio_b{bit}_{sign}"] == pytest.approx(direct[bit], rel=1e-9)
            assert fit[f"return_ratio_b{bit}_{sign}"] == pytest.approx(returned[bit], rel=1e-9)
            assert fit[f"residue_b{bit}_{sign}"] == pytest.approx(0, abs=1e-15)
    assert fit["residue_pos"] == pytest.approx(-2e-9)


def test_multiplier_fit_needs_every_bit():
    points = synthetic_multiplier([0.25, 0.5, 1, 2], [0.25, 0.5, 1, 2])
    del points[(4, "b")]
    with pytest.raises(InputError):
        model_fits.multiplier_fit(points)


# ---- summer --------------------------------------------------------------------

def test_summer_fit_known_loop():
    current = numpy.linspace(-60e-6, 100e-6, 161)
    gain, feedback, offset = 2500.0, 25e3, 1e-3
    out = 1.2 + offset + feedback * current * gain / (1 + gain)
    out = numpy.clip(out, 0.05, 3.1)
    summing = 1.2 - (out - 1.2 - offset) / gain
    summing = numpy.where((out <= 0.05) | (out >= 3.1), 1.5, summing)
    fit = model_fits.summer_fit(current, out, summing, 1.2)
    assert fit["feedback"] == pytest.approx(feedback, rel=1e-3)
    assert fit["gain"] == pytest.approx(gain, rel=1e-2)
    assert fit["offset"] == pytest.approx(offset, abs=1e-6)
    assert fit["high"] < 3.1 and fit["low"] > 0.05


def test_summer_fit_rejects_an_open_loop():
    current = numpy.linspace(-60e-6, 100e-6, 161)
    with pytest.raises(InputError):
        model_fits.summer_fit(current, numpy.full(161, 3.0), numpy.full(161, 0.2), 1.2)


def test_second_order_fit_recovers_a_step():
    time = numpy.linspace(0, 400e-9, 2001)
    response = 1.2 + 1.0 * model_fits.second_order_step(time - 100e-9, 7.5e7, 0.64) * (time >= 100e-9)
    fit = model_fits.second_order_fit(time, response, 100e-9)
    assert fit["frequency"] == pytest.approx(7.5e7, rel=1e-2)
    assert fit["damping"] == pytest.approx(0.64, rel=1e-2)


def test_second_order_fit_overdamped():
    time = numpy.linspace(0, 400e-9, 2001)
    response = -2.0 * model_fits.second_order_step(time, 1e8, 1.8)
    fit = model_fits.second_order_fit(time, response, 0.0)
    assert fit["damping"] == pytest.approx(1.8, rel=2e-2)


def test_second_order_fit_rejects_a_flat_response():
    with pytest.raises(InputError):
        model_fits.second_order_fit(numpy.linspace(0, 1e-6, 100), numpy.ones(100), 1e-7)


# ---- converter, noise and mismatch -----------------------------------------------

def test_hold_fit_parabola():
    levels = numpy.array([0.6, 0.9, 1.2, 1.5, 1.8])
    steps = -3.5e-3 + 4e-3 * (levels - 1.2) + 2e-3 * (levels - 1.2) ** 2
    fit = model_fits.hold_fit(levels, steps, 1.2)
    assert fit["step"] == pytest.approx(-3.5e-3, rel=1e-6)
    assert fit["slope"] == pytest.approx(4e-3, rel=1e-6)
    assert fit["curvature"] == pytest.approx(2e-3, rel=1e-6)


def test_noise_split():
    fit = model_fits.noise_split(0.3e-3, 0.5e-3, 1.0)
    assert fit["output"] == pytest.approx(0.3e-3)
    assert fit["input"] == pytest.approx(0.4e-3)
    with pytest.raises(InputError):
        model_fits.noise_split(0.5e-3, 0.3e-3, 1.0)


def mismatch_lines(offsets, scale=1.0):
    lines = [["x", "0", "0.25"]]
    for index, offset in enumerate(offsets):
        gain = 2 / 99e3 * (1 + 0.01 * (index % 2))
        difference = [gain * (0 + offset), gain * (0.25 + offset)]
        lines.append(["gm", str(index), str(11e-6 + difference[0] / 2), str(11e-6 + difference[1] / 2),
                      str(11e-6 - difference[0] / 2), str(11e-6 - difference[1] / 2),
                      str(1.2 + offset), str(1.2 + offset)])
    for bit in range(4):
        lines.append(["config", str(bit)])
        for index in range(len(offsets)):
            ratio = (1 << bit) / 4 * (1 + scale * (0.01 if index % 2 else -0.01))
            base = 10.5e-6
            lines.append(["pa", str(index)] + [str(value) for value in (base, base + 5e-6, base, base + 5e-6)])
            lines.append(["pb", str(index)] + [str(value) for value in (base, base, base + 5e-6, base + 5e-6)])
            sinks = (0.0, ratio * 5e-6, -ratio * 5e-6, 0.0)
            lines.append(["sink", str(index)] + [str(value) for value in sinks])
    return lines


def test_mismatch_fit_sigmas():
    offsets = [-2e-3, 2e-3, -2e-3, 2e-3]
    fit = model_fits.mismatch_fit(mismatch_lines(offsets), 1.2)
    assert fit["offset"] == pytest.approx(numpy.std(offsets, ddof=1), rel=1e-6)
    assert fit["summer"] == pytest.approx(numpy.std(offsets, ddof=1), rel=1e-6)
    assert fit["resistance"] == pytest.approx(numpy.std([1, 1.01, 1, 1.01], ddof=1) / 1.005, rel=1e-3)
    for bit in range(4):
        assert fit["ratio"][bit] == pytest.approx(numpy.std([-0.01, 0.01] * 4, ddof=1), rel=1e-6)


def test_mismatch_fit_scales_with_spread():
    wide = model_fits.mismatch_fit(mismatch_lines([-2e-3, 2e-3, 0.0], scale=2.0), 1.2)
    narrow = model_fits.mismatch_fit(mismatch_lines([-2e-3, 2e-3, 0.0], scale=1.0), 1.2)
    assert wide["ratio"][3] == pytest.approx(2 * narrow["ratio"][3], rel=1e-2)


def test_mismatch_fit_rejects_garbled_lines():
    lines = mismatch_lines([-2e-3, 2e-3, 0.0])
    lines[3][3] = "1.2x"
    with pytest.raises(InputError):
        model_fits.mismatch_fit(lines, 1.2)
    with pytest.raises(InputError):
        model_fits.mismatch_fit([line for line in mismatch_lines([0.0, 1e-3, 2e-3]) if line[0] != "x"], 1.2)


def test_pair_currents_match_the_scalar_solution():
    x = numpy.array([-0.2, 0.0, 0.3, 0.9])
    listed = model_fits.pair_currents(x, 89e3, 11e-6, 0.054)
    assert listed == pytest.approx([model_fits.pair_current(value, 89e3, 11e-6, 0.054) for value in x], rel=1e-9)
