# ----------------------------------------------------------------------------
# test_model_kernel.py  tests of the model runs and their figures
# ----------------------------------------------------------------------------
import json
import pathlib

import pytest

import characterise
import kernel_stimulus
import model_check
import model_kernel
from kernels import KERNELS, ORDER
from tables import InputError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def ideal_params(tmp_path, changes=()):
    """The ideal blocks of model_check with a multiplier of exact ratios."""
    listed = list(model_check.IDEAL)
    for sign in ("pos", "neg"):
        listed.append((f"multiplier_residue_{sign}", 0.0, "A"))
        for bit in range(4):
            listed.append((f"multiplier_direct_ratio_b{bit}_{sign}", (1 << bit) / 4, "A/A"))
            listed.append((f"multiplier_return_ratio_b{bit}_{sign}", (1 << bit) / 4, "A/A"))
            listed.append((f"multiplier_residue_b{bit}_{sign}", 0.0, "A"))
    listed += [("multiplier_natural_frequency", 2e9, "rad/s"), ("multiplier_damping", 1.0, "1")]
    changed = dict(changes)
    listed = [(name, changed.get(name, value), unit) for name, value, unit in listed]
    path = tmp_path / "params.txt"
    characterise.write_params(path, listed)
    return path


def run_check(tmp_path, params, exposure=0.5):
    plan = model_check.schedule(exposure)
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps(plan))
    windows = tmp_path / "windows.csv"
    assert model_kernel.main([str(params), str(schedule), "--windows", str(windows)]) == 0
    rows = [line.split(",") for line in windows.read_text().splitlines()[1:]]
    return {row[0]: float(row[5]) for row in rows}


# ---- events ------------------------------------------------------------------

def test_events_follow_the_stimulus():
    plan = model_check.schedule(0.5)
    listed = model_kernel.events(plan)
    assert [event[0] for event in listed] == sorted(event[0] for event in listed)
    currents = [event for event in listed if event[1] == "photocurrent" and event[3] > 0]
    assert len(currents) == 9
    assert currents[0][0] == pytest.approx(kernel_stimulus.frame_start_ns(1) + 5.0)
    full = kernel_stimulus.full_swing_na((kernel_stimulus.INTEGRATION_CLOCKS + kernel_stimulus.FREEZE_CLOCKS)
                                         * kernel_stimulus.CLOCK_NS)
    assert currents[0][3] == pytest.approx(0.5 * full * 1e-9)
    # the first slot's kernel is set at time zero, and Roberts' sign on input 4 is negative
    first = {(event[1], event[2]): event[3] for event in listed if event[0] == 0.0}
    assert first[("weight", 0)] == 8 and first[("sign", 4)] == 1
    assert listed[-1][1] == "stop"


def test_events_reject_a_short_frame():
    plan = model_check.schedule(0.5)
    plan["frames"][1]["exposure"] = [0.5] * 8
    with pytest.raises(InputError):
        model_kernel.events(plan)


def test_reference_errors(tmp_path):
    path = tmp_path / "windows.csv"
    path.write_text("kernel,row,column,held_v,expected_v,error_mv\nsobel,0,0,1,1,3.0\nsobel,0,1,1,1,-4.0\n")
    assert model_kernel.reference_errors(path)["sobel"] == pytest.approx(0.1 * (12.5 ** 0.5))
    path.write_text("kernel,row\nsobel,0\n")
    with pytest.raises(InputError):
        model_kernel.reference_errors(path)


def test_missing_params_fail(tmp_path):
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps(model_check.schedule(0.5)))
    assert model_kernel.main([str(tmp_path / "absent.txt"), str(schedule)]) == 1


# ---- the model itself --------------------------------------------------------------
# These run the Verilator build of make model, which make all reaches.

def test_model_bench_is_built():
    assert model_kernel.BENCH.is_file(), "run make model"


def test_ideal_model_gives_the_exact_kernels(tmp_path):
    # The storage node is read from the table at the shutter's fall, between
    # two rows, while the photodiode still moves by 0.2 mV a step at this
    # exposure, so the lowpass keeps a fraction of a millivolt.
    errors = run_check(tmp_path, ideal_params(tmp_path))
    assert set(errors) == set(ORDER)
    for name in ORDER:
        assert errors[name] == pytest.approx(0.0, abs=0.5)


def test_short_copy_lowers_the_lowpass(tmp_path):
    # The centre weight 4 on three units gives 15/16 of the lowpass.
    changes = [(f"multiplier_{side}_ratio_b2_{sign}", 0.75) for side in ("direct", "return") for sign in ("pos", "neg")]
    params = ideal_params(tmp_path, changes)
    errors = run_check(tmp_path, params, exposure=0.5)
    assert errors["lowpass"] == pytest.approx(-1000 * 0.5 / 16, rel=0.02)
    assert errors["roberts"] == pytest.approx(0.0, abs=0.2)


def test_hold_step_moves_the_output(tmp_path):
    errors = run_check(tmp_path, ideal_params(tmp_path, [("converter_hold_step", -3e-3)]))
    assert errors["sobel"] == pytest.approx(-3.0, abs=0.2)


def test_garbled_params_stop_the_model(tmp_path):
    params = ideal_params(tmp_path)
    params.write_text(params.read_text().replace("summer_offset", "summer_offset x", 1))
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps(model_check.schedule(0.5)))
    assert model_kernel.main([str(params), str(schedule)]) == 1


def test_missing_parameter_stops_the_model(tmp_path):
    params = ideal_params(tmp_path)
    params.write_text("\n".join(line for line in params.read_text().splitlines()
                                if not line.startswith("summer_damping")) + "\n")
    schedule = tmp_path / "schedule.json"
    schedule.write_text(json.dumps(model_check.schedule(0.5)))
    assert model_kernel.main([str(params), str(schedule)]) == 1


def test_gain_error_known_answer():
    result = {"lowpass": (0.0, [{"expected": 2.2, "error": -0.0625}])}
    assert model_check.gain_error(result) == pytest.approx(-6.25)
    with pytest.raises(InputError):
        model_check.gain_error({"lowpass": (0.0, [{"expected": 1.21, "error": 0.0}])})


def test_reset_read_column_only_when_asked(tmp_path):
    import kernel_error
    import model_records
    import tables
    params = ideal_params(tmp_path)
    with open(params, "a") as handle:
        handle.write("storage_return_slew 1e9 V/s\nstorage_return_time_constant 1e-9 s\n")
    frames = [{"exposure": [0.5] * 9, "weights": [list(KERNELS[name]) for name in ORDER]}]
    events = tmp_path / "events.txt"
    model_kernel.write_events(events, model_records.cds_events(frames))

    # the normal readers' 13 columns by default
    plain = tmp_path / "plain.dat"
    model_kernel.run_model(params, events, plain, 1, False)
    assert tables.read_table(plain, kernel_error.COLUMNS).shape[1] == 13

    # reset_read high at the strobes of the reset read alone
    flagged = tmp_path / "flagged.dat"
    model_kernel.run_model(params, events, flagged, 1, False, reset_read=True)
    table = tables.read_table(flagged, kernel_error.CDS_COLUMNS)
    strobes = kernel_error.falling_edges(table[:, 0], table[:, 2])
    flags = [kernel_error.value_at(table[:, 0], table[:, 13], strobe - kernel_error.HOLD_READ_S) for strobe in strobes]
    assert flags == [1.0] * len(ORDER) + [0.0] * len(ORDER)
