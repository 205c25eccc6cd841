import os
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model import loop, measure  # noqa: E402
from model.params import nominal_params  # noqa: E402


# TABLES
def write(path, text):
    path.write_text(text)
    return path


def test_read_table_by_name(tmp_path):
    path = write(tmp_path / "t.dat", " v-sweep  i(vo_nup)  i(vo_ndn)\n 0.0 1e-6 2e-6\n 0.1 3e-6 4e-6\n")
    columns = measure.read_table(path, ["i(vo_ndn)"])
    assert columns["scale"] == pytest.approx([0.0, 0.1])
    assert columns["i(vo_ndn)"] * 1e6 == pytest.approx([2.0, 4.0])


@pytest.mark.parametrize("text", [
    " time d\n 0 1\n 1 2",
    " time d\n 0 1\n 1 x\n",
    " time d\n 0 1 3\n 1 2 3\n",
    " time e\n 0 1\n 1 2\n",
    " time d\n 0 1\n",
    "",
])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_table(write(tmp_path / "t.dat", text), ["d"])


def test_read_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat", ["d"])


# RING
def test_staircase_frequencies_known_answer():
    time = np.arange(0, 9e-9, 1e-12)
    frequency = np.where(time < 3e-9, 3.0e9, np.where(time < 6e-9, 3.3e9, 2.6e9))
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    found = measure.staircase_frequencies(time, np.sin(phase), [3e-9, 6e-9, 9e-9], 2e-9)
    assert found == pytest.approx([3.0e9, 3.3e9, 2.6e9], rel=2e-3)


def test_staircase_too_few_cycles():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.staircase_frequencies(time, np.sin(2 * np.pi * 0.6e9 * time), [3e-9], 2e-9)


def test_gate_capacitance_known_answer():
    assert measure.gate_capacitance(10e6, 2 * math.pi * 10e6 * 0.3e-12) * 1e15 == pytest.approx(300.0)
    with pytest.raises(measure.MeasureError):
        measure.gate_capacitance(10e6, -1e-6)


# PUMPS
def pump_sweep():
    v = np.linspace(0, 1.2, 61)
    up = 65e-6 * np.clip((1.15 - v) / 0.1, 0, 1)
    down = -60e-6 * np.clip(v / 0.1, 0, 1)
    return v, up, down


def test_pump_points_and_compliance():
    v, up, down = pump_sweep()
    assert measure.pump_points(v, up, [0.3, 0.9]) * 1e6 == pytest.approx([65.0, 65.0])
    assert measure.pump_points(v, down, [0.6]) * 1e6 == pytest.approx([60.0])
    assert measure.compliance(v, up, 0.6, True) == pytest.approx(1.10, abs=1e-3)
    assert measure.compliance(v, down, 0.6, False) == pytest.approx(0.05, abs=1e-3)
    assert measure.compliance(v, np.full(v.size, 1e-5), 0.6, True) == pytest.approx(1.2)


def test_pump_sweep_garbled():
    v, up, _ = pump_sweep()
    with pytest.raises(measure.MeasureError):
        measure.pump_points(v[::-1], up, [0.6])
    with pytest.raises(measure.MeasureError):
        measure.pump_points(v[:10], up[:10], [0.3, 0.9])


# INDICATOR
def pulses(width, period=5e-9, count=8):
    time = np.arange(0, period * count, 5e-12)
    return time, np.where((time % period) < width, 1.2, 0.0)


def test_pulse_width_known_answer():
    time, up = pulses(215e-12)
    assert measure.pulse_width(time, up, 0.6, 0.0) * 1e12 == pytest.approx(215.0, abs=6.0)
    time, up = pulses(430e-12)
    assert measure.pulse_width(time, up, 0.6, 0.0) * 1e12 == pytest.approx(430.0, abs=6.0)
    with pytest.raises(measure.MeasureError):
        measure.pulse_width(time, np.zeros(time.size), 0.6, 0.0)


def test_first_rise_after():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time > 0.45e-6, 1.2, 0.0)
    assert measure.first_rise(time, signal, 0.6, 30e-9) * 1e9 == pytest.approx(450.0, abs=1.0)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, signal, 0.6, 0.5e-6)


def test_indicator_threshold_known_answer():
    period, reset, ratio = 5e-9, 0.2e-9, 4.0

    def delay(width):
        return 1e-6 / (period - (1 + ratio) * width)

    threshold = measure.indicator_threshold(period, reset, 0.3e-9, delay(reset), delay(reset + 0.3e-9))
    assert threshold * 1e12 == pytest.approx(1e12 * period / (1 + ratio), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.indicator_threshold(period, reset, 0.3e-9, delay(reset + 0.3e-9), delay(reset))


# REGULATOR
def test_recovery_known_answer():
    time = np.linspace(0, 1.5e-6, 30001)
    tau = 80e-9
    vreg = 2.5 - np.where(time >= 0.2e-6, 0.08 * np.exp(-(time - 0.2e-6) / tau), 0.0)
    dip, recovery = measure.recovery(time, vreg, 0.2e-6)
    assert dip == pytest.approx(0.08, rel=0.01)
    assert recovery * 1e9 == pytest.approx(80.0 * math.log(20), rel=0.01)
    overshoot = 2.5 + (2.5 - vreg)
    dip, _ = measure.recovery(time, overshoot, 0.2e-6)
    assert dip == pytest.approx(-0.08, rel=0.01)


def test_recovery_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    vreg = 2.5 - np.where(time >= 0.2e-6, 0.08 * np.cos((time - 0.2e-6) * 2e7), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, vreg, 0.2e-6)


# FILTER
def test_fit_filter_known_answer():
    f = np.geomspace(1e3, 1e10, 71)
    s = 2j * np.pi * f
    y = s * 1.3e-12 + 1 / (9e3 + 1 / (s * 50e-12))
    c1, rz, cz = measure.fit_filter(f, y)
    assert (c1 * 1e15, rz, cz * 1e12) == pytest.approx((1300.0, 9e3, 50.0), rel=1e-3)
    y = s * 1.3e-12 + 1 / (2.8e3 + 1 / (s * 50e-12))
    assert measure.fit_filter(f, y)[1] == pytest.approx(2.8e3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.fit_filter(f, -s * 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.fit_filter(f, y * np.where(f > 1e8, np.nan, 1))


# WORST FIGURES
def test_farthest_from_window_both_orders():
    assert measure.farthest_from_window([3.0, 5.4], 2.5, 5.5) == 5.4
    assert measure.farthest_from_window([5.4, 3.0], 2.5, 5.5) == 5.4
    assert measure.farthest_from_window([2.4, 5.45], 2.5, 5.5) == 2.4
    assert measure.farthest_from_window([5.45, 2.4], 2.5, 5.5) == 2.4
    assert measure.farthest_from_window([6.0, 2.4], 2.5, 5.5) == 6.0
    with pytest.raises(measure.MeasureError):
        measure.farthest_from_window([], 2.5, 5.5)
    with pytest.raises(measure.MeasureError):
        measure.farthest_from_window([float("nan")], 2.5, 5.5)


# BENCH FIGURES
def test_drift_moves_vctrl_the_right_way():
    params = nominal_params()
    cold_to_hot = model_bench.drift(params, "cold", "hot")
    hot_to_cold = model_bench.drift(params, "hot", "cold")
    for (n, band, v_hot), (_, _, v_cold) in zip(cold_to_hot, hot_to_cold):
        at_cold = loop.lock_point(params, n, band, "cold")
        assert v_hot > at_cold
    assert all(0.3 < v < 0.9 for _, _, v in cold_to_hot + hot_to_cold)


def test_report_prints_every_channel_and_table():
    params = nominal_params()
    rows = model_bench.loop_figures(params)
    lines = model_bench.report(params, rows, 2.0, 4.0, [(32, 5, 0.6)], [(32, 5, 0.62)])
    names = [line.split(" = ")[0] for line in lines]
    assert names.count("bw_narrow_mhz") == 9 and names.count("bw_ratio") == 9
    assert "relock_us = 2.0000" in lines
    values = [float(line.split(" = ")[1]) for line in lines if line.startswith("bw_narrow_mhz")]
    assert all(3.0 < v < 4.5 for v in values)


def test_staircase_holds_each_level():
    wave = model_bench.staircase([0.3, 0.4, 0.9], 4e-9, 3e-9, first=0.6)
    values = [float(x) for x in wave[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    for at, level in [(2e-9, 0.6), (5.5e-9, 0.3), (8.5e-9, 0.4), (12e-9, 0.9), (9.85e-9, 0.4)]:
        assert np.interp(at, times, levels) == pytest.approx(level)


def write_charges(folder, values):
    for mode in ("narrow", "wide"):
        lines = ["charges"] + [f"q_{name} {value:.6e}" for name, value in values.items() if name[0] == mode[0]]
        (folder / f"charge_{mode}.dat").write_text("\n".join(lines) + "\n")


NARROW_CHARGES = [-30e-15, -13.5e-15, -3.7e-15, -0.5e-15, 2.75e-15, 9.1e-15, 25e-15]
WIDE_CHARGES = [-500e-15, -146e-15, -68e-15, -18e-15, 39e-15, 142e-15, 480e-15]


def charges(narrow=NARROW_CHARGES, wide=WIDE_CHARGES):
    values = {f"n{k}": q for k, q in enumerate(narrow)}
    values.update({f"w{k}": q for k, q in enumerate(wide)})
    return values


def test_charge_results_known_answer(tmp_path):
    write_charges(tmp_path, charges())
    tables = model_bench.charge_results(tmp_path)
    assert tables["narrow"][0] * 1e12 == pytest.approx([-500.0, -200.0, -50.0, 0.0, 50.0, 200.0, 500.0])
    assert tables["narrow"][1] * 1e15 == pytest.approx(np.array(NARROW_CHARGES) * 1e15)
    up, down = model_bench.small_signal(tables["narrow"])
    assert up * 1e6 == pytest.approx(65.0)
    assert down * 1e6 == pytest.approx(64.0)
    up, down = model_bench.small_signal(tables["wide"])
    assert up * 1e6 == pytest.approx(380.0)
    assert down * 1e6 == pytest.approx(50e3 / 150)


def test_charge_results_reversed_sign_fails(tmp_path):
    write_charges(tmp_path, charges(narrow=[-q for q in NARROW_CHARGES]))
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_results(tmp_path)


def test_charge_results_missing_value_fails(tmp_path):
    values = charges()
    del values["w6"]
    write_charges(tmp_path, values)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_results(tmp_path)
    (tmp_path / "charge_narrow.dat").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_results(tmp_path)


def write_up(folder, mode, width, start=model_bench.CHARGE_START, period=10e-9, count=4):
    name = f"v(up{mode[0]}{model_bench.CHARGE_ERRORS[mode].index(0.0)})"
    time = np.arange(0, start + period * count, 5e-12)
    value = np.where((time >= start) & (((time - start) % period) < width), 1.2, 0.0)
    lines = [f"time {name}"] + [f"{t:.6e} {v:.4f}" for t, v in zip(time, value)]
    (folder / f"charge_{mode}_up.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("width", [168e-12, 336e-12])
def test_charge_reset_known_answer(tmp_path, width):
    write_up(tmp_path, "wide", width, period=5e-9)
    assert model_bench.charge_reset(tmp_path, "wide") * 1e12 == pytest.approx(width * 1e12, abs=6.0)


def test_charge_reset_fails_without_pulses_or_file(tmp_path):
    write_up(tmp_path, "wide", 0.0, period=5e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_reset(tmp_path, "wide")
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_reset(tmp_path, "narrow")
    (tmp_path / "charge_wide_up.dat").write_text("time v(upw3)\n0 0\n1e-9 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.charge_reset(tmp_path, "wide")


def test_run_without_log_raises_bench_error(tmp_path, monkeypatch):
    """A run that ends before writing its log (a time-out) fails as the bench's own error."""
    def timed_out(path, limit_s, niceness=0):
        raise model_bench.BenchError(f"ngspice took over {limit_s} s on {path.name}")

    monkeypatch.setattr(model_bench, "run_once", timed_out)
    deck = tmp_path / "deck.cir"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(model_bench.BenchError, match="took over"):
        model_bench.run(deck, variants=["* retry\n.end\n"])


def test_block_jobs_follow_idle_cores(tmp_path):
    cores = len(os.sched_getaffinity(0))
    busy, idle, garbled = tmp_path / "busy", tmp_path / "idle", tmp_path / "garbled"
    busy.write_text(f"7.9 6.0 5.0 {cores + 4}/900 12345\n")
    idle.write_text("0.5 0.4 0.3 1/300 12345\n")
    garbled.write_text("0.5 0.4\n")
    assert model_bench.block_jobs(busy) == model_bench.JOBS[0]
    assert model_bench.block_jobs(idle) == max(model_bench.JOBS[0], min(model_bench.JOBS[1], cores))
    assert model_bench.block_jobs(garbled) == model_bench.JOBS[0]
    assert model_bench.block_jobs(tmp_path / "none") == model_bench.JOBS[0]


# SETTLED RING LEVELS
def write_levels(path, frequencies, levels=None):
    time = np.arange(20e-9, 22.5e-9, 2e-12)
    with open(path, "w") as handle:
        for level, frequency in zip(levels or model_bench.RING_LEVELS, frequencies):
            handle.write("time levelcol d\n")
            for t in time:
                handle.write(f"{t:.8e} {level:.8e} {0.4 * math.sin(2 * math.pi * frequency * t + 0.3):.8e}\n")
    return path


def test_settled_levels_known_answer(tmp_path):
    expected = 2.6e9 + 0.9e9 * (np.array(model_bench.RING_LEVELS) - 0.3)
    found = model_bench.settled_result(write_levels(tmp_path / "s.dat", expected), 7)
    assert found / 1e6 == pytest.approx(expected / 1e6, abs=2.0)


def test_settled_levels_missing_one_fail(tmp_path):
    path = write_levels(tmp_path / "s.dat", [3e9] * 6, model_bench.RING_LEVELS[:3] + model_bench.RING_LEVELS[4:])
    with pytest.raises(model_bench.BenchError):
        model_bench.settled_result(path, 7)


def test_settled_levels_garbled_fail(tmp_path):
    path = write_levels(tmp_path / "s.dat", [3e9] * 7)
    with open(path, "a") as handle:
        handle.write("2.3e-8 1.1 nonsense\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.settled_result(path, 7)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_shift_keeps_the_largest_with_its_sign(order):
    quick = np.full((8, 3), 3e9)
    settled = dict(list({2: np.array([3e9 * (1 + 300e-6), 3e9, 3e9]),
                         5: np.array([3e9, 3e9 * (1 - 800e-6), 3e9])}.items())[::order])
    assert model_bench.settled_shift_ppm(quick, settled) == pytest.approx(-800, abs=1e-6)
    table = model_bench.with_settled(quick, settled)
    assert table[5, 1] == pytest.approx(3e9 * (1 - 800e-6), abs=1)
    assert table[4, 1] == 3e9


# RUN LOGS
def test_singular_matrix_during_gmin_stepping_is_not_a_failure():
    log = ("Warning: singular matrix:  check node xndn.dnx\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 61\n")
    assert model_bench.failed_line(log) is None


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error: no such vector i(vo_nup)",
    "run simulation(s) aborted",
    "DC solution failed",
])
def test_failed_runs_are_caught(line):
    log = f"Warning: singular matrix:  check node x.n\n{line}\n"
    assert model_bench.failed_line(log) == line


def write_sweep(path, points, stop=1.2):
    rows = "\n".join(f" {v:.4f} {1e-6 * v:.6e}" for v in np.linspace(0.0, stop, points))
    path.write_text(" v-sweep  i(vo_x)\n" + rows + "\n")


def test_pump_results_reads_full_sweeps(tmp_path):
    for name in ("nup", "ndn", "wup", "wdn"):
        write_sweep(tmp_path / f"pumps_{name}.dat", 61)
        (tmp_path / f"pumps_{name}.dat").write_text((tmp_path / f"pumps_{name}.dat").read_text()
                                                    .replace("i(vo_x)", f"i(vo_{name})"))
    pumps = model_bench.pump_results(tmp_path)
    assert len(pumps["ndn"][0]) == 61
    assert pumps["wup"][1][-1] * 1e6 == pytest.approx(1.2, abs=0)


@pytest.mark.parametrize("points, stop", [(40, 0.78), (61, 1.0)])
def test_pump_results_cut_sweep_fails(tmp_path, points, stop):
    for name in ("nup", "ndn", "wup", "wdn"):
        cut = name == "ndn"
        write_sweep(tmp_path / f"pumps_{name}.dat", points if cut else 61, stop if cut else 1.2)
        (tmp_path / f"pumps_{name}.dat").write_text((tmp_path / f"pumps_{name}.dat").read_text()
                                                    .replace("i(vo_x)", f"i(vo_{name})"))
    with pytest.raises(model_bench.BenchError, match="pumps_ndn"):
        model_bench.pump_results(tmp_path)


# NARROW CHARGE AT LOCK
def test_small_signal_about_the_point_nearest_zero():
    errors = np.array([-493e-12, -193e-12, -43e-12, 7e-12, 57e-12, 207e-12, 507e-12])
    charges = np.array([-25.0, -12.0, -4.5, -1.4, 2.0, 8.2, 21.8]) * 1e-15
    up, down = model_bench.small_signal((errors, charges))
    assert up * 1e6 == pytest.approx(68.0, abs=1e-9)
    assert down * 1e6 == pytest.approx(62.0, abs=1e-9)
    up, down = model_bench.small_signal((-errors[::-1], -charges[::-1]))
    assert up * 1e6 == pytest.approx(62.0, abs=1e-9)
    assert down * 1e6 == pytest.approx(68.0, abs=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.small_signal((errors[3:], charges[3:]))


def sweep(current_ua, slope_ua_per_v):
    out = np.linspace(0.0, 1.2, model_bench.PUMP_SWEEP_POINTS)
    return out, (current_ua + slope_ua_per_v * (out - 0.6)) * 1e-6


def test_pump_and_filter_scales_the_narrow_pump_to_its_lock_table(monkeypatch):
    monkeypatch.setattr(measure, "fit_filter", lambda f, y: (1.3e-12, 9e3 if y == "narrow" else 2.8e3, 50e-12))
    pumps = {"nup": sweep(60, -20), "ndn": sweep(58, 20), "wup": sweep(380, 0), "wdn": sweep(370, 0)}
    errors = np.array([-500e-12, -50e-12, 0.0, 50e-12, 500e-12])
    narrow = (errors, np.array([-33.0, -3.4, -0.2, 3.3, 30.0]) * 1e-15)
    wide = (errors, np.array([-190.0, -19.0, 0.0, 19.0, 190.0]) * 1e-15)
    fields = model_bench.pump_and_filter(pumps, {"narrow": ((), "narrow"), "wide": ((), "wide")}, {"narrow": [(0.8, narrow)], "wide": wide})
    points = model_bench.PUMP_POINTS
    up = np.interp(0.8, points, fields["icp_narrow_up_a"])
    down = np.interp(0.8, points, fields["icp_narrow_dn_a"])
    assert up * 1e6 == pytest.approx(70.0, abs=1e-6)
    assert down * 1e6 == pytest.approx(64.0, abs=1e-6)
    # the sweep's slope is kept, so the up current at 0.6 V is 60/56 of the one at 0.8 V
    assert fields["icp_narrow_up_a"][points.index(0.6)] * 1e6 == pytest.approx(70.0 * 60 / 56, abs=1e-6)
    assert fields["charge_narrow_vctrl_v"] * 1e3 == pytest.approx([800.0], abs=0)
    assert fields["charge_narrow_c"].shape == (1, 5)
    assert fields["icp_wide_up_a"][points.index(0.6)] * 1e6 == pytest.approx(380.0, abs=1e-6)


def test_settled_deck_holds_every_later_level(tmp_path):
    context = dict(header=tmp_path / "h.spice", netlist=tmp_path / "c.spice")
    text = model_bench.settled_deck(context, 5, tmp_path / "h.spice", "s.dat")
    nodes = model_bench.held_nodes()
    assert len(nodes) == 1 + 48 + 19 + 6 + 3
    for source, node in nodes:
        assert f"B{source[1:]} {node} 0 i = v(hold) * (v({node}) - v({source[1:]}))" in text
    levels = len(model_bench.RING_LEVELS)
    assert text.count("alter ven dc = 0\nop") == levels
    assert text.count("alter ven dc = 1\n") == levels - 1
    assert text.count(f"tran 5p {model_bench.RING_LEAD + model_bench.RING_SETTLED_WINDOW:.4e}") == 1
    assert text.count(f"tran 5p {model_bench.HELD_STOP:.4e}") == levels - 1
    assert text.count("wrdata s.dat levelcol d") == levels
