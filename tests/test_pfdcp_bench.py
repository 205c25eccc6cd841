import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lockpoints  # noqa: E402
import pfdcp_bench  # noqa: E402
from model import measure  # noqa: E402
from model_bench import BenchError  # noqa: E402

LOG = (ROOT / "tests" / "cases" / "pfdcp_deck.log").read_text()
VDD = 1.2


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


# DECK
CONTEXT = dict(header="h.spice", netlist="n.spice")


def test_deck_holds_each_point_in_the_top_level():
    text = pfdcp_bench.pfdcp_deck(CONTEXT, "top.spice", [(0, 0.3), (5, 0.9712)], 1.0441)
    assert text.index('.include "n.spice"') < text.index('.include "top.spice"') < text.index("xdut ")
    assert text.index("alterparam vset=0.3000") < text.index("wrdata pfdcp_0.dat") < text.index("alterparam vset=0.9712")
    assert text.index("alterparam vset=0.9712") < text.index("wrdata pfdcp_5.dat") < text.index("print lv5")
    assert text.count("reset\n") == 2 and text.count("tran 20p") == 2
    assert "Vset xdut.vctrl 0 {vset}" in text and "vbg=1.044100" in text
    assert "xfbdrv fb200 fb200_in vdd12 0 sg13g2_inv_2" in text and "u(v(narrow) - {vdd}/2)*i(vset)" in text
    assert "v(xdut.xcpn.dummy)" in text and "error" not in text.lower()


def test_decks_of_a_sample_share_their_netlist():
    def netlist(text):
        return text[text.index("\n"):text.index(".control")]

    first = pfdcp_bench.pfdcp_deck(CONTEXT, "top.spice", [(0, 0.3), (2, 0.6)], 1.04)
    second = pfdcp_bench.pfdcp_deck(CONTEXT, "top.spice", [(1, 0.52), (3, 0.93)], 1.04)
    assert netlist(first) == netlist(second)


def test_top_level_keeps_the_narrow_path_and_its_loads():
    text = pfdcp_bench.top_text()
    kept = {line.split()[0].lower() for line in text.split("\n") if line[:1] and line[:1] in "xX"}
    assert {"xref2", "xref4", "xfb2", "xpfdn", "xcpn", "xmode", "xbias"} <= kept
    assert not kept & set(pfdcp_bench.DROPPED)
    for load in ("Cw_upn UPN", "Cw_dnn DNN", "Cw_ref100 CFG_CLK", "Cw_fb100 FB100", "Cw_narrow NARROW", "Cw_ib_cpn"):
        assert load in text
    assert "Cw_vctrl" not in text and "Cw_updn_w" not in text
    assert text.index("Vstand_s S VSS 0") < text.index(".ends mostrel")


def test_schedule_holds_each_offset_for_one_segment():
    gate, offset = pfdcp_bench.schedule(40e-9, 20e-9, (-15e-12, 15e-12))
    assert gate[-1] == (40.01e-9, 0.0) and gate[-2] == (40e-9, 1.0)
    assert [round(t * 1e12) for t, _ in offset] == [0, 40000, 40010, 60000, 60010, 80000]
    assert [round(v * 1e12) for _, v in offset] == [0, 0, -15, -15, 15, 15]


def test_lag_changes_fall_between_ref_clk_edges():
    for k in range(len(pfdcp_bench.OFFSETS) + 1):
        change = pfdcp_bench.SERVO_END + k * pfdcp_bench.SEGMENT
        phase = (change - pfdcp_bench.REF_CLK_EDGE) % pfdcp_bench.REF_CLK_PERIOD
        assert round(phase * 1e12) == round(pfdcp_bench.REF_CLK_PERIOD / 2 * 1e12)


def test_points_split_over_the_decks():
    parts = pfdcp_bench.groups([0.3, 0.52, 0.6, 0.72, 0.9])
    assert parts == [[(0, 0.3), (2, 0.6), (4, 0.9)], [(1, 0.52), (3, 0.72)]]
    assert pfdcp_bench.groups([0.3]) == [[(0, 0.3)]]


# READING
def record(lag_of, zero_s, gain_a, narrow_from=8e-9, stop=pfdcp_bench.STOP, step=5e-12):
    """ref100 rising at 5 ns + k 10 ns with 40 ps edges, fb100 lag_of(edge) behind it, and each
    cycle's charge gain_a (lag - zero_s), delivered 0.5 ns after the reference edge."""
    time_s = np.arange(0.0, stop, step)

    def square(first_edges):
        wave = np.zeros_like(time_s)
        for edge in first_edges:
            wave += np.clip((time_s - edge) / 40e-12 + 0.5, 0, 1) - np.clip((time_s - edge - 5e-9) / 40e-12 + 0.5, 0, 1)
        return VDD * wave

    ref_edges = 5e-9 + 10e-9 * np.arange(int(stop / 10e-9))
    lags = np.array([lag_of(edge) for edge in ref_edges])
    charge = np.zeros_like(time_s)
    for edge, lag in zip(ref_edges, lags):
        charge += gain_a * (lag - zero_s) * (time_s > edge + 0.5e-9)
    narrow = VDD * (time_s >= narrow_from)
    return time_s, square(ref_edges), square(ref_edges + lags), narrow, charge


def segmented(servo_lag, offsets=pfdcp_bench.OFFSETS):
    def lag_of(edge):
        for k, offset in enumerate(offsets):
            if edge > pfdcp_bench.SERVO_END + k * pfdcp_bench.SEGMENT:
                lag = servo_lag + offset
        return lag if edge > pfdcp_bench.SERVO_END else servo_lag + 40e-12 * (pfdcp_bench.SERVO_END - edge) / 30e-9
    return lag_of


def write(path, columns):
    time_s, ref, fb, narrow, charge = columns
    rows = "".join(f" {t:.10e} {a:.6e} {b:.6e} {c:.6e} {d:.6e}\n" for t, a, b, c, d in zip(time_s, ref, fb, narrow, charge))
    path.write_text(" time v(cfg_clk) v(fb100) v(narrow) q\n" + rows)
    return path


def test_segment_reading_known_cycle():
    time_s, ref, fb, _, charge = record(lambda edge: 21.7e-12, 10e-12, 72e-6)
    lag, q = pfdcp_bench.segment_reading(time_s, ref, fb, charge, 40.75e-9, 60.75e-9, VDD / 2)
    assert lag * 1e12 == pytest.approx(21.7, abs=0.05)
    assert q * 1e15 == pytest.approx(72e-6 * 11.7e-12 * 1e15, abs=0.005)


def test_segment_reading_sign_follows_the_feedback():
    time_s, ref, fb, _, charge = record(lambda edge: -8.0e-12, 10e-12, 72e-6)
    lag, q = pfdcp_bench.segment_reading(time_s, ref, fb, charge, 40.75e-9, 60.75e-9, VDD / 2)
    assert lag * 1e12 == pytest.approx(-8.0, abs=0.05) and q < 0


def test_segment_reading_without_a_whole_cycle_fails():
    time_s, ref, fb, _, charge = record(lambda edge: 20e-12, 0.0, 72e-6)
    with pytest.raises(measure.MeasureError):
        pfdcp_bench.segment_reading(time_s, ref, fb, charge, 40.75e-9, 48.75e-9, VDD / 2)


def test_segment_reading_without_a_feedback_edge_fails():
    time_s, ref, fb, _, charge = record(lambda edge: 20e-12, 0.0, 72e-6)
    fb[(time_s > 44e-9) & (time_s < 51e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        pfdcp_bench.segment_reading(time_s, ref, fb, charge, 40.75e-9, 60.75e-9, VDD / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_known_line_in_both_orders(order):
    readings = [(6.7e-12, 72e-6 * -15e-12), (36.7e-12, 72e-6 * 15e-12)][::order]
    zero, gain = pfdcp_bench.balance(readings)
    assert zero * 1e12 == pytest.approx(21.7, abs=1e-6) and gain * 1e6 == pytest.approx(72.0, abs=1e-6)


def test_balance_extrapolates_a_little():
    zero, _ = pfdcp_bench.balance([(0.0, 72e-6 * 10e-12), (30e-12, 72e-6 * 40e-12)])
    assert zero * 1e12 == pytest.approx(-10.0, abs=1e-6)


def test_balance_keeps_a_plain_line():
    assert pfdcp_bench.balance([(0.0, -1e-15), (30e-12, 1e-15)])[0] * 1e12 == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("readings", [
    [(0.0, 1e-15), (30e-12, -1e-15)],  # charge falling with lag
    [(0.0, -0.2e-15), (30e-12, 0.2e-15)],  # 13 uA
    [(0.0, -30e-15), (30e-12, 30e-15)],  # 2 mA
    [(0.0, 5e-15), (30e-12, 7e-15)],  # far outside
    [(10e-12, -1e-15), (10e-12, 1e-15)],  # no spread
])
def test_balance_refuses_a_wrong_line(readings):
    with pytest.raises(measure.MeasureError):
        pfdcp_bench.balance(readings)


def test_point_error_from_a_record(tmp_path):
    path = write(tmp_path / "pfdcp_3.dat", record(segmented(25e-12), 21.7e-12, 72e-6))
    error, gain = pfdcp_bench.point_error(path, VDD)
    assert error == pytest.approx(21.7, abs=0.05) and gain == pytest.approx(72.0, abs=0.1)


def test_point_error_negative_balance(tmp_path):
    path = write(tmp_path / "pfdcp_3.dat", record(segmented(-30e-12), -33.0e-12, 55e-6))
    error, gain = pfdcp_bench.point_error(path, VDD)
    assert error == pytest.approx(-33.0, abs=0.05) and gain == pytest.approx(55.0, abs=0.1)


def test_point_error_outside_narrow_mode_fails(tmp_path):
    path = write(tmp_path / "pfdcp_3.dat", record(segmented(25e-12), 21.7e-12, 72e-6, narrow_from=50e-9))
    with pytest.raises(BenchError):
        pfdcp_bench.point_error(path, VDD)


def test_point_error_garbled_record_fails(tmp_path):
    path = write(tmp_path / "pfdcp_3.dat", record(segmented(25e-12), 21.7e-12, 72e-6))
    text = path.read_text()
    for broken in (text.replace(" q\n", " charge\n", 1), text[:-10], text.replace("e-09", "e-0x", 1)):
        path.write_text(broken)
        with pytest.raises(BenchError):
            pfdcp_bench.point_error(path, VDD)
    with pytest.raises(BenchError):
        pfdcp_bench.point_error(tmp_path / "missing.dat", VDD)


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
    assert found["spe_low_ps"] == 5.0
    assert found["vctrl_lock_max_v"] == 0.9712 and found["lv_vmax_v"] == 1.25


def test_report_low_end_is_a_magnitude():
    points = [lockpoints.LockPoint(-40.0, 28, 4, 0.5, "")]
    found = figures(pfdcp_bench.report(points, [0.3, 0.5, 0.9], [-7.5, 2.0, 3.0], 1.2))
    assert found["spe_low_ps"] == 7.5 and found["spe_window_low_ps"] == -7.5 and found["spe_ps"] == 7.5
