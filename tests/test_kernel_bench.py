# ----------------------------------------------------------------------------
# test_kernel_bench.py  tests of the kernel command's figures and deck
# ----------------------------------------------------------------------------
import pytest

import kernel_bench
from kernel_bench import BenchError

KERNELS = ["roberts", "sobel", "laplace", "lowpass"]


def output(prefix, values):
    return "\n".join(f"{prefix}{name}_error_pct = {value}" for name, value in zip(KERNELS, values)) + "\n"


# ---- figures -----------------------------------------------------------------

def test_figures_are_read_by_kernel():
    figures = kernel_bench.read_figures("noise line\n" + output("model_", [0.4, 0.38, 0.5, 3.1]), "model_", KERNELS)
    assert figures == {"roberts": 0.4, "sobel": 0.38, "laplace": 0.5, "lowpass": 3.1}


def test_prefix_keeps_transistor_and_model_apart():
    text = output("", [1.0, 1.0, 1.0, 1.0]) + output("model_", [2.0, 2.0, 2.0, 2.0])
    assert kernel_bench.read_figures(text, "", KERNELS)["lowpass"] == 1.0
    assert kernel_bench.read_figures(text, "model_", KERNELS)["lowpass"] == 2.0


def test_missing_kernel_fails():
    with pytest.raises(BenchError, match="lowpass"):
        kernel_bench.read_figures(output("model_", [0.4, 0.38, 0.5, 3.1]).replace("lowpass", "low"), "model_", KERNELS)


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        kernel_bench.read_figures(output("", [0.4, "nan%", 0.5, 3.1]), "", KERNELS)


def test_nan_or_negative_figure_fails():
    with pytest.raises(BenchError):
        kernel_bench.read_figures(output("", [0.4, "nan", 0.5, 3.1]), "", KERNELS)
    with pytest.raises(BenchError):
        kernel_bench.read_figures(output("", [0.4, -0.1, 0.5, 3.1]), "", KERNELS)


# ---- agreement ---------------------------------------------------------------

def test_agreement_is_the_largest_absolute_difference():
    transistor = {"roberts": 1.47, "sobel": 1.22, "laplace": 1.58, "lowpass": 3.12}
    model = {"roberts": 1.40, "sobel": 1.52, "laplace": 1.50, "lowpass": 2.92}
    difference, worst = kernel_bench.agreement(transistor, model)
    assert difference == pytest.approx(0.30)
    assert worst == "sobel"


def test_agreement_counts_either_sign_in_both_orders():
    low = {"roberts": 1.0, "lowpass": 3.0}
    high = {"roberts": 1.1, "lowpass": 3.4}
    assert kernel_bench.agreement(low, high) == (pytest.approx(0.4), "lowpass")
    assert kernel_bench.agreement(high, low) == (pytest.approx(0.4), "lowpass")
    assert kernel_bench.agreement({"roberts": 1.0, "lowpass": 3.0}, {"roberts": 1.5, "lowpass": 3.1}) \
        == (pytest.approx(0.5), "roberts")


def test_agreement_of_different_kernels_fails():
    with pytest.raises(BenchError):
        kernel_bench.agreement({"roberts": 1.0, "lowpass": 3.0}, {"roberts": 1.0})
    with pytest.raises(BenchError):
        kernel_bench.agreement({}, {})


# ---- deck --------------------------------------------------------------------

LIBRARY = """* cells
.subckt sg13g2_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_buf_2 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=130n
.ends
"""


def test_only_used_standard_cells_are_taken(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    text = kernel_bench.stdcell_definitions("xbuf a b vddd 0 sg13g2_buf_2\n", library)
    assert ".subckt sg13g2_buf_2" in text
    assert "sg13g2_inv_2" not in text


def test_unknown_standard_cell_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(BenchError, match="sg13g2_nand2_1"):
        kernel_bench.stdcell_definitions("xgate a b c vddd 0 sg13g2_nand2_1\n", library)


def test_project_includes_are_inlined(tmp_path, monkeypatch):
    monkeypatch.setattr(kernel_bench, "ROOT", tmp_path)
    (tmp_path / "part.inc").write_text("rpart a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/part.inc\n.include /elsewhere/models.lib\n")
    text = kernel_bench.expand(deck)
    assert "rpart a b 1k" in text
    assert ".include /elsewhere/models.lib" in text


def test_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kernel_bench, "ROOT", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/build/stimulus.inc\n")
    with pytest.raises(BenchError, match="does not exist"):
        kernel_bench.expand(deck)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert kernel_bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_fatal_ngspice_lines_are_found():
    assert kernel_bench.FATAL_LOG.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert kernel_bench.FATAL_LOG.search("Error: unknown subckt: xchan")
    assert not kernel_bench.FATAL_LOG.search("Note: Simulation executed from .control section")
