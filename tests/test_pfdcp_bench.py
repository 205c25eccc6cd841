import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lockpoints  # noqa: E402
import pfdcp_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "pfdcp_deck.log").read_text()


# DECK OUTPUT
def test_printed_known_answer():
    assert pfdcp_bench.printed(LOG, "spe0") * 1e3 == pytest.approx(13047.0, abs=0.01)
    assert pfdcp_bench.printed(LOG, "spe2") * 1e3 == pytest.approx(-9650.25, abs=0.01)
    assert pfdcp_bench.printed(LOG, "lv_vmax_v") * 1e3 == pytest.approx(1192.48, abs=0.01)


@pytest.mark.parametrize("log", [
    LOG.replace("spe6 = 6.8134620000e+00", ""),
    LOG.replace("spe6 = 6.8134620000e+00", "spe6 = nan"),
    LOG.replace("spe6 = 6.8134620000e+00", "spe6 = 6.81x"),
    LOG + "spe6 = 1.0\n",
])
def test_printed_missing_or_garbled(log):
    with pytest.raises(BenchError):
        pfdcp_bench.printed(log, "spe6")


def test_deck_holds_each_point_on_one_pump():
    context = dict(header="h.spice", netlist="n.spice")
    text = pfdcp_bench.pfdcp_deck(context, [(0, 0.3), (5, 0.9712)])
    assert text.index("alterparam vset=0.3000") < text.index("print d0_9_ps") < text.index("alterparam vset=0.9712")
    assert text.index("alterparam vset=0.9712") < text.index("print d5_7_ps") < text.index("print lv5")
    assert "rise=7 targ v(fb) val=$&vhalf rise=7" in text and "rise=10" not in text
    assert text.count("reset\n") == 2 and text.count("tran 20p") == 2
    assert "(v(vc)-{vset})" in text and ".ic v(vc)={vset}" in text
    assert text.count("xpfd") == 1 and text.count("cp_narrow") == 1 and "error" not in text.lower()


def test_decks_of_a_sample_share_their_netlist():
    context = dict(header="h.spice", netlist="n.spice")

    def netlist(text):
        return text[text.index("\n"):text.index(".control")]

    first = pfdcp_bench.pfdcp_deck(context, [(0, 0.3), (2, 0.6)])
    second = pfdcp_bench.pfdcp_deck(context, [(1, 0.52), (3, 0.93)])
    assert netlist(first) == netlist(second)


def test_points_split_over_the_decks():
    parts = pfdcp_bench.groups([0.3, 0.52, 0.6, 0.72, 0.9])
    assert parts == [[(0, 0.3), (2, 0.6), (4, 0.9)], [(1, 0.52), (3, 0.72)]]
    assert pfdcp_bench.groups([0.3]) == [[(0, 0.3)]]


# FIGURES
def figures(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_largest_magnitude(order):
    points = [lockpoints.LockPoint(-40.0, 24, 3, 0.69, ""), lockpoints.LockPoint(125.0, 32, 7, 0.9712, "high")]
    values = [0.3, 0.69, 0.9, 0.9712]
    errors = [5.0, -41.5, 12.0, 38.2]
    found = figures(pfdcp_bench.report(points[::order], values[::order], errors[::order], 1.25))
    assert found["spe_ps"] == 41.5
    assert found["spe_n24_cold_ps"] == -41.5
    assert found["spe_n32_hot_ps"] == 38.2
    assert found["vctrl_n32_hot_v"] == 0.9712 and found["band_n32_hot"] == 7
    assert found["spe_window_low_ps"] == 5.0 and found["spe_window_high_ps"] == 12.0
    assert found["vctrl_lock_max_v"] == 0.9712 and found["lv_vmax_v"] == 1.25


# SETTLED ERROR
def geometric(limit, start, ratio, edges=pfdcp_bench.EDGES):
    return [limit - (limit - start) * ratio ** (e - 2) for e in edges]


@pytest.mark.parametrize("limit, start, ratio", [(17.04, 0.0, 0.66), (-9.72, 0.0, 0.8), (5.0, 9.0, 0.5)])
def test_settled_error_is_the_geometric_limit(limit, start, ratio):
    assert pfdcp_bench.settled_error(geometric(limit, start, ratio)) * 1e3 == pytest.approx(limit * 1e3, abs=1.0)


def test_settled_error_from_the_tt_run():
    # edges 7 to 9 of the 0.3 V point at tt; edges 13 to 15 of the same run give 17.05 ps
    assert pfdcp_bench.settled_error([14.96, 15.65, 16.11]) * 1e3 == pytest.approx(17030.0, abs=10.0)


def test_settled_error_keeps_a_settled_point():
    assert pfdcp_bench.settled_error([6.95, 6.96, 6.965]) == 6.965


@pytest.mark.parametrize("errors", [[5.0, 6.0, 7.0], [5.0, 6.0, 5.5], [6.0, 6.0, 6.5], [5.0, 6.0, 6.95]])
def test_settled_error_that_does_not_converge_fails(errors):
    with pytest.raises(BenchError):
        pfdcp_bench.settled_error(errors)


def test_point_error_reads_its_three_edges():
    log = "d3_7_ps = 1.4960000000e+01\nd3_8_ps = 1.5650000000e+01\nd3_9_ps = 1.6110000000e+01\n"
    assert pfdcp_bench.point_error(log, 3) * 1e3 == pytest.approx(17030.0, abs=10.0)
    with pytest.raises(BenchError):
        pfdcp_bench.point_error(log.replace("d3_8_ps", "d3_6_ps"), 3)
