# ----------------------------------------------------------------------------
# test_linefit.py  tests of the best-fit line measurements
# ----------------------------------------------------------------------------
import pytest

import linefit


def write(tmp_path, rows, name="table.txt"):
    path = tmp_path / name
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# ---- known answers -----------------------------------------------------------

def test_straight_line_is_linear():
    points = [(x / 10, 2.0 - 0.3 * x / 10) for x in range(11)]
    assert linefit.nonlinearity_pct(points) == pytest.approx(0.0, abs=1e-9)


def test_three_point_bow():
    # Fit through (0,0) (1,0) (2,1) is y = x/2 - 1/6, worst residual 1/3 over a span of 1.
    assert linefit.nonlinearity_pct([(0, 0), (1, 0), (2, 1)]) == pytest.approx(100 / 3, rel=1e-9)


def test_falling_curve_keeps_positive_figures():
    rising = linefit.nonlinearity_pct([(0, 0), (1, 0), (2, 1)])
    falling = linefit.nonlinearity_pct([(0, 0), (1, 0), (2, -1)])
    assert falling == pytest.approx(rising)


def test_worst_residual_in_both_orders():
    def bumped(first, second):
        return [(x, 0.1 * x + (first if x == 3 else second if x == 7 else 0.0)) for x in range(11)]

    big_first = linefit.nonlinearity_pct(bumped(0.05, 0.02))
    big_last = linefit.nonlinearity_pct(bumped(0.02, 0.05))
    small = linefit.nonlinearity_pct(bumped(0.02, 0.02))
    assert big_first == pytest.approx(big_last, rel=0.02)
    assert big_first > 2 * small and big_last > 2 * small


def test_window_limits():
    points = [(x / 10, (x / 10) ** 2) for x in range(11)]
    assert len(linefit.window(points, 0.2, 0.5)) == 4


def test_swing_of_clipped_line():
    points = [(x / 100, -min(x / 100, 0.6)) for x in range(101)]
    swing = linefit.linear_swing(points, 2.0)
    assert 0.6 <= swing < 0.65


def test_swing_of_half_clipped_line_is_smaller():
    points = [(x / 100, -min(x / 100, 0.3)) for x in range(101)]
    assert 0.3 <= linefit.linear_swing(points, 2.0) < 0.33


# ---- command line ------------------------------------------------------------

def test_command_prints_named_figure(tmp_path, capsys):
    path = write(tmp_path, [(0, 9, 0, 0), (1, 9, 1, 0), (2, 9, 2, 1)])
    assert linefit.main(["fit", str(path), "--x", "0", "--y", "3", "--name", "nonlinearity_pct"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "nonlinearity_pct" and float(value) == pytest.approx(100 / 3, rel=1e-5)


def test_missing_file_fails(tmp_path):
    assert linefit.main(["fit", str(tmp_path / "absent.txt"), "--x", "0", "--y", "1"]) == 1


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0\n1 nan-ish\n2 1\n")
    assert linefit.main(["fit", str(path), "--x", "0", "--y", "1"]) == 1


def test_short_row_fails(tmp_path):
    path = write(tmp_path, [(0, 0), (1, 1), (2,)])
    assert linefit.main(["swing", str(path), "--x", "0", "--y", "1", "--limit", "2"]) == 1


def test_too_few_points_fail(tmp_path):
    path = write(tmp_path, [(0, 0), (1, 1)])
    assert linefit.main(["fit", str(path), "--x", "0", "--y", "1"]) == 1
