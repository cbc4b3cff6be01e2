# ----------------------------------------------------------------------------
# test_characterise.py  tests of the characterisation's decks and readers
# ----------------------------------------------------------------------------
import math
import pathlib
import subprocess

import numpy
import pytest

import characterise
from tables import InputError
from timing import CLOCK_NS, FREEZE_CLOCKS


def test_deck_reads_header_and_netlist(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    path = characterise.write_deck(tmp_path, "multiplier", header, netlist)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* multiplier.sp")
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert "$ROOT" not in path.read_text()


def test_spiceinit_has_one_thread_and_the_models(tmp_path):
    characterise.spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    assert sum(line.startswith("osdi ") for line in text.splitlines()) == 4


def test_failed_simulation_raises(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("* broken\nv1 a 0 1\nxbad a 0 nosuchcell\n.end\n")
    with pytest.raises(characterise.SimulationError):
        characterise.run_deck(tmp_path, "broken")


def test_pixel_lines_follow_the_sequencer():
    frames = characterise.pixel_frames()
    assert frames[1]["reset_release"] > frames[0]["end"]
    text = characterise.pixel_stimulus(frames)
    shutter = next(line for line in text.splitlines() if line.startswith("vshutter"))
    times = [float(word) for word in shutter.split("pwl(")[1].rstrip(")").split()[0::2]]
    falls = [frames[index]["shutter_close"] * 1e-9 for index in range(2)]
    assert all(any(abs(time - fall) < 1e-12 for time in times) for fall in falls)
    # integration plus freeze, with exposure 1.0 carrying the bench's full-swing charge
    assert characterise.exposure_current() * (4 + FREEZE_CLOCKS) * CLOCK_NS * 1e-9 == pytest.approx(38.4e-15)


def test_pixel_lines_start_with_the_supply_ramp():
    frames = characterise.pixel_frames()
    assert frames[0]["reset_release"] > characterise.FIRST_ENTRY_NS >= 1500.0
    lines = {line.split()[0]: line.split("pwl(")[1].rstrip(")").split()
             for line in characterise.pixel_stimulus(frames).splitlines() if line.startswith("v")}
    ramp = f"{characterise.SUPPLY_RAMP_NS * 1e-9:.7e}"
    for source in ("vshutter", "vsink"):
        assert lines[source][:4] == ["0", "0", ramp, "{vddd}"]
    for source in ("vrst", "vcol"):
        assert lines[source][:2] == ["0", "0"] and float(lines[source][2]) > 1e-6


def test_mismatch_header_switches_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
                      ".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n")
    text = characterise.mismatch_header(header, tmp_path).read_text()
    assert "cornerMOShv.lib mos_ss_mismatch" in text and "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text and "cornerCAP.lib cap_wcs\n" in text


def test_mismatch_header_without_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(InputError):
        characterise.mismatch_header(header, tmp_path)


def test_multiplier_points_parse_and_reject():
    log = "point 1 a 1.0e-5 1.0e-5 -2e-9\npoint 1 a 1.5e-5 1.0e-5 -1.25e-6\nsum_capacitance 1.1e-13\n"
    points, capacitance = characterise.multiplier_points(log)
    assert points[(1, "a")][1] == pytest.approx((1.5e-5, 1.0e-5, 1.25e-6))
    assert capacitance == pytest.approx(1.1e-13)
    with pytest.raises(InputError):
        characterise.multiplier_points(log.replace("sum_capacitance 1.1e-13\n", ""))
    with pytest.raises(InputError):
        characterise.multiplier_points("point 1 a 1.0e-5 1.0e-5\nsum_capacitance 1e-13\n")
    with pytest.raises(InputError):
        characterise.multiplier_points("point 1 a 1.0e-5 1.0e-5 0\nsum_capacitance 1e-13\n")


def test_command_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert characterise.main([str(tmp_path)]) == 2
    assert not (tmp_path / "params.txt").exists()


def test_unknown_block_fails(tmp_path):
    assert characterise.main([str(tmp_path), "--blocks", "multiplier,nokit"]) == 2


def test_block_order_is_enforced(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert characterise.main([str(tmp_path), "--blocks", "transconductor"]) == 1
    assert not (tmp_path / "params.txt").exists()


def test_params_file_lines(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(path, [("summer_feedback_resistance", 25016.7, "Ohm")])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1].split() == ["summer_feedback_resistance", "25016.7", "Ohm"]


def test_tagged_lines_drop_the_quotes():
    log = 'sample x 0 0.25\n"sample gm 0 1e-5 1.2e-5"\nnoise idle 4e-4\n'
    assert characterise.tagged_lines(log, "sample") == [["x", "0", "0.25"], ["gm", "0", "1e-5", "1.2e-5"]]
    assert characterise.tagged_lines(log, "noise") == [["idle", "4e-4"]]


# ---- storage-node return ---------------------------------------------------------

def returns(steps, slew, constant, delay=0.0):
    """Storage nodes that return by steps after a reopen at 1 us, as the
    model has them, on 0.5 ns points up to 1.3 us."""
    time = numpy.arange(0.0, 1.3e-6, 0.5e-9)
    nodes = []
    for step in steps:
        after = time >= 1e-6 + delay
        node = numpy.full(len(time), 1.5 + step)
        node[after] = 1.5 + characterise.return_response(time[after], step, slew, constant)
        nodes.append(node)
    return time, nodes


def test_return_fit_known_answer():
    time, nodes = returns([0.0, 0.05, 0.2, 0.4, 0.6, 0.8], 5e6, 17e-9)
    fit = characterise.return_fit(time, nodes, 1e-6, time[-1])
    assert fit["slew"] == pytest.approx(5e6, rel=0.01)
    assert fit["time_constant"] == pytest.approx(17e-9, rel=0.03)
    assert fit["steps"][4] == pytest.approx(0.6, abs=1e-6)


def test_return_fit_tells_slew_from_settling():
    # twice the slew with twice the settling time, both of which must show
    time, nodes = returns([0.05, 0.4, 0.6, 0.8], 10e6, 34e-9)
    fit = characterise.return_fit(time, nodes, 1e-6, time[-1])
    assert fit["slew"] == pytest.approx(10e6, rel=0.03)
    assert fit["time_constant"] == pytest.approx(34e-9, rel=0.03)


def test_return_response_slews_then_settles():
    time = numpy.arange(0.0, 400e-9, 0.25e-9)
    response = characterise.return_response(time, 0.5, 5e6, 10e-9)
    assert response[numpy.searchsorted(time, 50e-9)] == pytest.approx(0.25, abs=1e-3)
    assert 0 < response[-1] < 1e-6
    rising = characterise.return_response(time, -0.05, 5e6, 10e-9)
    assert rising[numpy.searchsorted(time, 10e-9)] == pytest.approx(-0.05 / math.e, rel=0.01)


@pytest.mark.parametrize("steps", [[0.0, 0.1, 0.2, 0.5], [0.0, 0.05, 0.1]])
def test_return_fit_without_two_large_steps_fails(steps):
    time, nodes = returns(steps, 5e6, 17e-9)
    with pytest.raises(InputError, match="2 needed"):
        characterise.return_fit(time, nodes, 1e-6, time[-1])


def test_return_fit_of_an_instant_return_fails():
    time, nodes = returns([0.4, 0.6, 0.8], 1e12, 1e-13)
    with pytest.raises(InputError, match="end of its range"):
        characterise.return_fit(time, nodes, 1e-6, time[-1])


def test_return_fit_with_nothing_after_the_reopen_fails():
    time, nodes = returns([0.4, 0.6, 0.8], 5e6, 17e-9)
    with pytest.raises(InputError, match="fewer than 10"):
        characterise.return_fit(time, nodes, time[-1] - 1e-9, time[-1])


def test_return_frame_follows_the_pixel_frames_in_the_cds_mode():
    frames = characterise.pixel_frames()
    cds_frame = characterise.return_frame(frames)
    assert cds_frame["reset_release"] == frames[1]["end"] + (10 + 1) * CLOCK_NS
    assert cds_frame["freeze"] - cds_frame["reopen"] == (characterise.RETURN_CLOCKS + 2) * CLOCK_NS
    text = characterise.pixel_stimulus(frames, cds_frame)
    lines = {line.split()[0]: line.split("pwl(")[1].rstrip(")").split()
             for line in text.splitlines() if line.startswith(("v", "i"))}
    shutter = [float(word) for word in lines["vshutter"][0::2]]
    assert any(abs(time - cds_frame["reopen"] * 1e-9) < 1e-12 for time in shutter)
    assert any(abs(time - cds_frame["reset_read"]["shutter_close"] * 1e-9) < 1e-12 for time in shutter)

    # photocurrent from the reset read's shutter fall to the reopen, none after
    points = list(zip(map(float, lines["ipd8"][0::2]), map(float, lines["ipd8"][1::2])))
    flowing = [time for time, current in points if current > 0]
    assert flowing[-1] == pytest.approx(cds_frame["reopen"] * 1e-9, abs=1e-12)
    assert points[-1][1] == 0.0
    assert f".csparam pixel_stop = {cds_frame['freeze'] * 1e-9:.7e}" in text


def test_normal_only_pixel_deck_stops_after_the_two_frames():
    frames = characterise.pixel_frames()
    cds_frame = characterise.return_frame(frames)
    normal = characterise.pixel_stimulus(frames)
    with_cds = characterise.pixel_stimulus(frames, cds_frame)
    assert f".csparam pixel_stop = {(frames[-1]['end'] + CLOCK_NS) * 1e-9:.7e}" in normal
    assert f".csparam pixel_stop = {cds_frame['freeze'] * 1e-9:.7e}" in with_cds
    assert normal.count(" ") < with_cds.count(" ")
