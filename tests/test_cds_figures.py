# ----------------------------------------------------------------------------
# test_cds_figures.py  tests of the lit CDS frame's figures
# ----------------------------------------------------------------------------
import subprocess
import sys

import numpy
import pytest

import cds_figures
from freeze_stimulus import CDS_KERNELS
from kernels import KERNELS

SCRIPT = cds_figures.__file__
FALLS_MV = (250.0, 500.0, 0.0, 500.0, 500.0, 0.0, 0.0, 500.0, 800.0)


def exact_mv(name, falls=FALLS_MV):
    return sum(weight * fall for weight, fall in zip(KERNELS[name], falls)) / 8


def write(tmp_path, errors_mv=None, unreturned_mv=None, falls=FALLS_MV, slots=None):
    """Tables as the freeze deck writes them, with a chosen error in each slot."""
    slots = len(CDS_KERNELS) if slots is None else slots
    errors_mv = errors_mv or [0.0] * slots
    unreturned_mv = unreturned_mv or [0.0] * 10
    nodes = tmp_path / "cds_nodes.txt"
    rows = [f"{index} 2.5 {fall} {left}" for index, (fall, left) in enumerate(zip(list(falls) + [0.3], unreturned_mv))]
    nodes.write_text("node reset_v fall_mv unreturned_mv\n" + "\n".join(rows) + "\n")
    held = tmp_path / "cds_held.txt"
    rows = [f"{slot} 1.2 {exact_mv(CDS_KERNELS[slot % len(CDS_KERNELS)]) + errors_mv[slot]:.6f}" for slot in range(slots)]
    held.write_text("slot reset_v difference_mv\n" + "\n".join(rows) + "\n")
    return nodes, held


def figures(nodes, held):
    result = subprocess.run([sys.executable, SCRIPT, str(nodes), str(held)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_exact_kernel_reads_zero(tmp_path):
    found = figures(*write(tmp_path))
    assert found["cds_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert found["cds_return_pct"] == pytest.approx(0.0, abs=1e-4)


def test_known_error_and_its_sign(tmp_path):
    # 12 mV above the exact kernel in slot 2 is +1.2 % of 1.0 V
    errors = [0.0] * 8
    errors[2] = 12.0
    found = figures(*write(tmp_path, errors))
    assert found["cds_error_pct"] == pytest.approx(1.2, abs=1e-4)
    assert found["cds_error_slot"] == 2
    errors[2] = -12.0
    assert figures(*write(tmp_path, errors))["cds_error_pct"] == pytest.approx(-1.2, abs=1e-4)


def test_kernel_of_each_slot_is_applied():
    # the lowpass of these falls is 756.25 mV, the Roberts -250 mV
    assert exact_mv("lowpass") == pytest.approx(756.25)
    assert exact_mv("roberts") == pytest.approx(-250.0)
    nodes = numpy.array([[index, 2.5, fall, 0.0] for index, fall in enumerate(list(FALLS_MV) + [0.0])])
    held = numpy.array([[slot, 1.2, exact_mv("lowpass")] for slot in range(8)])
    errors, _ = cds_figures.slot_figures(nodes, held, CDS_KERNELS)
    assert errors[3] == pytest.approx(0.0) and errors[7] == pytest.approx(0.0)
    assert errors[0] == pytest.approx((756.25 + 250.0) / 10)


@pytest.mark.parametrize("first, second", [(1, 6), (6, 1)])
def test_largest_magnitude_in_both_orders(tmp_path, first, second):
    errors = [0.0] * 8
    errors[first], errors[second] = -9.0, 5.0
    found = figures(*write(tmp_path, errors))
    assert found["cds_error_pct"] == pytest.approx(-0.9, abs=1e-4)
    assert found["cds_error_slot"] == first


def test_return_is_the_kernel_of_the_unreturned_levels(tmp_path):
    # pixel 4 left 2 mV high: Roberts and Laplace read -2 mV, lowpass +1 mV
    unreturned = [0.0] * 10
    unreturned[4] = 2.0
    unreturned[9] = 7.0
    found = figures(*write(tmp_path, unreturned_mv=unreturned))
    assert found["cds_return_pct"] == pytest.approx(-0.2, abs=1e-4)
    assert found["cds_return_slot"] == 0
    assert found["cds_replica_unreturned_mv"] == pytest.approx(7.0)
    assert found["cds_replica_fall_mv"] == pytest.approx(0.3)


def test_missing_or_garbled_input_fails(tmp_path):
    nodes, held = write(tmp_path)
    cases = [
        (tmp_path / "absent.txt", held),
        (nodes, tmp_path / "absent.txt"),
    ]
    short = tmp_path / "short"
    short.mkdir()
    cases.append(write(short, slots=7))
    for name, text in (("nan", "nan"), ("word", "x")):
        garbled = tmp_path / f"{name}.txt"
        garbled.write_text(held.read_text().replace("1.2", text, 1))
        cases.append((nodes, garbled))
    swapped = tmp_path / "swapped.txt"
    lines = nodes.read_text().splitlines()
    swapped.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    cases.append((swapped, held))
    for first, second in cases:
        result = subprocess.run([sys.executable, SCRIPT, str(first), str(second)], capture_output=True, text=True)
        assert result.returncode == 1, (first, second)
        assert "error" in result.stderr
    result = subprocess.run([sys.executable, SCRIPT, str(nodes)], capture_output=True, text=True)
    assert result.returncode == 2
