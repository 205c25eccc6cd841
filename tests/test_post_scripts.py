import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import rating_case

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))
import chain_post  # noqa: E402
import cml2cmos_post  # noqa: E402
import div_fmax_post  # noqa: E402
import tspc_post  # noqa: E402

VDD = 1.2
EDGE = 20e-12
# from the rating case: z of the divide-by-2 reaches 1.25 V, y of the converter 1.2 V
LV_ALL, LV_CONVERTER, HBT = 1.25, 1.2, 2.2


def levels(time, rises, falls, high=VDD):
    """A trapezoid from 0 to high whose half-level crossings are at rises and falls."""
    events = sorted([(at, 1) for at in rises] + [(at, 0) for at in falls])
    points, values = [-1.0], [0.0]
    for at, up in events:
        points += [at - EDGE / 2, at + EDGE / 2]
        values += [high * (1 - up), high * up]
    return np.interp(time, points + [1.0], values + [values[-1]])


def divided(clock, start, periods, delay):
    """Rising and falling edges of a divider output on clock edges from clock[start], one period
    of periods[k] clock edges after another, high for half of each."""
    rises, falls, index = [], [], start
    for period in periods:
        if index + period >= len(clock):
            break
        rises.append(clock[index] + delay)
        falls.append(0.5 * (clock[index] + clock[index + period]) + delay)
        index += period
    return rises, falls


def write_wrdata(path, time, columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.9e")


def write_ratings(folder, raw_name):
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    rating_case.write_raw(folder / raw_name)


def figures(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    module.main()
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def refused(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises((ValueError, OSError)):
        module.main()
    return " = " not in capsys.readouterr().out


def garble(path, text):
    with open(path, "a") as handle:
        handle.write(text)


# CHAIN

RING_HZ = 4e9


def write_chain(folder, periods, highs=(8,)):
    time = np.arange(0, 30e-9, 5e-12)
    phase = 2 * np.pi * RING_HZ * time - 0.5
    ring = (np.arange(int(30e-9 * RING_HZ)) + 0.5 / (2 * np.pi)) / RING_HZ
    start = int(np.argmax(ring > 4.2e-9))
    rises, _ = divided(ring, start, periods, 60e-12)
    falls = [rise + highs[k % len(highs)] / RING_HZ for k, rise in enumerate(rises)]
    write_wrdata(folder / "chain_wave.txt", time, [
        2.2 + 0.2 * np.sin(phase), 2.2 - 0.2 * np.sin(phase),
        levels(time, rises, falls), levels(time, [1e-9], [4.025e-9])])
    write_ratings(folder, "chain.raw")


def test_chain_counts_ring_edges_between_rising_feedback_edges(tmp_path, monkeypatch, capsys):
    # the high time alternates, so falling edges would count 10 and 22
    write_chain(tmp_path, [16] * 8, highs=(5, 11))
    found = figures(chain_post, tmp_path, monkeypatch, capsys)
    assert found == {"ring_per_fb": [16, 16], "lv_vmax_v": [LV_ALL], "hbt_vce_max_v": [HBT]}


@pytest.mark.parametrize("periods", [[16, 15, 16, 17, 16, 16], [16, 17, 16, 15, 16, 16]])
def test_chain_reports_both_extremes(tmp_path, monkeypatch, capsys, periods):
    write_chain(tmp_path, periods)
    assert figures(chain_post, tmp_path, monkeypatch, capsys)["ring_per_fb"] == [15, 17]


def test_chain_refuses_a_stopped_or_garbled_run(tmp_path, monkeypatch, capsys):
    # feedback stops after two edges
    write_chain(tmp_path, [16, 16, 400])
    assert refused(chain_post, tmp_path, monkeypatch, capsys)
    write_chain(tmp_path, [16] * 8)
    garble(tmp_path / "chain_wave.txt", "2.9e-08 2.2 2.9e-08\n")
    assert refused(chain_post, tmp_path, monkeypatch, capsys)


# CML TO CMOS

C2C_HZ = {"a": 1.6e9, "b": 2.0e9, "c": 1.6e9, "d": 2.0e9}
COMMON_MODE = {"a": (0.55, 0.65), "b": (0.58, 0.62), "c": (0.60, 0.50), "d": (0.70, 0.45)}


def uneven_timeline(start, stop, edges):
    """A 10 ps grid, 1 ps within 20 ps of each edge, as ngspice steps around a switching event."""
    fine = (np.asarray(edges)[:, None] + np.arange(-20e-12, 21e-12, 1e-12)).ravel()
    time = np.unique(np.round(np.concatenate([np.arange(start, stop + 1e-12, 10e-12), fine]) / 1e-13) * 1e-13)
    return time[(time >= start) & (time <= stop)]


def write_c2c(folder, duties, stop=40e-9):
    # the record starts late, still before the converters settle
    period_b = 1 / C2C_HZ["b"]
    edges_b = np.arange(0.1e-9, stop, period_b)
    edges_b = np.concatenate([edges_b, edges_b + duties["b"] / 100 * period_b])
    time = uneven_timeline(16e-9, stop, edges_b)
    outputs, inputs_p, inputs_n = [], [], []
    for case in cml2cmos_post.CASES:
        period = 1 / C2C_HZ[case]
        rises = np.arange(0.1e-9, stop - period, period)
        outputs.append(levels(time, rises, rises + duties[case] / 100 * period))
        start_up = np.clip(time / 20e-9, 0, 1)
        inputs_p.append(COMMON_MODE[case][0] * start_up)
        inputs_n.append(COMMON_MODE[case][1] * start_up)
    # 2 mA spikes of 40 ps at each edge of out_b on 1 mA: 1.16 mA on average
    spikes = np.clip(1 - np.abs(time[:, None] - edges_b[None, :]) / 20e-12, 0, None).sum(axis=1)
    ivreg = -1e-3 - 2e-3 * spikes - 3e-3 * (time < 20e-9)
    ivdd = np.full_like(time, -0.45e-3)
    write_wrdata(folder / "c2c_wave.txt", time, outputs + inputs_p + inputs_n + [ivreg, ivdd])
    write_ratings(folder, "c2c.raw")


def test_c2c_known_converters(tmp_path, monkeypatch, capsys):
    write_c2c(tmp_path, {"a": 47.0, "b": 50.0, "c": 52.5, "d": 51.0})
    found = figures(cml2cmos_post, tmp_path, monkeypatch, capsys)
    assert found["duty_min_pct"] == [pytest.approx(47.0, abs=0.02)]
    assert found["duty_max_pct"] == [pytest.approx(52.5, abs=0.02)]
    assert found["c2c_vin_cm_v"] == pytest.approx([COMMON_MODE[case][side] for case in "abcd" for side in (0, 1)])
    assert found["ivreg_ma"] == [pytest.approx(1.16, abs=0.002)]
    assert found["ivdd12_ma"] == [pytest.approx(0.45)]
    assert found["lv_vmax_v"] == [LV_CONVERTER] and found["hbt_vce_max_v"] == [HBT]


@pytest.mark.parametrize("duties", [(46.0, 50.0, 50.0, 54.0), (54.0, 50.0, 50.0, 46.0), (50.0, 46.0, 54.0, 50.0)])
def test_c2c_duty_extremes_from_any_case(tmp_path, monkeypatch, capsys, duties):
    write_c2c(tmp_path, dict(zip("abcd", duties)))
    found = figures(cml2cmos_post, tmp_path, monkeypatch, capsys)
    assert found["duty_min_pct"] == [pytest.approx(46.0, abs=0.02)]
    assert found["duty_max_pct"] == [pytest.approx(54.0, abs=0.02)]


def test_c2c_refuses_a_short_or_garbled_run(tmp_path, monkeypatch, capsys):
    write_c2c(tmp_path, dict.fromkeys("abcd", 50.0), stop=29e-9)
    assert refused(cml2cmos_post, tmp_path, monkeypatch, capsys)
    write_c2c(tmp_path, dict.fromkeys("abcd", 50.0))
    garble(tmp_path / "c2c_wave.txt", " ".join(["4.1e-08", "nan"] * 14) + "\n")
    assert refused(cml2cmos_post, tmp_path, monkeypatch, capsys)


# TSPC

CLOCK_PERIOD, CLOCK2_PERIOD = 1 / 2.1e9, 1 / 500e6
# between a falling and a rising clock edge, so that falling edges would count differently
RESET_END = 3.25e-9


def write_tspc(folder, latency=(1, 1, 1, 1), periods6=(6,), reset_falls=(RESET_END,)):
    stop = 20e-9
    time = np.arange(0, stop, 8e-12)
    clock = np.arange(1.025e-9, stop - 1e-9, CLOCK_PERIOD)
    clock2 = np.arange(1.025e-9, stop - 1e-9, CLOCK2_PERIOD)
    columns = {"clk": levels(time, clock, clock + CLOCK_PERIOD / 2),
               "clk2": levels(time, clock2, clock2 + CLOCK2_PERIOD / 2)}
    for (name, source, periods), first in zip(
            [("out6", clock, list(periods6) * 40), ("out7", clock, [7] * 40), ("out8", clock, [8] * 40),
             ("out2", clock2, [2] * 40)], latency):
        start = int(np.argmax(source > RESET_END)) + first - 1
        columns[name] = levels(time, *divided(source, start, periods, 70e-12))
    columns["rst"] = levels(time, [0.25e-9, 5e-9][:len(reset_falls)], reset_falls)
    write_wrdata(folder / "tspc_wave.txt", time, [columns[name] for name in tspc_post.SIGNALS])
    write_ratings(folder, "tspc.raw")


def test_tspc_known_ratios_and_latencies(tmp_path, monkeypatch, capsys):
    write_tspc(tmp_path, latency=(1, 2, 3, 1))
    found = figures(tspc_post, tmp_path, monkeypatch, capsys)
    assert found == {"div6": [6, 6], "div7": [7, 7], "div8": [8, 8], "div2": [2, 2],
                     "rst_edges": [1, 2, 3, 1], "lv_vmax_v": [LV_ALL]}


@pytest.mark.parametrize("periods6", [(6, 7, 5, 6), (6, 5, 7, 6)])
def test_tspc_reports_both_extremes(tmp_path, monkeypatch, capsys, periods6):
    write_tspc(tmp_path, periods6=periods6)
    found = figures(tspc_post, tmp_path, monkeypatch, capsys)
    assert found["div6"] == [5, 7] and found["div7"] == [7, 7]


def test_tspc_refuses_a_broken_or_garbled_run(tmp_path, monkeypatch, capsys):
    write_tspc(tmp_path, reset_falls=(RESET_END, 6e-9))
    assert refused(tspc_post, tmp_path, monkeypatch, capsys)
    write_tspc(tmp_path, periods6=(400,))
    assert refused(tspc_post, tmp_path, monkeypatch, capsys)
    write_tspc(tmp_path)
    garble(tmp_path / "tspc_wave.txt", "1.9e-08 0 1.9e-08 0 1.9e-08\n")
    assert refused(tspc_post, tmp_path, monkeypatch, capsys)


# DIVIDER FMAX

def chirp_edges(stop, offset=0.0):
    """Times at which the deck's chirp, 1.8 GHz rising by 50 MHz per ns, completes cycle k + offset."""
    cycles = np.arange(1, 1.8e9 * stop + 2.5e16 * stop ** 2) + offset
    times = (np.sqrt(1.8e9 ** 2 + 1e17 * cycles) - 1.8e9) / 5e16
    return times[times < stop - 0.3e-9]


def chirped_divider(clock, start, ratio, fail_hz):
    """Periods of a divider that holds ratio clock edges until a period starts above fail_hz, and
    ratio + 1 from there; with the clock frequency at that start, or at its last edge."""
    index, periods = start, []
    while index + ratio + 1 < len(clock):
        frequency = 1 / (clock[index] - clock[index - 1])
        if periods and fail_hz and frequency > fail_hz:
            return periods + [ratio + 1] * 40, frequency
        periods.append(ratio)
        index += ratio
    return periods, 1 / (clock[index - ratio] - clock[index - ratio - 1])


def write_fmax(folder, fails, reset_falls=(2.125e-9,)):
    stop = 30e-9
    time = np.arange(0, stop, 5e-12)
    clock = chirp_edges(stop)
    start = int(np.argmax(clock > reset_falls[0]))
    columns, reached = [levels(time, clock, chirp_edges(stop, 0.5)[:len(clock)])], {}
    for name, ratio in [("div6", 6), ("div7", 7), ("div8", 8), ("div2", 2)]:
        periods, reached[name] = chirped_divider(clock, start, ratio, fails.get(name))
        columns.append(levels(time, *divided(clock, start, periods, 50e-12)))
    columns.append(levels(time, [0.25e-9, 5e-9][:len(reset_falls)], reset_falls))
    write_wrdata(folder / "fmax_wave.txt", time, columns)
    return reached


@pytest.mark.parametrize("fails", [{"div6": 2.6e9, "div7": 2.9e9}, {"div7": 2.9e9, "div8": 2.6e9},
                                   {"div6": 2.9e9, "div8": 2.5e9, "div2": 3.0e9}])
def test_fmax_is_the_lowest_failure_in_any_order(tmp_path, monkeypatch, capsys, fails):
    reached = write_fmax(tmp_path, fails)
    found = figures(div_fmax_post, tmp_path, monkeypatch, capsys)
    lowest = min(reached["div6"], reached["div7"], reached["div8"])
    assert lowest == pytest.approx(min(fails.values()), rel=0.05)
    assert found["fmax_ghz"] == [pytest.approx(lowest / 1e9, abs=0.0015)]
    assert found["fmax_div2_ghz"] == [pytest.approx(reached["div2"] / 1e9, abs=0.0015)]


def test_fmax_refuses_a_broken_or_garbled_run(tmp_path, monkeypatch, capsys):
    write_fmax(tmp_path, {}, reset_falls=(2.125e-9, 6e-9))
    assert refused(div_fmax_post, tmp_path, monkeypatch, capsys)
    write_fmax(tmp_path, {})
    text = (tmp_path / "fmax_wave.txt").read_text().splitlines()
    text[2000] = text[2000].replace("e", "x", 3)
    (tmp_path / "fmax_wave.txt").write_text("\n".join(text) + "\n")
    assert refused(div_fmax_post, tmp_path, monkeypatch, capsys)
