import pytest

from benches import devices

NETLIST = """* two levels
.subckt inner a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u $ comment naming sg13_lv_pmos
xp a b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
xc a vss cap_cmim w=5u l=5u
.ends
.subckt outer a vdd vss
x1 a b vdd vss inner
x2 b a vdd vss inner
x3 a vss sg13_lv_nmos w=1u l=1u
xw a vss cparasitic c=3f
.ends
"""


def test_counts_every_level():
    circuits = devices.subcircuits([NETLIST])
    assert devices.count(circuits, "inner") == 2
    assert devices.count(circuits, "outer") == 5


def test_counts_by_block():
    blocks, total = devices.by_block(devices.subcircuits([NETLIST]), "outer")
    assert blocks == {"x1": 2, "x2": 2} and total == 5


def test_model_skips_parameters():
    assert devices.model_of("xb1 a b c bootsw cb=9u") == "bootsw"


def test_unknown_model_fails():
    circuits = devices.subcircuits([".subckt top a\nx1 a b nothing\n.ends\n"])
    with pytest.raises(ValueError):
        devices.count(circuits, "top")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices.count(devices.subcircuits([NETLIST]), "absent")
