import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import netflat  # noqa: E402

NETLIST = """
.subckt stage VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ pull-down
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u
+ l=0.13u
XQ1 VDD OUT mid VSS npn13G2 Nx=1
.ends
.subckt top A Y VDD VSS
x1 VDD VSS A n1 stage
x2 VDD VSS n1 Y stage
XMH Y A 0 0 sg13_hv_nmos w=1u l=0.45u
.ends
"""


def test_flatten_names_and_ports():
    found = netflat.devices(netflat.parse(NETLIST), "top", "xdut", ["a", "y", "vdd", "0"])
    lv = [entry for entry in found if entry[0] == "lv"]
    hbt = [entry for entry in found if entry[0] == "hbt"]
    assert len(lv) == 4 and len(hbt) == 2
    assert lv[0] == ("lv", "xdut.x1.xm1", {"d": "xdut.n1", "g": "a", "s": "0", "b": "0"})
    assert hbt[1][2] == {"c": "vdd", "b": "y", "e": "xdut.x2.mid"}


def test_rating_lines_and_reading():
    found = netflat.devices(netflat.parse(NETLIST), "top", "xdut", ["a", "y", "vdd", "0"])
    lines, saved, lv, hbt = netflat.rating_measures(found)
    assert (lv, hbt) == (4, 2)
    assert "xdut.x2.mid" in saved and "0" not in saved
    assert "print vcemax_1" in lines
    log = "lvmax_0 = 1.1\nlvmax_1 = 1.25\nlvmax_2 = 0.4\nlvmax_3 = 1.0\nvcemax_0 = 1.4\nvcemax_1 = 0.9\n"
    assert netflat.read_ratings(log, lv, hbt) == (1.25, 1.4)
    swapped = "lvmax_0 = 1.25\nlvmax_1 = 1.1\nlvmax_2 = 0.4\nlvmax_3 = 1.0\nvcemax_0 = 0.9\nvcemax_1 = 1.4\n"
    assert netflat.read_ratings(swapped, lv, hbt) == (1.25, 1.4)


def test_missing_or_garbled_ratings_fail():
    with pytest.raises(netflat.NetlistError):
        netflat.read_ratings("lvmax_0 = 1.1\n", 2, 0)
    with pytest.raises(netflat.NetlistError):
        netflat.read_ratings("lvmax_0 = nan?\nlvmax_1 = 1\n", 2, 0)


def test_bad_netlists_fail():
    with pytest.raises(netflat.NetlistError):
        netflat.parse(".subckt a x\nXM1 x x x x sg13_lv_nmos\n")
    with pytest.raises(netflat.NetlistError):
        netflat.devices(netflat.parse(NETLIST), "top", "xdut", ["a", "y"])
    with pytest.raises(netflat.NetlistError):
        netflat.devices(netflat.parse(NETLIST), "nothere", "xdut", [])


def test_closed_cells_are_not_opened():
    import re
    found = netflat.devices(netflat.parse(NETLIST), "top", "xdut", ["a", "y", "vdd", "0"], closed=re.compile("stage$"))
    assert found == []
