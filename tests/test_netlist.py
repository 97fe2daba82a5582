import pytest

from rufsdm import netlist

CELL = """* cell
.subckt amp VDD VSS INP OUT
X0 OUT INP VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X1 OUT INP VSS VSS sg13_lv_nmos ad=3p pd=8u as=2p ps=6u w=4u l=1u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=9p ps=60u w=4u l=1u pre_layout=0
X3 OUT INP VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u m=2
X5 OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u
C0 OUT VSS 1f
.ends amp
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_mean_geometry():
    text, dropped, saved = netlist.merge_parallel(CELL)
    merged = devices(text)
    assert dropped == 1 and saved == 2
    assert "X1" not in merged and "X2" not in merged
    fields = dict(field.split("=") for field in merged["X0"][6:])
    assert fields["m"] == "2"
    assert float(fields["ad"]) == pytest.approx(2e-12)
    assert float(fields["pd"]) == pytest.approx(6e-6)
    assert float(fields["as"]) == pytest.approx(2e-12)


def test_other_sizes_and_lines_are_kept():
    text, _, _ = netlist.merge_parallel(CELL)
    merged = devices(text)
    assert merged["X3"][6:] == ["l=1u", "pre_layout=0", "w=2u", "ad=1e-12", "as=2e-12", "pd=4e-06", "ps=6e-06"]
    assert "C0 OUT VSS 1f" in text and ".ends amp" in text


def test_multipliers_add():
    merged = devices(netlist.merge_parallel(CELL)[0])
    assert "m=3" in merged["X4"]


def test_geometry_weighted_by_multiplier():
    cell = """.subckt pair A B S
X0 A B S S sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=3
X1 A B S S sg13_lv_nmos ad=5p pd=5u as=5p ps=5u w=1u l=1u
.ends
"""
    fields = dict(field.split("=") for field in devices(netlist.merge_parallel(cell)[0])["X0"][6:])
    assert fields["m"] == "4"
    assert float(fields["ad"]) == pytest.approx(2e-12)


def test_unreadable_size_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(".subckt a X Y\nX0 X Y X X sg13_lv_nmos ad=one pd=1u as=1p ps=1u w=1u l=1u\n.ends\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(".subckt a X Y\nX0 X Y X Y sg13_lv_nmos w=1u l=1u\n")


def test_continuation_across_comment_lines():
    cell = """.subckt a X Y S
X0 X Y S S sg13_lv_nmos w=1u
* drawn fingers

+ l=1u
X1 X Y S S sg13_lv_nmos w=1u l=1u
.ends
"""
    text, _, saved = netlist.merge_parallel(cell)
    assert saved == 1
    assert devices(text)["X0"][6:] == ["l=1u", "w=1u", "m=2"]


def test_upper_case_multiplier_and_spaced_keys():
    cell = """.subckt a X Y S
X0 X Y S S sg13_lv_nmos W=1u L=1u M=3
X1 X Y S S sg13_lv_nmos w = 1u l=1u
.ends
"""
    text, _, saved = netlist.merge_parallel(cell)
    assert saved == 1
    assert "m=4" in devices(text)["X0"]


def test_zero_junctions_merge_only_with_zero_junctions():
    cell = """.subckt a X Y S
X0 X Y S S sg13_lv_nmos ad=0 pd=0 as=2p ps=6u w=4u l=1u
X1 X Y S S sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=4u l=1u
X2 X Y S S sg13_lv_nmos ad=0 pd=0 as=4p ps=10u w=4u l=1u
.ends
"""
    text, _, saved = netlist.merge_parallel(cell)
    merged = devices(text)
    assert saved == 1 and set(merged) == {"X0", "X1"}
    shared = dict(field.split("=") for field in merged["X0"][6:])
    assert float(shared["ad"]) == 0.0 and float(shared["as"]) == pytest.approx(3e-12)
    drawn = dict(field.split("=") for field in merged["X1"][6:])
    assert float(drawn["ad"]) == pytest.approx(2e-12)


def test_orphan_continuation_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel("* cell\n+ l=1u\n.subckt a X Y\n.ends\n")


def test_parameter_without_value_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(".subckt a X Y\nX0 X Y X Y sg13_lv_nmos w=1u l\n.ends\n")
