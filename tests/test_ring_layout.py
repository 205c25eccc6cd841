import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import ring  # noqa: E402


class Row:
    """Stand-in for ring.Parts: each entry key names a device of that width."""

    def __init__(self):
        self.made = {}

    def tie(self):
        return ring.Entry("ptap", None, {"tap": "VSS"})

    def realise(self, entry):
        if entry.key not in self.made:
            kind, width = entry.key.split(":") if ":" in entry.key else ("tie", "1.0")
            cell = gdstk.Cell(entry.key)
            cell.add(gdstk.rectangle((0, 0), (float(width), 2.0)))
            self.made[entry.key] = ring.Device(cell, [], nplus=kind == "nmos", tie=kind == "tie")
        return self.made[entry.key]


def nmos(width):
    return ring.Entry(f"nmos:{width}", None, {})


def rppd(width):
    return ring.Entry(f"rppd:{width}", None, {})


def tie():
    return ring.Entry("ptap", None, {"tap": "VSS"})


def spans(line):
    return [(p.device, p.x + p.device.left, p.x + p.device.right) for p in line]


def beyond_reach(line):
    """NMOS spans, in um of the row, that lie beyond LU_REACH of every tie."""
    ties = [(x0 - ring.LU_REACH, x1 + ring.LU_REACH) for device, x0, x1 in spans(line) if device.tie]
    found = []
    for device, x0, x1 in spans(line):
        if not device.nplus:
            continue
        x = x0
        for low, high in sorted(ties):
            if high <= x:
                continue
            if low >= x1:
                break
            if low > x:
                found.append((round(x, 3), round(low, 3)))
            x = max(x, high)
        if x < x1:
            found.append((round(x, 3), round(x1, 3)))
    return found


def test_three_wide_switches_get_a_tie_between_the_second_and_third():
    row = [tie(), nmos(14.0), nmos(14.0), nmos(14.0), tie()]
    line, width = ring.lay_row(Row(), row)
    kinds = ["tie" if p.device.tie else "nmos" for p in line]
    assert kinds == ["tie", "nmos", "nmos", "tie", "nmos", "tie"]
    assert width == pytest.approx(1 + 1 + 14 + 1 + 14 + 1 + 1 + 1 + 14 + 1 + 1, abs=0)
    assert beyond_reach(line) == []


def test_the_same_switches_without_the_added_tie_would_be_out_of_reach():
    # The known answer for this file's reading: ties at 0-1 and 47-48 um leave 20 to 28 um.
    line = [ring.Placed(Row().realise(e), {}, False, x) for e, x in
            ((tie(), 0.0), (nmos(14.0), 2.0), (nmos(14.0), 17.0), (nmos(14.0), 32.0), (tie(), 47.0))]
    assert beyond_reach(line) == [(20.0, 28.0)]


def test_narrow_switches_keep_the_row_as_written():
    row = [tie(), nmos(7.0), nmos(7.0), nmos(7.0), tie(), nmos(5.0), tie()]
    line, _ = ring.lay_row(Row(), row)
    assert sum(p.device.tie for p in line) == 3
    assert beyond_reach(line) == []


def test_resistors_alone_need_no_tie():
    line, width = ring.lay_row(Row(), [rppd(30.0), rppd(30.0)])
    assert not any(p.device.tie for p in line)
    assert width == pytest.approx(61.0, abs=0)


def test_a_row_with_no_tie_of_its_own_gets_ties_where_its_nmos_need_them():
    line, _ = ring.lay_row(Row(), [nmos(10.0), rppd(2.0), nmos(10.0), nmos(10.0), nmos(10.0), nmos(10.0)])
    assert [(x0, x1) for device, x0, x1 in spans(line) if device.tie] == [(14.0, 15.0), (49.0, 50.0)]
    assert beyond_reach(line) == []


def test_a_row_that_ends_out_of_reach_ends_with_a_tie():
    line, _ = ring.lay_row(Row(), [tie(), nmos(10.0), nmos(10.0)])
    assert spans(line)[-1][0].tie
    assert beyond_reach(line) == []


def test_an_nmos_after_a_long_resistor_still_reaches_a_tie():
    row = [tie(), nmos(4.0), rppd(30.0), nmos(4.0), tie()]
    line, _ = ring.lay_row(Row(), row)
    assert beyond_reach(line) == []


def test_an_nmos_too_wide_to_tie_from_both_sides_stops_the_script():
    with pytest.raises(SystemExit, match="nmos:45"):
        ring.lay_row(Row(), [tie(), nmos(45.0), tie()])
