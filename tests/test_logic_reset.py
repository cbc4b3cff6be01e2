# ----------------------------------------------------------------------------
# test_logic_reset.py  Icarus reset test on the sequencer and broken copies
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tb" / "logic_reset_tb.sv"
OUTPUT_REGISTERS = ("pix_rst_n", "shutter", "sink_en", "col_en", "sample", "busy", "slot", "reset_read")


def run_reset_test(tmp_path, rtl):
    program = tmp_path / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(rtl), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        return build.returncode, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout


def unknown_outputs(output):
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return int(found[0])


def without_reset(tmp_path, register):
    text = RTL.read_text()
    pattern = re.compile(rf"^\s+{register}\s+<= (?:1'b[01]|'0);\n", re.M)
    assert len(pattern.findall(text)) == 1, register
    path = tmp_path / "sequencer.sv"
    path.write_text(pattern.sub("", text))
    return path


def test_sequencer_outputs_known_after_reset(tmp_path):
    status, output = run_reset_test(tmp_path, RTL)
    assert status == 0, output[-2000:]
    assert unknown_outputs(output) == 0, output
    assert int(re.search(r"^samples = (\d+)$", output, re.M)[1]) > 50
    assert int(re.search(r"^reset_read_samples = (\d+)$", output, re.M)[1]) == 20


@pytest.mark.parametrize("register", OUTPUT_REGISTERS)
def test_register_left_out_of_reset_is_caught(tmp_path, register):
    status, output = run_reset_test(tmp_path, without_reset(tmp_path, register))
    assert status == 0, output[-2000:]
    assert unknown_outputs(output) == (3 if register == "slot" else 1), output
    assert re.search(rf"^UNKNOWN {register}", output, re.M), output


def test_missing_rtl_fails(tmp_path):
    status, _ = run_reset_test(tmp_path, tmp_path / "absent.sv")
    assert status != 0
