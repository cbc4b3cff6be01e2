# ----------------------------------------------------------------------------
# test_kernel_error.py  tests of the kernel error measurement
# ----------------------------------------------------------------------------
import json

import numpy
import pytest

import kernel_error
import tables
from kernels import KERNELS
from tables import InputError

SLOTS = ["roberts", "lowpass"]
DARK = [2.30 + 0.01 * pixel for pixel in range(9)]


def window_signals(frame):
    return [0.05 * (pixel + 1) * frame for pixel in range(9)]


def build(tmp_path, offsets_mv, frames=3, rising_shift=0.0, track_shift=0.0):
    """A bench table with one dark frame, then frames whose held outputs miss by offsets_mv."""
    rows, time, step = [], 0.0, 1e-9
    schedule = {"frames": [{"window": None, "exposure": [0] * 9}], "slots": SLOTS}
    for frame in range(frames):
        if frame:
            schedule["frames"].append({"window": [0, frame - 1], "exposure": [0] * 9})
        signals = [0.0] * 9 if frame == 0 else window_signals(frame)
        stored = [DARK[pixel] - signals[pixel] for pixel in range(9)]
        # Shutter open while the storage nodes still move, so that the rising
        # edge would read other values than the falling edge.
        for tick in range(20):
            shutter = 3.3 if 2 <= tick < 12 else 0.0
            memories = [value + (rising_shift if tick < 11 else 0.0) for value in stored]
            rows.append([time, shutter, 0.0, 1.2] + memories)
            time += step
        for slot, name in enumerate(SLOTS):
            expected = 1.2 + sum(w * x for w, x in zip(KERNELS[name], signals)) / 8
            miss = 0.0 if frame == 0 else offsets_mv[(frame - 1) * len(SLOTS) + slot] / 1000
            for tick in range(10):
                sample = 1.2 if 4 <= tick < 8 else 0.0
                tracking = track_shift if tick < 4 else 0.0
                rows.append([time, 0.0, sample, expected + miss + tracking] + stored)
                time += step
    table = tmp_path / "kernel.dat"
    table.write_text("time shutter sample held m0 m1 m2 m3 m4 m5 m6 m7 m8\n"
                     + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    schedule_path = tmp_path / "schedule.json"
    schedule_path.write_text(json.dumps(schedule))
    return table, schedule_path


def run(table, schedule):
    frames, slots = kernel_error.read_schedule(schedule)
    return kernel_error.kernel_errors(kernel_error.read_table(table), frames, slots)


# ---- known answers -----------------------------------------------------------

def test_exact_outputs_give_zero(tmp_path):
    result = run(*build(tmp_path, [0, 0, 0, 0]))
    assert result["roberts"][0] == pytest.approx(0, abs=1e-6)
    assert result["lowpass"][0] == pytest.approx(0, abs=1e-6)


def test_rms_of_known_misses(tmp_path):
    # Roberts misses 10 and 20 mV, so its RMS is sqrt(250) mV = 1.581 % of 1 V.
    result = run(*build(tmp_path, [10, 30, 20, -30]))
    assert result["roberts"][0] == pytest.approx(1.5811, rel=1e-3)
    assert result["lowpass"][0] == pytest.approx(3.0, rel=1e-3)


def test_signal_is_dark_less_frame(tmp_path):
    # The held outputs follow the signal with its proper sign; a swapped
    # subtraction would leave an error of twice the kernel output.
    result = run(*build(tmp_path, [0, 0, 0, 0]))
    expected = [entry["expected"] for entry in result["lowpass"][1]]
    assert expected[0] > 1.2 + 0.2 and expected[1] > expected[0]
    assert result["lowpass"][0] == pytest.approx(0, abs=1e-6)


def test_reads_storage_at_falling_edge(tmp_path):
    result = run(*build(tmp_path, [0, 0, 0, 0], rising_shift=0.3))
    assert result["lowpass"][0] == pytest.approx(0, abs=1e-6)


def test_reads_held_value_before_strobe_falls(tmp_path):
    result = run(*build(tmp_path, [0, 0, 0, 0], track_shift=0.05))
    assert result["roberts"][0] == pytest.approx(0, abs=1e-6)


def test_worst_window_in_both_orders(tmp_path):
    first = run(*build(tmp_path, [5, 0, -40, 0]))["roberts"][1]
    second = run(*build(tmp_path, [-40, 0, 5, 0]))["roberts"][1]
    assert kernel_error.worst(first)["error"] == pytest.approx(-0.040, abs=1e-6)
    assert kernel_error.worst(second)["error"] == pytest.approx(-0.040, abs=1e-6)


# ---- bad input ---------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    _, schedule = build(tmp_path, [0, 0, 0, 0])
    assert kernel_error.main([str(tmp_path / "absent.dat"), str(schedule)]) == 1


def test_garbled_table_fails(tmp_path):
    table, schedule = build(tmp_path, [0, 0, 0, 0])
    lines = table.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    table.write_text("\n".join(lines) + "\n")
    assert kernel_error.main([str(table), str(schedule)]) == 1


def test_missing_frame_fails(tmp_path):
    table, schedule = build(tmp_path, [0, 0, 0, 0])
    data = json.loads(schedule.read_text())
    data["frames"].append({"window": [1, 1], "exposure": [0] * 9})
    schedule.write_text(json.dumps(data))
    assert kernel_error.main([str(table), str(schedule)]) == 1


def test_garbled_schedule_fails(tmp_path):
    table, schedule = build(tmp_path, [0, 0, 0, 0])
    schedule.write_text("{\"frames\": [")
    assert kernel_error.main([str(table), str(schedule)]) == 1


def test_prints_one_figure_per_kernel(tmp_path, capsys):
    table, schedule = build(tmp_path, [10, 30, 20, -30])
    assert kernel_error.main([str(table), str(schedule)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("error_pct = ")]
    assert [float(line.split()[-1]) for line in printed] == pytest.approx([1.5811, 3.0], rel=1e-3)


# ---- CDS pairing ---------------------------------------------------------------

def cds_table(frames, swapped=False, drop_strobe=False, flagless=False):
    """CDS frames of 1 ns rows: each storage node is held from the reset
    read's shutter fall at its reset level and from the signal read's at
    that less its signal, and the two slots of each read hold their own
    output before their strobe falls. The storage nodes move while the
    strobes run, so that a read taken at the wrong edge shows."""
    rows, time = [], 0.0
    for reset_levels, signals, reset_outputs, signal_outputs in frames:
        reads = [(reset_levels, reset_outputs, 1), ([r - s for r, s in zip(reset_levels, signals)], signal_outputs, 0)]
        if swapped:
            reads = [(levels, outputs, 1 - flag) for levels, outputs, flag in reads]
        for levels, outputs, flag in reads:
            for tick in range(60):
                shutter = 1.0 if tick < 10 else 0.0
                slot = 0 if tick < 35 else 1
                sample = 1.0 if any(25 + 25 * s <= tick < 32 + 25 * s for s in range(2)) else 0.0
                if drop_strobe and slot == 1 and flag == 0:
                    sample = 0.0
                moving = max(9 - tick, 0) * (0.1 if flag else 0.3)
                memories = [level + moving for level in levels]
                rows.append([time, shutter, sample, 1.2 + outputs[slot]] + memories
                            + ([] if flagless else [1.0 if flag and tick >= 15 else 0.0]))
                time += 1e-9
    return numpy.array(rows)


CDS_FRAMES = [
    ([2.10 + 0.01 * pixel for pixel in range(9)], [0.02 * (pixel + 1) for pixel in range(9)],
     [0.030, -0.010], [0.130, -0.250]),
    ([2.20 - 0.005 * pixel for pixel in range(9)], [0.4 - 0.03 * pixel for pixel in range(9)],
     [-0.020, 0.005], [0.300, 0.045]),
]


def test_cds_reads_pair_the_slots_of_a_frame():
    reads = kernel_error.cds_reads(cds_table(CDS_FRAMES), 2, 2)
    assert len(reads) == 2
    for read, (_, signals, reset_outputs, signal_outputs) in zip(reads, CDS_FRAMES):
        assert read["signals"] == pytest.approx(signals, abs=1e-9)
        assert read["reset"] == pytest.approx([1.2 + value for value in reset_outputs], abs=1e-9)
        # signal read less reset read, not the other way round and not halved
        assert read["outputs"] == pytest.approx([s - r for r, s in zip(reset_outputs, signal_outputs)], abs=1e-9)
    assert reads[0]["outputs"] == pytest.approx([0.100, -0.240], abs=1e-9)


def test_cds_reads_with_the_reads_swapped_fail():
    with pytest.raises(InputError, match="reset_read"):
        kernel_error.cds_reads(cds_table(CDS_FRAMES, swapped=True), 2, 2)


def test_cds_reads_with_a_strobe_missing_fail():
    with pytest.raises(InputError, match="strobes"):
        kernel_error.cds_reads(cds_table(CDS_FRAMES, drop_strobe=True), 2, 2)


def test_cds_reads_without_the_reset_read_column_fail():
    with pytest.raises(InputError, match="columns"):
        kernel_error.cds_reads(cds_table(CDS_FRAMES, flagless=True), 2, 2)


def test_cds_reads_of_the_wrong_frame_count_fail():
    with pytest.raises(InputError, match="shutter"):
        kernel_error.cds_reads(cds_table(CDS_FRAMES), 3, 2)
    with pytest.raises(InputError, match="strobes"):
        kernel_error.cds_reads(cds_table(CDS_FRAMES), 2, 3)


def test_cds_table_that_is_garbled_fails(tmp_path):
    path = tmp_path / "model.dat"
    lines = [" ".join(f"{value:.9e}" for value in row) for row in cds_table(CDS_FRAMES)]
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        tables.read_table(path, kernel_error.CDS_COLUMNS)
