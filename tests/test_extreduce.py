# ------------------------------------------------------------------------------
# test_extreduce.py  Tests of the reduced first-integrator netlist
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import extreduce  # noqa: E402

# ------------------------------------------------------------------------------
# A small extraction
# ------------------------------------------------------------------------------
# Two fingers of one pair device, drawn once with drain and source swapped, a
# third device on another gate, one coupling between two logic nets, one from
# a logic net to an analog net and one to ground.
NETLIST = """* gincr_int1, extracted by Magic
.subckt gincr_int1 vgp sel0 lo0 tail vdd vss
X0 tail vgp n1 vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
X1 n1 vgp tail vdd sg13_lv_pmos ad=3p pd=4u as=3p ps=4u w=10u l=1u pre_layout=0
X2 tail sel0 n1 vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
X3 vgp v1p cap_cmim l=12.91u w=12.91u
Cw0 sel0 lo0 2f
Cw1 lo0 vgp 0.5f
Cw2 vgp vss 3e-15
Rfloat0 net_1 0 1e15
.ends gincr_int1
"""


def reduced(text=NETLIST):
    return extreduce.reduce(text.splitlines(keepends=True))


def fields_of(lines, name):
    line = next(line for line in lines if line.split()[0] == name)
    fields = line.split()
    return fields, dict(item.split("=") for item in fields[6:] if "=" in item)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def test_fingers_merge_with_summed_width_and_areas():
    lines, summary = reduced()
    _, params = fields_of(lines, "X0")
    assert float(params["w"]) == pytest.approx(20e-6)
    assert float(params["ad"]) == pytest.approx(4e-12)
    assert float(params["ps"]) == pytest.approx(6e-6)
    assert params["ng"] == "2"
    assert params["l"] == "1u"
    assert not any(line.startswith("X1 ") for line in lines)
    assert summary["mos_in"] == 3 and summary["mos_out"] == 2


def test_other_gate_stays_its_own_device():
    lines, _ = reduced()
    fields, params = fields_of(lines, "X2")
    assert fields[2] == "sel0"
    assert float(params["w"]) == pytest.approx(10e-6)
    assert params["ng"] == "1"


def test_different_length_is_not_merged():
    text = NETLIST.replace("X1 n1 vgp tail vdd sg13_lv_pmos ad=3p pd=4u as=3p ps=4u w=10u l=1u",
                           "X1 n1 vgp tail vdd sg13_lv_pmos ad=3p pd=4u as=3p ps=4u w=10u l=2u")
    _, summary = reduced(text)
    assert summary["mos_out"] == 3


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
def test_logic_coupling_goes_to_ground_on_both_nets():
    lines, summary = reduced()
    assert not any(line.startswith("Cw0 ") for line in lines)
    lumped = {line.split()[1]: extreduce.value(line.split()[3])
              for line in lines if line.startswith("Clump")}
    assert lumped == {"sel0": pytest.approx(2e-15), "lo0": pytest.approx(2e-15)}
    assert summary["caps_kept"] == 2


def test_analog_coupling_and_ground_caps_stay():
    lines, _ = reduced()
    assert any(line.split()[:3] == ["Cw1", "lo0", "vgp"] for line in lines)
    assert any(line.split()[:3] == ["Cw2", "vgp", "vss"] for line in lines)


def test_every_net_keeps_its_capacitance():
    before = extreduce.total_capacitance(NETLIST.splitlines())
    lines, _ = reduced()
    after = extreduce.total_capacitance(lines)
    for net in ("sel0", "lo0", "vgp"):
        assert after[net] == pytest.approx(before[net], rel=1e-6)


def test_mim_units_draw_mismatch():
    lines, _ = reduced()
    assert "X3 vgp v1p cap_cmim l=12.91u w=12.91u mm_ok=1" in lines


def test_other_lines_and_ends_are_kept():
    lines, _ = reduced()
    assert "Rfloat0 net_1 0 1e15" in lines
    assert lines[-1] == ".ends gincr_int1"
    assert lines[1].startswith(".subckt gincr_int1 ")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_subcircuit_fails():
    with pytest.raises(extreduce.NetlistError):
        reduced("X0 a b c d sg13_lv_nmos w=1u l=1u\n")


def test_garbled_capacitor_fails():
    with pytest.raises(extreduce.NetlistError):
        reduced(NETLIST.replace("Cw0 sel0 lo0 2f", "Cw0 sel0 lo0 2fF"))


def test_garbled_device_parameter_fails():
    with pytest.raises(extreduce.NetlistError):
        reduced(NETLIST.replace("pre_layout=0\nX2", "pre_layout\nX2"))


def test_missing_file_fails(tmp_path):
    assert extreduce.main(["extreduce.py", str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")]) == 1
