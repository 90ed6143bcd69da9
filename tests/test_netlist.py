# ----------------------------------------------------------------------------
# test_netlist.py    flattening and mismatch draws
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import netlist

CELLS = """
.subckt pair vdd vss a b
Nleft  b a vss vss nmos_lvt l=20n nfin=4
Nright a b vss vss nmos_lvt l=20n nfin=1
Rload  vdd b {1k*res_scale}
.ends
.subckt top vdd vss in out
xfirst  vdd vss in middle pair
xsecond vdd vss middle
+ out pair
.ends
"""


def test_flatten_names_every_instance_apart():
    table = netlist.read_subcircuits([CELLS])
    lines = netlist.flatten(table, "top", "xdut", ["vdd", "0", "in", "out"])
    names = [line.split()[0] for line in lines]
    assert names == ["Nxdut.xfirst.nleft", "Nxdut.xfirst.nright", "Rxdut.xfirst.rload",
                     "Nxdut.xsecond.nleft", "Nxdut.xsecond.nright", "Rxdut.xsecond.rload"]
    assert lines[0].split()[1:5] == ["xdut.middle", "in", "0", "0"]
    assert lines[3].split()[1:5] == ["out", "xdut.middle", "0", "0"]


def test_flatten_rejects_wrong_port_count_and_unknown_cells():
    table = netlist.read_subcircuits([CELLS])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(table, "top", "xdut", ["vdd", "0", "in"])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(table, "missing", "xdut", [])


def test_unterminated_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits([".subckt broken a b\nNa a b 0 0 nmos_lvt l=20n nfin=1\n"])


def test_offset_sigma_falls_with_the_square_root_of_fins():
    draws_one = numpy.array([netlist.offset(3, f"n{k}", 1) for k in range(4000)])
    draws_four = numpy.array([netlist.offset(3, f"n{k}", 4) for k in range(4000)])
    assert numpy.std(draws_one) == pytest.approx(0.025, rel=0.05)
    assert numpy.std(draws_four) == pytest.approx(0.0125, rel=0.05)


def test_offset_repeats_for_a_name_and_seed_and_differs_across_seeds():
    assert netlist.offset(7, "Xdut.n1", 2) == netlist.offset(7, "xdut.n1", 2)
    assert netlist.offset(7, "xdut.n1", 2) != netlist.offset(8, "xdut.n1", 2)


def test_mismatch_lands_on_every_transistor_only():
    table = netlist.read_subcircuits([CELLS])
    lines = netlist.with_mismatch(netlist.flatten(table, "top", "xdut", ["vdd", "0", "in", "out"]), 1)
    assert all(("delvtrand=" in line) == line.startswith("N") for line in lines)
    with pytest.raises(netlist.NetlistError):
        netlist.with_mismatch(["Nbad a b c d nmos_lvt l=20n"], 1)
