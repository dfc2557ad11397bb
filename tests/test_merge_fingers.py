import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers as mf  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged_case(name="fingers.spice"):
    with open(os.path.join(CASES, name)) as handle:
        text, fingers, devices = mf.merge_netlist(handle.read())
    return text.splitlines(), fingers, devices


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1
    tokens = found[0]
    return tokens[1:6], dict(token.split("=") for token in tokens[6:])


def test_fingers_become_one_device():
    lines, fingers, devices = merged_case()
    assert (fingers, devices) == (7, 4)
    nets, params = instance(lines, "X0")
    assert nets == ["D1", "G", "S", "VSS", "sg13_lv_nmos"]
    assert params["w"] == "15u" and params["ng"] == "3" and params["l"] == "0.5u"
    assert params["pre_layout"] == "0"
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_swapped_finger_adds_its_areas_to_the_right_side():
    lines, _, _ = merged_case()
    _, params = instance(lines, "X0")
    # X1 has its drain on S, so its as belongs to the drain D1
    assert params["ad"] == "3.5p" and params["pd"] == "16u"
    assert params["as"] == "7p" and params["ps"] == "32u"


def test_other_length_bulk_or_model_stays_apart():
    lines, _, _ = merged_case()
    _, params = instance(lines, "X3")
    assert params["w"] == "10u" and params["l"] == "1u" and params["ng"] == "2"
    nets, params = instance(lines, "X5")
    assert nets[3:] == ["VDD", "sg13_lv_pmos"] and params["ng"] == "1"


def test_passives_and_nets_are_kept():
    lines, _, _ = merged_case()
    with open(os.path.join(CASES, "fingers.spice")) as handle:
        original = handle.read().splitlines()
    for line in original:
        if line[:1] in "CR.*" or "rppd" in line or "cap_cmim" in line:
            assert line in lines


def test_dummy_keeps_zero_source_area():
    lines, _, _ = merged_case()
    _, params = instance(lines, "X6")
    assert params["as"] == "0" and params["ad"] == "1p"


@pytest.mark.parametrize("line", [
    "X0 A B B sg13_lv_nmos w=1u l=0.13u",
    "X0 A B B C sg13_lv_nmos w=1u",
    "X0 A B B C sg13_lv_nmos w=1x l=0.13u",
    "X0 A B B C sg13_lv_nmos w=1u l=0.13u ad",
    "X0 A B B C sg13_lv_nmos w=1u l=0.13u m=2",
])
def test_garbled_instance_fails(line):
    with pytest.raises(mf.NetlistError):
        mf.merge_netlist(f".subckt bad A B C\n{line}\n.ends bad\n")


def test_garbled_file_fails_on_the_command_line(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert mf.main([os.path.join(CASES, "fingers_garbled.spice"), "-o", str(output)]) == 1
    assert "line 3" in capsys.readouterr().err
    assert not output.exists()
    assert mf.main([str(tmp_path / "missing.spice"), "-o", str(output)]) == 1


def test_netlist_without_mos_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge_netlist(".subckt r A B\nX0 A B B rppd l=1u w=1u\n.ends r\n")
