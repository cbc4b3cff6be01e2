# ----------------------------------------------------------------------------
# test_model_records.py  tests of the model records' measurements
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

import kernel_stimulus
import make_images
import model_kernel
import model_records
from kernels import KERNELS, ORDER
from tables import InputError
from timing import CLOCK_NS, REOPEN_CLOCKS


def write(tmp_path, text, name="image.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- images and windows --------------------------------------------------------

def test_image_is_read_without_comments(tmp_path):
    path = write(tmp_path, "# generated\n0.1 0.2 0.3 0.4\n0.5 0.6 0.7 0.8\n\n0.9 1.0 1.1 1.2\n")
    assert model_records.read_image(path) == [[0.1, 0.2, 0.3, 0.4], [0.5, 0.6, 0.7, 0.8], [0.9, 1.0, 1.1, 1.2]]


@pytest.mark.parametrize("text", ["0 0 0\n0 0 0\n", "0 0 0\n0 0\n0 0 0\n", "0 0 0\n0 x 0\n0 0 0\n",
                                  "0 0 0\n0 -0.1 0\n0 0 0\n", "0 0 0\n0 nan 0\n0 0 0\n", ""])
def test_short_ragged_or_garbled_image_fails(tmp_path, text):
    with pytest.raises(InputError):
        model_records.read_image(write(tmp_path, text))


def test_missing_image_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        model_records.read_image(tmp_path / "none.txt")


def test_windows_run_in_raster_order_with_rows_before_columns():
    image = [[10 * row + column for column in range(5)] for row in range(4)]
    found = model_records.windows(image)
    assert [window for window, _ in found] == [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2)]
    assert found[5][1] == [12, 13, 14, 22, 23, 24, 32, 33, 34]


def test_output_map_places_each_window_at_its_corner():
    entries = [{"window": (row, column), "value": 10 * row + column} for row in range(2) for column in range(3)]
    picture = model_records.output_map(entries, 4, 5, "value")
    assert picture.shape == (2, 3)
    assert picture[1, 2] == 12 and picture[0, 1] == 1


def test_output_map_with_a_window_missing_fails():
    entries = [{"window": (0, 0), "value": 1.0}]
    with pytest.raises(InputError):
        model_records.output_map(entries, 4, 4, "value")


# ---- statistics ------------------------------------------------------------------

def test_rms_is_in_percent_of_full_scale():
    assert model_records.rms_percent([0.003, -0.004]) == pytest.approx(100 * math.sqrt(12.5e-6))


@pytest.mark.parametrize("values", [[], [0.001, float("nan")], [float("inf")]])
def test_rms_of_nothing_or_not_finite_fails(values):
    with pytest.raises(InputError):
        model_records.rms_percent(values)


def test_spread_is_the_mean_and_sample_deviation():
    mean, sigma = model_records.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(14.0 / 3.0))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_spread_of_too_few_or_not_finite_fails(values):
    with pytest.raises(InputError):
        model_records.spread(values)


def test_histogram_bins_are_aligned_and_count_every_value():
    bins = model_records.histogram([0.1, 0.4, 0.6, -0.2, 0.5], 0.5)
    assert bins == [(-0.5, 0.0, 1), (0.0, 0.5, 2), (0.5, 1.0, 2)]


@pytest.mark.parametrize("values, width", [([], 0.5), ([1.0, float("nan")], 0.5), ([1.0], 0.0)])
def test_histogram_of_bad_input_fails(values, width):
    with pytest.raises(InputError):
        model_records.histogram(values, width)


def test_largest_takes_the_largest_magnitude_in_both_orders():
    pairs = [("a", 0.002), ("b", -0.005), ("c", 0.004)]
    assert model_records.largest(pairs) == ("b", -0.005)
    assert model_records.largest(reversed(pairs)) == ("b", -0.005)
    with pytest.raises(InputError):
        model_records.largest([])


# ---- events ------------------------------------------------------------------------

def test_kernel_events_match_the_kernel_stimulus():
    patch = [[(row * 6 + column) / 36 for column in range(6)] for row in range(6)]
    frames = kernel_stimulus.frames(patch)
    schedule = {"frames": frames, "slots": list(ORDER),
                "stop_ns": kernel_stimulus.frame_start_ns(len(frames)) + kernel_stimulus.CLOCK_NS}
    weighted = [{"exposure": frame["exposure"], "weights": [list(KERNELS[name]) for name in ORDER]} for frame in frames]
    assert sorted(model_records.events(weighted)) == sorted(model_kernel.events(schedule))


def test_events_with_wrong_counts_fail():
    with pytest.raises(InputError):
        model_records.events([{"exposure": [0.0] * 8, "weights": [[0] * 9] * 4}])
    with pytest.raises(InputError):
        model_records.events([{"exposure": [0.0] * 9, "weights": [[0] * 9] * 3}])
    with pytest.raises(ValueError):
        model_records.events([{"exposure": [0.0] * 9, "weights": [[16] + [0] * 8] * 4}])


# ---- measurement -----------------------------------------------------------------

FRAME_NS = 100


def synthetic_table(signals, outputs, drop_strobe=False):
    """Frames of FRAME_NS at 1 ns rows: the shutter falls at 20 ns, each
    storage node sits at 1.0 V less its signal, and the four strobes fall at
    40, 55, 70 and 85 ns with the held output set before each."""
    rows = []
    for frame, (signal, output) in enumerate(zip(signals, outputs)):
        for step in range(FRAME_NS):
            slot = min(max((step - 26) // 15, 0), 3)
            high = any(30 + 15 * s <= step < 40 + 15 * s for s in range(4))
            if drop_strobe and frame == 1 and 60 <= step < 70:
                high = False
            moment = (frame * FRAME_NS + step) * 1e-9
            rows.append([moment, 1.0 if step < 20 else 0.0, 1.0 if high else 0.0, 1.2 + output[slot]]
                        + [1.0 - value for value in signal])
    return numpy.array(rows)


def test_measure_returns_signals_and_outputs_in_order():
    signals = [[0.0] * 9, [0.01 * (pixel + 1) for pixel in range(9)], [0.3 - 0.02 * pixel for pixel in range(9)]]
    outputs = [[0.0] * 4, [0.1, -0.2, 0.05, 0.3], [-0.4, 0.15, 0.25, -0.05]]
    measured = model_records.measure(synthetic_table(signals, outputs), 3)
    assert len(measured) == 2
    for entry, signal, output in zip(measured, signals[1:], outputs[1:]):
        assert entry["signals"] == pytest.approx(signal, abs=1e-9)
        assert entry["outputs"] == pytest.approx(output, abs=1e-9)


def test_measure_with_a_strobe_missing_fails():
    signals = [[0.0] * 9, [0.1] * 9]
    outputs = [[0.0] * 4, [0.1] * 4]
    with pytest.raises(InputError, match="strobes"):
        model_records.measure(synthetic_table(signals, outputs, drop_strobe=True), 2)
    with pytest.raises(InputError, match="shutter"):
        model_records.measure(synthetic_table(signals, outputs), 3)


# ---- transfer ----------------------------------------------------------------------

def test_transfer_frames_carry_every_weight_once_an_exposure_on_the_centre():
    frames = model_records.transfer_frames()
    assert len(frames) == model_records.TRANSFER_STEPS * 8
    exposures = sorted({frame["exposure"][model_records.CENTRE] for frame in frames})
    assert exposures[0] == 0.0 and exposures[-1] == pytest.approx(1.2)
    for step in range(model_records.TRANSFER_STEPS):
        listed = [weight for frame in frames[8 * step:8 * step + 8] for weight in frame["listed"]]
        assert sorted(weight for weight in listed if weight is not None) == list(range(-15, 16))
    for frame in frames:
        assert sum(1 for value in frame["exposure"] if value) <= 1
        for vector, weight in zip(frame["weights"], frame["listed"]):
            assert vector[model_records.CENTRE] == (weight or 0)
            assert sum(abs(value) for value in vector) == abs(weight or 0)


def test_transfer_error_is_output_less_w_x_over_8():
    frames = [{"listed": [-15, 8, None, 1]}]
    signals = [0.0] * 9
    signals[model_records.CENTRE] = 0.4
    measured = [{"signals": signals, "outputs": [-0.74, 0.41, 0.0, 0.048]}]
    points = model_records.transfer_points(frames, measured)
    assert [point["weight"] for point in points] == [-15, 8, 1]
    assert [point["error"] for point in points] == pytest.approx([0.01, 0.01, -0.002])


def test_worst_per_weight_respects_the_signal_range_in_both_orders():
    points = [{"weight": 3, "x": 0.1, "error": 0.001}, {"weight": 3, "x": 0.45, "error": -0.004},
              {"weight": 3, "x": 0.58, "error": 0.009}, {"weight": -2, "x": 0.2, "error": 0.002}]
    for listed in (points, points[::-1]):
        inside = model_records.worst_per_weight(listed, 0.5)
        assert inside == {-2: (0.2, 0.002), 3: (0.45, -0.004)}
        assert model_records.worst_per_weight(listed)[3] == (0.58, 0.009)


# ---- generator and command line ----------------------------------------------------

def test_generated_images_say_so_and_show_their_shapes(tmp_path):
    assert make_images.main(["make_images.py", str(tmp_path)]) == 0
    for name in make_images.SHAPES:
        path = tmp_path / f"{name}.txt"
        assert path.read_text().startswith("# make_images.py output, generated")
        image = model_records.read_image(path)
        assert len(image) == len(image[0]) == make_images.SIZE
        assert all(0.0 <= value <= 1.0 for row in image for value in row)
    disc = model_records.read_image(tmp_path / "disc.txt")
    assert disc[8][8] == pytest.approx(make_images.BRIGHT) and disc[0][0] == pytest.approx(make_images.DARK)
    edge = model_records.read_image(tmp_path / "edge.txt")
    assert edge[0][0] == pytest.approx(make_images.DARK) and edge[15][15] == pytest.approx(make_images.BRIGHT)
    gradient = model_records.read_image(tmp_path / "gradient.txt")
    assert gradient[0][0] < gradient[0][15] < gradient[15][15]


@pytest.mark.parametrize("params", ["typ", "typ=", "typ=/none/params.txt"])
def test_missing_or_garbled_params_fail(tmp_path, params):
    assert model_records.main(["transfer", "--params", params, "--out", str(tmp_path)]) == 1


def test_parallel_keeps_the_order_of_tasks():
    assert model_records.parallel(abs, [-3, 1, -2, 5], 2) == [3, 1, 2, 5]
    assert model_records.parallel(abs, [-3, 1], 1) == [3, 1]


# ---- CDS events ---------------------------------------------------------------------

def cds_frames(count):
    return [{"exposure": [0.1 * (index + pixel) for pixel in range(9)],
             "weights": [list(KERNELS[name]) for name in ORDER]} for index in range(count)]


def test_cds_events_set_the_mode_and_the_shortest_exposure():
    listed = model_records.cds_events(cds_frames(2))
    settings = {name: value for moment, name, _, value in listed if moment == 0.0 and name in ("cds", "t_int", "n_slots")}
    assert settings == {"cds": 1, "t_int": 0, "n_slots": len(ORDER) - 1}
    edges = model_records.cds_frame_edges(1)
    assert edges["freeze"] - edges["reopen"] == REOPEN_CLOCKS * CLOCK_NS
    assert [moment for moment, name, _, _ in listed if name == "stop"] == [model_records.cds_frame_entry_ns(2) + 2 * CLOCK_NS]


def test_cds_exposure_one_is_full_swing_between_the_shutter_falls():
    edges = model_records.cds_frame_edges(0)
    exposure_s = (edges["shutter_close"] - edges["reset_read"]["shutter_close"]) * 1e-9
    assert model_records.cds_full_current_a() * exposure_s == pytest.approx(kernel_stimulus.FULL_SWING_FC * 1e-15)
    listed = model_records.cds_events(cds_frames(2))
    currents = [(moment, index, value) for moment, name, index, value in listed if name == "photocurrent"]
    assert len(currents) == 18
    second = [value for moment, index, value in currents if moment > edges["end"]]
    assert second == pytest.approx([0.1 * (1 + pixel) * model_records.cds_full_current_a() for pixel in range(9)])


def test_cds_weights_change_in_clock_9_of_every_slot_of_both_reads():
    listed = model_records.cds_events(cds_frames(2))
    changes = sorted({moment for moment, name, _, _ in listed if name == "weight"})
    expected = [0.0]
    for index in range(2):
        edges = model_records.cds_frame_edges(index)
        expected += [slot["coefficient_change"] for read in (edges["reset_read"], edges) for slot in read["slots"]]
    assert changes == pytest.approx(expected)

    # the slot after a change runs the next kernel, in both reads
    laplace = [moment for moment, name, index, value in listed if name == "weight" and index == 1 and value == 1]
    edges = model_records.cds_frame_edges(0)
    assert laplace == pytest.approx([edges["reset_read"]["slots"][1]["coefficient_change"], edges["slots"][1]["coefficient_change"],
                                     model_records.cds_frame_edges(1)["reset_read"]["slots"][1]["coefficient_change"],
                                     model_records.cds_frame_edges(1)["slots"][1]["coefficient_change"]])


def test_cds_events_with_wrong_counts_fail():
    with pytest.raises(InputError):
        model_records.cds_events([{"exposure": [0.0] * 8, "weights": [[0] * 9] * 4}])
    with pytest.raises(InputError):
        model_records.cds_events([{"exposure": [0.0] * 9, "weights": [[0] * 9] * 3}])


# ---- the model itself --------------------------------------------------------------
# These run the Verilator build of make model.

def test_ideal_model_gives_the_exact_kernels_on_an_image(tmp_path):
    from test_model_kernel import ideal_params
    image = [[0.1 * column + 0.05 * row for column in range(4)] for row in range(3)]
    result = model_records.kernel_windows(ideal_params(tmp_path), model_records.windows(image))
    assert [entry["window"] for entry in result["sobel"]] == [(0, 0), (0, 1)]
    for name in ORDER:
        for entry in result[name]:
            assert entry["error"] == pytest.approx(0.0, abs=0.5e-3)
    # a ramp of 0.1 a column to the right gives Sobel 0.1 of full swing, positive
    sobel = result["sobel"][0]
    assert sobel["exact"] > 0
    assert sobel["output"] == pytest.approx(sobel["exact"], rel=0.02)


def test_ideal_model_transfer_follows_w_x_over_8(tmp_path):
    from test_model_kernel import ideal_params
    frames = [frame for frame in model_records.transfer_frames() if frame["exposure"][model_records.CENTRE] == 0.8]
    points = model_records.transfer_points(frames, model_records.run_frames(ideal_params(tmp_path), frames))
    assert sorted(point["weight"] for point in points) == list(range(-15, 16))
    for point in points:
        assert point["error"] == pytest.approx(0.0, abs=0.5e-3)
    fifteen = [point for point in points if point["weight"] == -15][0]
    assert fifteen["output"] == pytest.approx(-15 * fifteen["x"] / 8, rel=0.01)


def test_a_model_that_stops_fails_the_record(tmp_path):
    from test_model_kernel import ideal_params
    params = ideal_params(tmp_path)
    params.write_text("\n".join(line for line in params.read_text().splitlines()
                                if not line.startswith("summer_offset ")) + "\n")
    image = write(tmp_path, "0.1 0.2 0.3\n0.4 0.5 0.6\n0.7 0.8 0.9\n")
    arguments = ["images", "--params", f"typ={params}", "--out", str(tmp_path / "out"), str(image)]
    assert model_records.main(arguments) == 1
    assert not (tmp_path / "out" / "errors.csv").exists()


def return_params(tmp_path, slew, constant=1e-9):
    from test_model_kernel import ideal_params
    path = ideal_params(tmp_path)
    with open(path, "a") as handle:
        handle.write(f"storage_return_slew {slew:.6g} V/s\nstorage_return_time_constant {constant:.6g} s\n")
    return path


def test_ideal_model_gives_the_exact_kernels_in_the_cds_mode(tmp_path):
    image = [[0.1 * column + 0.05 * row for column in range(4)] for row in range(3)]
    result = model_records.cds_kernel_windows(return_params(tmp_path, 1e9), model_records.windows(image), noisy=False)
    for name in ORDER:
        for entry in result[name]:
            assert entry["error"] == pytest.approx(0.0, abs=0.5e-3)
    sobel = result["sobel"][0]
    assert sobel["exact"] > 0.02
    assert sobel["output"] == pytest.approx(sobel["exact"], rel=0.02)
    lowpass = result["lowpass"][1]
    assert lowpass["output"] == pytest.approx(lowpass["exact"], rel=0.02)


def test_slow_return_leaves_the_bright_window_short(tmp_path):
    # Full white falls about 0.40 V from the reset read's shutter fall to the
    # reopen. At 1 V/us, less the level's own fall, the node closes 0.15 V of
    # that in the 250 ns to the signal read's shutter fall, so the storage
    # nodes keep about half of the 0.5 V signal. The error is taken against
    # the storage nodes themselves and stays small.
    found = [((0, 0), [1.0] * 9), ((0, 1), [0.2] * 9)]
    slow = model_records.cds_kernel_windows(return_params(tmp_path, 1e6), found, noisy=False)["lowpass"]
    fast = model_records.cds_kernel_windows(return_params(tmp_path, 1e9), found, noisy=False)["lowpass"]
    assert fast[0]["exact"] == pytest.approx(2 * 0.5, rel=0.01)
    assert slow[0]["exact"] == pytest.approx(2 * 0.25, rel=0.05)
    assert slow[1]["exact"] == pytest.approx(fast[1]["exact"], abs=1e-4)
    for entry in slow + fast:
        assert entry["error"] == pytest.approx(0.0, abs=0.5e-3)


def noise_free(path):
    """Noise and mismatch terms of zero on top of a parameter file, but for
    the photodiode's reset kTC."""
    names = ["summer_noise", "summer_offset_sigma", "transconductor_noise", "transconductor_offset_sigma",
             "transconductor_resistance_sigma"] + [f"multiplier_ratio_sigma_b{bit}" for bit in range(4)]
    with open(path, "a") as handle:
        handle.writelines(f"{name} 0 1\n" for name in names)
        handle.write("storage_capacitance 1 F\nconverter_hold_capacitance 1 F\n")
    return path


def test_cds_run_without_the_return_parameters_fails(tmp_path):
    from test_model_kernel import ideal_params
    image = write(tmp_path, "0.1 0.2 0.3\n0.4 0.5 0.6\n0.7 0.8 0.9\n")
    arguments = ["cds", "--params", f"typ={ideal_params(tmp_path)}", "--out", str(tmp_path / "out"), str(image)]
    assert model_records.main(arguments) == 1
    assert not (tmp_path / "out" / "summary.csv").exists()


def test_cds_record_writes_the_rms_of_each_kernel(tmp_path, capsys):
    image = write(tmp_path, "0.1 0.2 0.3 0.4\n0.4 0.5 0.6 0.7\n0.7 0.8 0.9 1.0\n")
    params = noise_free(return_params(tmp_path, 1e9))
    arguments = ["cds", "--params", f"typ={params}", "--out", str(tmp_path / "out"), str(image)]
    assert model_records.main(arguments) == 0
    rows = [row.split(",") for row in (tmp_path / "out" / "summary.csv").read_text().splitlines()]
    assert rows[0] == ["corner", "mode", "kernel", "windows", "rms_pct", "worst_mv"]
    assert [(row[1], row[2]) for row in rows[1:]] == [(mode, kernel) for mode in ("cds", "normal") for kernel in ORDER]
    assert all(row[3] == "2" for row in rows[1:])

    # the photodiode's reset kTC cancels in the CDS mode alone
    cds = [float(row[4]) for row in rows[1:] if row[1] == "cds"]
    normal = [float(row[4]) for row in rows[1:] if row[1] == "normal"]
    assert max(cds) < 0.005
    assert max(normal) > 0.02 and max(normal) < 0.5
