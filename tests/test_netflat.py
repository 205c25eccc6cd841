import re
import sys
from pathlib import Path

import numpy as np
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


def printed(lines, vectors):
    """What ngspice would print for the control lines, evaluated here on node arrays."""
    functions = {"vecmax": "np.max(", "vecmin": "np.min(", "abs": "np.abs("}
    values = {}
    for line in lines:
        if line.startswith("let "):
            name, expression = line[4:].split(" = ", 1)
            expression = re.sub(r"\bv\(([^()]+)\)", lambda match: f"vectors[{match.group(1)!r}]", expression)
            expression = re.sub(r"\b(vecmax|vecmin|abs)\(", lambda match: functions[match.group(1)], expression)
            values[name] = float(eval(expression, {"np": np, "vectors": vectors}, values))
        elif line.startswith("print "):
            yield f"{line[6:]} = {values[line[6:]]}"


def test_rating_lines_take_the_spread_at_each_instant():
    # x1's terminals ride a 0 to 2 V ramp together, its drain 0.1 V above the rest. x2 holds 0.9 V.
    cell = ".subckt floating D G S B\nXM1 D G S B sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    subcircuits = netflat.parse(cell)
    found = (netflat.devices(subcircuits, "floating", "x1", ["d1", "g1", "s1", "b1"])
             + netflat.devices(subcircuits, "floating", "x2", ["d2", "g2", "s2", "0"]))
    ramp = np.linspace(0, 2.0, 11)
    vectors = {"d1": ramp + 0.1, "g1": ramp, "s1": ramp, "b1": ramp, "d2": np.full(11, 0.9), "g2": np.zeros(11),
               "s2": np.zeros(11)}
    for order in (found, found[::-1]):
        lines, saved, lv, hbt = netflat.rating_measures(order)
        assert sorted(saved) == sorted(vectors)
        log = "\n".join(printed(lines, vectors))
        assert netflat.read_ratings(log, lv, hbt) == (pytest.approx(0.9), None)
    vectors["d2"] = np.full(11, 0.05)
    lines, _, lv, hbt = netflat.rating_measures(found)
    assert netflat.read_ratings("\n".join(printed(lines, vectors)), lv, hbt) == (pytest.approx(0.1), None)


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
