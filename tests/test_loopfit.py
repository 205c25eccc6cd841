import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopfit  # noqa: E402
from lockmeas import MeasureError  # noqa: E402


def test_window_frequency_known_answer():
    edges = np.arange(0, 20e-9, 1 / 3.2e9)
    assert loopfit.window_frequency(edges, 2e-9, 8e-9) == pytest.approx(3.2e9, rel=1e-6)
    assert loopfit.window_frequency(edges[::2], 2e-9, 8e-9) == pytest.approx(1.6e9, rel=1e-6)


def test_window_frequency_too_few_cycles():
    assert np.isnan(loopfit.window_frequency([1e-9, 2e-9, 3e-9], 0, 5e-9))


def test_cause_delays_take_the_latest_cause():
    causes = [0.0, 1.0, 2.0, 3.0]
    assert loopfit.cause_delays(causes, [1.25, 3.5]) == pytest.approx([0.25, 0.5])
    assert loopfit.cause_delays(causes, [-1.0, 2.75]) == pytest.approx([0.75])


def test_cause_delays_garbled():
    with pytest.raises(MeasureError):
        loopfit.cause_delays([], [1.0])
    with pytest.raises(MeasureError):
        loopfit.cause_delays([5.0], [1.0, 2.0])


def test_rise_times_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((time % 5e-9 - 1e-9) / 100e-12, 0, 1) * 1.2
    found = loopfit.rise_times(time, ramp, 0.12, 1.08)
    assert found * 1e12 == pytest.approx(np.full(found.size, 80.0), rel=0.02)
    falling = loopfit.rise_times(time, -ramp[::-1], -1.08, -0.12)
    assert falling * 1e12 == pytest.approx(np.full(falling.size, 80.0), rel=0.02)


def test_step_capacitance_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    capacitance = 300e-15
    levels = [0.6, 0.2, 0.5]
    # Each window holds whole cycles of the 3.2 GHz ripple. A second step at 12 ns left 0.4 of a
    # cycle in each window, which read 25 and 31 fF low.
    steps = [5e-9, 12.5e-9]
    current = np.zeros_like(time)
    for start, low, high in zip(steps, levels[:-1], levels[1:]):
        inside = (time >= start) & (time < start + 100e-12)
        current[inside] = capacitance * (high - low) / 100e-12
    current += 1e-4 * np.sin(2 * np.pi * 3.2e9 * time)
    assert loopfit.step_capacitance(time, current, steps, levels) * 1e15 == pytest.approx([300.0, 300.0], rel=0.02)
    assert loopfit.step_capacitance(time, -current, steps, levels) * 1e15 == pytest.approx([-300.0, -300.0], rel=0.02)


def test_step_capacitance_garbled():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        loopfit.step_capacitance(time, np.zeros(11), [0.5e-9], [0.6])


def test_edge_counts_known_answer():
    ring = np.arange(0, 100e-9, 1 / 3.2e9) + 1e-12
    fb = np.arange(1e-9, 95e-9, 10e-9)
    assert set(loopfit.edge_counts(ring, fb)) == {32}
    assert set(loopfit.edge_counts(ring[::2], fb)) == {16}


def test_edge_counts_missing_edges():
    with pytest.raises(MeasureError):
        loopfit.edge_counts(np.arange(20e-9, 50e-9, 1e-10), [10e-9, 20e-9, 30e-9])
    with pytest.raises(MeasureError):
        loopfit.edge_counts(np.arange(0, 50e-9, 1e-10), [10e-9])


def test_correction_sign():
    assert loopfit.correction([200e-12, 150e-12], 0.580, 0.583) == pytest.approx(0.003)
    assert loopfit.correction([200e-12, 150e-12], 0.583, 0.580) == pytest.approx(-0.003)
    assert loopfit.correction([-200e-12, -150e-12], 0.583, 0.580) == pytest.approx(0.003)
    with pytest.raises(MeasureError):
        loopfit.correction([], 0.5, 0.6)


def test_correction_takes_the_sign_of_the_opening_error_through_an_overshoot():
    overshoot = [200e-12, -60e-12, -240e-12, -20e-12]
    assert loopfit.correction(overshoot, 0.580, 0.583) * 1e3 == pytest.approx(3.0)
    assert loopfit.correction(overshoot, 0.583, 0.580) * 1e3 == pytest.approx(-3.0)
    assert loopfit.correction([-error for error in overshoot], 0.583, 0.580) * 1e3 == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        loopfit.correction([0.0, 200e-12], 0.580, 0.583)
    with pytest.raises(MeasureError):
        loopfit.correction([float("nan"), 200e-12], 0.580, 0.583)


def test_tuning_table_keeps_the_rising_part():
    vctrl, frequency = loopfit.tuning_table([0.2, 0.3, 0.4, 0.5, 0.6], [np.nan, 1.0, 2.0, 3.0, 2.9])
    assert list(vctrl[1:-1]) == [0.3, 0.4, 0.5]
    assert list(frequency) == [1.0, 1.0, 2.0, 3.0, 3.0]
    assert vctrl[0] < 0 and vctrl[-1] > 1.2


def test_tuning_table_garbled():
    with pytest.raises(MeasureError):
        loopfit.tuning_table([0.3, 0.4, 0.5], [1.0, np.nan, 2.0])
    with pytest.raises(MeasureError):
        loopfit.tuning_table([0.5, 0.4, 0.3], [1.0, 2.0, 3.0])


def test_control_for_known_answer():
    vctrl = [0.3, 0.6, 0.9]
    frequency = [2.9e9, 3.1e9, 3.5e9]
    assert loopfit.control_for(3.2e9, vctrl, frequency) == pytest.approx(0.675)
    assert loopfit.control_for(3.0e9, vctrl, frequency) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        loopfit.control_for(3.6e9, vctrl, frequency)
    with pytest.raises(MeasureError):
        loopfit.control_for(3.2e9, vctrl, frequency[::-1])


# LOOP BENCH DECKS

import loop_bench  # noqa: E402


def test_initial_conditions_keep_what_the_run_holds(tmp_path):
    nodes = {"xdut.vctrl": 0.6, "xdut.xring.out1n": 2.0, "xdut.xlf.nz": 0.6, "xdut.ring_p": 2.08, "cfg_clk": 1.2,
             "ref_clk": 0.0}
    text = loop_bench.initial_conditions(nodes, ["xring"], {"vctrl"}, {"xdut.vctrl": 0.58})
    assert ".ic v(xdut.vctrl) = 0.58" in text
    assert ".ic v(xdut.xlf.nz) = 0.6" in text
    assert ".ic v(cfg_clk) = 1.2" in text
    assert "xring" not in text and "ring_p" not in text and "ref_clk" not in text


def test_initial_conditions_refuse_an_unknown_override():
    with pytest.raises(loop_bench.BenchError):
        loop_bench.initial_conditions({"xdut.vctrl": 0.6}, [], {"vctrl"}, {"xdut.xlf.nz": 0.58})


def test_power_up_nodes_garbled(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(".ic v(xdut.vctrl) = 0.6\n.ic v(xdut.vreg) = nan\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_nodes(path)
    path.write_text("* nothing\n")
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_nodes(path)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.read_nodes(tmp_path / "missing.txt")
    path.write_text(".ic v(xdut.VCTRL) = 0.6\n")
    assert loop_bench.read_nodes(path) == {"xdut.vctrl": 0.6}


def test_settled_figures_need_narrow_mode_and_ten_cycles():
    time = np.arange(0, 400e-9, 10e-12)
    ref = 1.2 * ((time - 1e-9) % 10e-9 < 5e-9)
    fb = 1.2 * ((time - 1.1e-9) % 10e-9 < 5e-9)
    fb200 = 1.2 * ((time - 1.1e-9) % 5e-9 < 2.5e-9)
    data = {"time": time, "v(cfg_clk)": ref, "v(fb100)": fb, "v(fb200)": fb200, "v(narrow)": np.zeros_like(time)}
    assert loop_bench.settled_figures(data, 1.2, False)["narrow_s"] is None
    data["v(narrow)"] = 1.2 * (time > 100e-9)
    figures = loop_bench.settled_figures(data, 1.2, False)
    assert figures["locked"]
    assert figures["lock_deg"] == pytest.approx(3.6, abs=0.1)
    data["v(narrow)"] = 1.2 * (time > 350e-9)
    assert not loop_bench.settled_figures(data, 1.2, False)["locked"]


def ramp_clock(time, period, delay, edge=50e-12):
    """A 1.2 V clock with linear edges that cross 0.6 V at delay + edge / 2."""
    phase = (time - delay) % period
    return 1.2 * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


@pytest.mark.parametrize("ppm, locked", [(50, True), (-50, True), (150, False), (-150, False)])
def test_settled_figures_lock_within_100_ppm(ppm, locked):
    time = np.arange(0, 400e-9, 5e-12)
    scale = 1 / (1 + ppm * 1e-6)
    data = {"time": time, "v(cfg_clk)": ramp_clock(time, 10e-9, 1e-9),
            "v(fb100)": ramp_clock(time, 10e-9 * scale, 1e-9), "v(fb200)": ramp_clock(time, 5e-9 * scale, 1e-9),
            "v(narrow)": 1.2 * (time > 100e-9)}
    figures = loop_bench.settled_figures(data, 1.2, False)
    assert figures["lock_ppm"] == pytest.approx(abs(ppm), abs=1.0)
    assert figures["lock_deg"] < 3.0
    assert figures["locked"] == locked


def test_print_lock_refuses_a_run_that_never_handed_over(capsys):
    settled = {"narrow_s": None, "release_s": 0.0, "lock_deg": float("nan"), "lock_ppm": float("nan")}
    with pytest.raises(loop_bench.BenchError):
        loop_bench.print_lock(settled, "settling run")
    settled.update(narrow_s=0.5e-6, pull_in_s=1.2e-9, slipped=0)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.print_lock(settled, "settling run")
    settled.update(release_s=0.1e-6, lock_deg=0.25, lock_ppm=12.5)
    loop_bench.print_lock(settled, "settling run")
    printed = capsys.readouterr().out
    assert "narrow_start_us = 0.4000" in printed and "lock_deg = 0.2500" in printed and "lock_ppm = 12.5" in printed


def test_reference_offsets_known_answer():
    start, period = 5e-9, 5e-9
    edges = start + 2.5e-9 + 0.18e-9 + period * np.arange(4)
    assert loopfit.reference_offsets(edges, start, period) * 1e12 == pytest.approx([2680.0] * 4, abs=0.001)
    assert loopfit.reference_offsets(edges, start, 2 * period)[:2] * 1e12 == pytest.approx([2680.0, 7680.0], abs=0.001)


def test_reference_offsets_garbled():
    with pytest.raises(MeasureError):
        loopfit.reference_offsets([], 0.0, 5e-9)
    with pytest.raises(MeasureError):
        loopfit.reference_offsets([1e-9], 2e-9, 5e-9)
    with pytest.raises(MeasureError):
        loopfit.reference_offsets([3e-9], 2e-9, 0.0)


# SETTLED LEVELS OF A STAIRCASE
def ring_readings(settled, order, share, tau, hold=6e-9, window=(2e-9, 6e-9), step=1e-12):
    """Readings of a ring integrated in small steps: f = (1 - s) F + s u, tau du/dt = F - u."""
    level = np.repeat(order[1:], int(round(hold / step)))
    frequency = settled[level]
    lagged = np.empty(frequency.size)
    lag = settled[order[0]]
    for k, value in enumerate(frequency):
        lagged[k] = lag
        lag += step * (value - lag) / tau
    ring = (1 - share) * frequency + share * lagged
    per_hold = ring.reshape(len(order) - 1, -1)
    inside = slice(int(round(window[0] / step)), int(round(window[1] / step)))
    return per_hold[:, inside].mean(axis=1)


@pytest.mark.parametrize("share", [-0.04, 0.04])
def test_settled_levels_known_answer(share):
    settled = 2.6e9 + 0.7e9 * np.linspace(0, 1, 10) ** 1.2
    order = [4, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    readings = ring_readings(settled, order, share, 9.3e-9)
    moved = 1e6 * (readings / settled - 1)
    assert np.max(np.abs(moved)) > 1000
    found = loopfit.settled_levels(readings, order, 6e-9, (2e-9, 6e-9), share, 9.3e-9)
    assert 1e6 * (found / settled - 1) == pytest.approx(np.zeros(10), abs=2)


def test_settled_levels_need_the_right_sign():
    settled = 2.6e9 + 0.7e9 * np.linspace(0, 1, 10)
    order = [4, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    readings = ring_readings(settled, order, -0.04, 9.3e-9)
    wrong = loopfit.settled_levels(readings, order, 6e-9, (2e-9, 6e-9), 0.04, 9.3e-9)
    assert np.max(np.abs(1e6 * (wrong / settled - 1))) > 500


@pytest.mark.parametrize("order", [[4, 0, 1, 2], [11, 0, 1, 2, 3], [0, 0, 1, 1]])
def test_settled_levels_garbled_order(order):
    with pytest.raises(MeasureError):
        loopfit.settled_levels(np.full(len(order) - 1, 3e9), order, 6e-9, (2e-9, 6e-9), -0.04, 9.3e-9)


def test_settled_levels_garbled_reading():
    with pytest.raises(MeasureError):
        loopfit.settled_levels([3e9, np.nan, 3.1e9], [1, 0, 1, 2], 6e-9, (2e-9, 6e-9), -0.04, 9.3e-9)
