# ----------------------------------------------------------------------------
# test_sequencer.py  directed sequencer bench under Verilator
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess

import timing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_bench(tmp_path):
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "--top-module", "sequencer_tb",
         "-Mdir", str(tmp_path / "obj"), str(ROOT / "rtl/sequencer.sv"), str(ROOT / "tb/sequencer_tb.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]

    run = subprocess.run([str(tmp_path / "obj/Vsequencer_tb")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr[-2000:]
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert checks and failures, run.stdout[-2000:]
    assert int(checks[1]) > 0
    assert int(failures[1]) == 0, run.stdout

    # integration measured on the RTL against the stimulus generators' encoding
    measured = [(int(code, 16), int(clocks)) for code, clocks in
                re.findall(r"^integration t_int 0x([0-9a-f]+) clocks (\d+)$", run.stdout, re.M)]
    assert {code >> 8 for code, _ in measured} >= {0, 1, 2, 3}
    for code, clocks in measured:
        assert clocks == timing.integration_clocks(code), hex(code)
