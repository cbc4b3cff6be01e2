# ----------------------------------------------------------------------------
# test_merge_parallel.py  merging of extracted fingers
# ----------------------------------------------------------------------------
import pytest

import merge_parallel
from merge_parallel import NetlistError, merge

NETLIST = """* cell, extracted by Magic
.subckt cell a b c vss
X0 a b c vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 c b a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=3u l=1u pre_layout=0
X2 a b c vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a vss cap_cmim l=5u w=5u
Ca b 1.5e-15
Cw0 a b 1.5e-16
Cw1 a c 0.5e-16
Cw2 b vss 0.09f
Cw3 c vss 0.2f
.ends cell""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_become_one_device_in_either_orientation():
    merged = devices(merge(NETLIST))
    first = merged["X0"].split()
    assert first[1:5] == ["a", "b", "c", "vss"]
    values = parameters(merged["X0"])
    assert float(values["w"]) == pytest.approx(5e-6)
    assert values["ng"] == "2"
    # X1 runs from c to a, so its drain area joins X0's drain at a
    assert float(values["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(values["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(values["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert values["l"] == "1u" and values["pre_layout"] == "0"
    assert "X1" not in merged


def test_other_length_stays_apart_and_dummy_goes():
    merged = devices(merge(NETLIST))
    assert parameters(merged["X2"])["ng"] == "1"
    assert float(parameters(merged["X2"])["w"]) == pytest.approx(2e-6)
    assert "X3" not in merged


def test_other_lines_are_kept():
    merged = merge(NETLIST)
    assert "X4 a vss cap_cmim l=5u w=5u" in merged
    assert "Ca b 1.5e-15" in merged
    assert merged[0] == NETLIST[0] and merged[-1] == ".ends cell"


def test_small_wiring_capacitors_go():
    merged = merge(NETLIST)
    assert "Cw0 a b 1.5e-16" in merged and "Cw3 c vss 0.2f" in merged
    assert not any(line.startswith(("Cw1", "Cw2")) for line in merged)
    # a capacitor line of another form is not judged
    assert "Ca b 1.5e-15" in merged


def test_garbled_capacitance_fails():
    with pytest.raises(NetlistError):
        merge([".subckt cell a b", "Cw0 a b 1.5x", ".ends"])


def test_garbled_width_fails():
    with pytest.raises(NetlistError):
        merge([".subckt cell a b", "X0 a b a b sg13_hv_nmos w=two l=1u", ".ends"])


def test_device_without_length_fails():
    with pytest.raises(NetlistError):
        merge([".subckt cell a b", "X0 a b a b sg13_hv_nmos w=1u", ".ends"])


def test_missing_or_empty_file_fails(tmp_path):
    assert merge_parallel.main(["merge_parallel.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_parallel.main(["merge_parallel.py", str(empty), str(tmp_path / "out.spice")]) == 1
