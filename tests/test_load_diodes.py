# ----------------------------------------------------------------------------
# test_load_diodes.py  multiplier input side as a load
# ----------------------------------------------------------------------------
import pytest

import load_diodes
from load_diodes import NetlistError, load

NETLIST = """* multiplier, extracted by Magic
.subckt multiplier ia ib w0 w1 w2 w3 s sum vbn vcasn vcasp vpark vdda vss
X0 s_n s vss vss sg13_hv_nmos w=1e-06 l=0.45u
X1 s_n s vdda vdda sg13_hv_pmos w=2e-06 l=0.4u
X2 gd s_n ia vss sg13_hv_nmos w=2e-06 l=0.45u
X3 ia s gr vss sg13_hv_nmos w=2e-06 l=0.45u
X4 gd s ib vss sg13_hv_nmos w=2e-06 l=0.45u
X5 gr s_n ib vss sg13_hv_nmos w=2e-06 l=0.45u
X6 sd gd xd vss sg13_hv_nmos w=3.2e-05 l=3.5u ng=4
X7 gd vcasn xd vss sg13_hv_nmos w=8e-06 l=0.5u ng=4
X8 sd vdda vss vss sg13_hv_nmos w=1.6e-05 l=0.45u ng=4
X9 xr gr sr vss sg13_hv_nmos w=3.2e-05 l=3.5u ng=4
X10 gr vcasn xr vss sg13_hv_nmos w=8e-06 l=0.5u ng=4
X11 sr vdda vss vss sg13_hv_nmos w=1.6e-05 l=0.45u ng=4
X12 xd0 gd0 sd0 vss sg13_hv_nmos w=8e-06 l=3.5u
X13 gd0 w0 gd vss sg13_hv_nmos w=1e-06 l=0.45u
X14 sum vcasn xd0 vss sg13_hv_nmos w=2e-06 l=0.5u
X15 xpi ret vdda vdda sg13_hv_pmos w=2.4e-04 l=1.5u ng=24
Cw0 gd gd0 1e-14
Cw1 gd vss 3e-14
Cw2 vss gd 2e-15
Cw3 gr sum 4e-15
Cw4 ret vss 5e-14
.ends multiplier""".splitlines()


def devices(lines):
    return {line.split()[0] for line in lines if line.startswith("X")}


def capacitors(lines):
    found = {}
    for line in lines:
        if line.startswith("Cload"):
            name, first, second, value = line.split()
            found[first, second] = float(value)
    return found


def test_input_side_is_kept_and_copies_and_mirror_are_dropped():
    out = load(NETLIST)
    assert out[0] == ".subckt multiplier_load ia ib s vcasn vdda vss"
    assert out[-1] == ".ends multiplier_load"
    assert devices(out) == {f"X{index}" for index in range(12)}


def test_capacitors_to_other_nets_go_to_vss_and_are_summed():
    found = capacitors(load(NETLIST))
    assert found[("gd", "vss")] == pytest.approx(4.2e-14)
    assert found[("gr", "vss")] == pytest.approx(4e-15)
    assert len(found) == 2


def test_either_diode_missing_fails():
    for name in ("X6 ", "X9 "):
        with pytest.raises(NetlistError, match="no diode"):
            load([line for line in NETLIST if not line.startswith(name)])


def test_missing_sign_switch_fails():
    with pytest.raises(NetlistError, match="sign switches"):
        load([line for line in NETLIST if not line.startswith("X5 ")])


def test_missing_or_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError, match="no complete"):
        load(NETLIST[2:])
    with pytest.raises(NetlistError, match="no complete"):
        load(NETLIST[:-1])


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        load(NETLIST[:-1] + ["Cw9 gd vss lots", ".ends multiplier"])


def test_command_fails_on_a_missing_file(tmp_path):
    assert load_diodes.main(["load_diodes.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
