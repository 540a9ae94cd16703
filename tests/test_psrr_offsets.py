"""scripts/psrr_offsets.py: the device list it walks and the control block it writes."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import psrr_offsets  # noqa: E402

NETLIST = """* two levels of cells
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=4u
+ l=0.25u ng=2
xp y a vdd vdd sg13_lv_pmos w=9u l=0.25u
.ends inv
.subckt pair a b y z vdd vss
x1 a y vdd vss inv
x2 b z vdd vss inv
rload y z 1k
.ends pair
"""


def test_continuation_lines_are_joined():
    cells = psrr_offsets.subckts(NETLIST)
    assert [words[0] for words in cells["inv"]] == ["xn", "xp"]
    assert psrr_offsets.params(cells["inv"][0])["l"] == "0.25u"


def test_devices_walk_the_hierarchy_with_pelgrom_sigma():
    cells = psrr_offsets.subckts(NETLIST)
    found = list(psrr_offsets.devices(cells, "pair", ["xfilt"]))
    assert [path for path, *_ in found] == ["xfilt.x1.xn", "xfilt.x1.xp", "xfilt.x2.xn", "xfilt.x2.xp"]
    path, kind, sigma, role, count = found[0]
    assert (kind, role, count) == ("nmos", "signal", 1)
    assert sigma == pytest.approx(psrr_offsets.AVT["nmos"] / math.sqrt(4 * 0.25))
    assert found[1][2] == pytest.approx(psrr_offsets.AVT["pmos"] / math.sqrt(9 * 0.25))


def test_parallel_fingers_are_one_group_and_gates_give_the_role():
    cells = psrr_offsets.subckts("""* extracted fingers
.subckt nf_gm a y part vdd vss
x0 y a r vss sg13_lv_nmos w=3u l=0.4u
x1 r a y vss sg13_lv_nmos w=3u l=0.4u
x2 r part vss vss sg13_lv_nmos w=6u l=0.8u
.ends nf_gm
""")
    found = list(psrr_offsets.devices(cells, "nf_gm", ["xfilt"]))
    assert [(path, role, count) for path, _, _, role, count in found] == [
        ("xfilt.x0", "signal", 2), ("xfilt.x2", "partial shunt", 1)]


def test_metres_reads_spice_suffixes():
    assert psrr_offsets.metres("0.4u") == pytest.approx(0.4e-6)
    assert psrr_offsets.metres("130n") == pytest.approx(130e-9)
    assert psrr_offsets.metres("2e-6") == pytest.approx(2e-6)


def test_control_offsets_one_device_at_a_time_and_restores_it():
    paths = ["xfilt.x1.xn", "xfilt.x2.xp"]
    kinds = {"xfilt.x1.xn": ("nmos", 1e-3), "xfilt.x2.xp": ("pmos", 1e-3)}
    lines = psrr_offsets.control(paths, kinds, [("vmode", 0), ("vmid", 1.08)]).splitlines()
    assert lines[1:3] == ["alter vmode dc = 0", "alter vmid dc = 1.08"]
    set_lines = [line for line in lines if line.startswith("alter @")]
    assert set_lines == ["alter @n.xfilt.x1.xn.nsg13_lv_nmos[delvto] = 0.001",
                         "alter @n.xfilt.x1.xn.nsg13_lv_nmos[delvto] = 0",
                         "alter @n.xfilt.x2.xp.nsg13_lv_pmos[delvto] = 0.001",
                         "alter @n.xfilt.x2.xp.nsg13_lv_pmos[delvto] = 0"]
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert sum(line.startswith("echo \"sens ") for line in lines) == 2
