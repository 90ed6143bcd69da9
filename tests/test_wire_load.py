# ----------------------------------------------------------------------------
# test_wire_load.py    wire loads added to drawn cell netlists
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import wire_load

CELL = """** sch_path: cells/example.sch
.subckt example vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
Nup in_b in vdd vdd pmos_lvt l=20n nfin=2
Ndown in_b in vss vss nmos_lvt l=20n nfin=2
Rdelay in_b slow {37k*res_scale}
Cfix slow vss {1f*cap_scale}
Nout out slow vss vss nmos_lvt l=20n nfin=7
.ends
"""


def loads(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("Cwire_")]


# ---------------------------------------------------------------- known nets
def test_every_net_but_supplies_in_order():
    assert loads(wire_load.add_wire_loads(CELL)) == ["in", "out", "in_b", "slow"]


def test_value_and_place():
    text = wire_load.add_wire_loads(CELL)
    lines = text.splitlines()
    assert lines[-1] == ".ends"
    assert "Cwire_slow slow vss {0.15f*wire_scale}" in lines
    assert text.count("Cwire_") == 4


def test_two_cells_each_get_their_own():
    second = CELL.replace("example", "other").replace("Rdelay in_b slow", "Rdelay in_b late")
    text = wire_load.add_wire_loads(CELL + second)
    assert loads(text) == ["in", "out", "in_b", "slow", "in", "out", "in_b", "late", "slow"]


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("text", [
    CELL.replace(".ends\n", ""),
    CELL.replace(".subckt example vdd vss in out", ".subckt example vdd in out"),
    CELL.replace("Nout", "Xout"),
    CELL.replace("Cfix", "Cwire_fix"),
    CELL.replace("Nout out slow vss vss nmos_lvt l=20n nfin=7", "Nout out slow"),
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(wire_load.WireLoadError):
        wire_load.add_wire_loads(text)


def test_missing_file_fails(tmp_path):
    assert wire_load.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
