import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lockpoints  # noqa: E402
from model_bench import BenchError  # noqa: E402

STEPS = [2.1 + 0.15 * band for band in range(8)]  # 2.1 to 3.15 GHz at 0.6 V


def linear(centres_ghz, slope=0.3, bend=0.0):
    """f(band, VCTRL) in Hz: centres_ghz at 0.6 V, rising by `slope` of it a volt, with a
    quadratic `bend` of it a volt squared."""
    def frequency(band, vctrl):
        dv = vctrl - 0.6
        return centres_ghz[band] * 1e9 * (1 + slope * dv + bend * dv * dv)
    return frequency


def write_record(path, frequencies, ends, step=5e-12):
    """A differential ring output that runs at frequencies[k] from the end of step k - 1 to ends[k]."""
    time = np.arange(0, ends[-1] + step / 2, step)
    index = np.searchsorted(np.asarray(ends), time)
    rate = np.asarray(frequencies)[np.minimum(index, len(frequencies) - 1)]
    phase = 2 * np.pi * np.cumsum(rate) * step
    path.write_text(" time d\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(time, np.sin(phase))))


def fake_ngspice(frequency, runs):
    """run_once for tuning decks: reads the band and levels from the deck's title and writes the
    record that `frequency` gives."""
    def run_once(path, limit_s):
        text = path.read_text()
        found = re.match(r"\* Ring tuning, band (\d) at VCTRL (.*)\n", text)
        band, levels = int(found.group(1)), [float(v) for v in found.group(2).split(", ")]
        runs.append((band, levels))
        data = re.search(r"(?m)^wrdata (\S+) d$", text).group(1)
        ends = lockpoints.step_ends(len(levels))
        write_record(path.parent / data, [frequency(band, v) for v in levels], ends)
    return run_once


def find(tmp_path, frequency, channels=(24, 28, 32)):
    runs = []
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    context = dict(folder=tmp_path, netlist=tmp_path / "cells.spice", header_text=".temp 27\n")
    points, bands = lockpoints.find_at(context, 25.0, channels, fake_ngspice(frequency, runs))
    return {p.n: p for p in points}, bands, runs


# LOCK POINTS
def test_known_lock_points(tmp_path):
    found, _, _ = find(tmp_path, linear(STEPS))
    assert [found[n].band for n in (24, 28, 32)] == [2, 5, 7]
    assert [found[n].overflow for n in (24, 28, 32)] == ["", "", "high"]
    assert found[24].vctrl_v * 1e3 == pytest.approx(600.0, abs=0.3)
    assert found[28].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (2.8 / 2.85 - 1) / 0.3), abs=0.3)
    assert found[32].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (3.2 / 3.15 - 1) / 0.3), abs=0.3)
    # f = c (1 + 0.3 (v - 0.6)), so Kvco is 0.3 c: 720 MHz/V in band 2 and 945 MHz/V in band 7
    assert found[24].kvco_hz_per_v / 1e6 == pytest.approx(720.0, abs=1.0)
    assert found[32].kvco_hz_per_v / 1e6 == pytest.approx(945.0, abs=1.0)


def test_bent_curve_gives_the_root_and_its_slope(tmp_path):
    slope, bend = 0.3, -0.4
    found, _, _ = find(tmp_path, linear(STEPS, slope, bend), channels=(28,))
    point = found[28]
    assert point.band == 5
    # root of 2.85 (1 + 0.3 dv - 0.4 dv^2) = 2.8
    dv = (-slope + np.sqrt(slope ** 2 + 4 * bend * (2.8 / 2.85 - 1))) / (2 * bend)
    # the line through a 50 mV bracket misses by f'' (v - a)(b - v) / 2 Kvco, 0.7 mV at this bend
    assert point.vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + dv), abs=1.0)
    assert point.kvco_hz_per_v / 1e6 == pytest.approx(2850 * (slope + 2 * bend * dv), abs=15.0)


def test_steep_band_is_bracketed_again(tmp_path):
    found, _, runs = find(tmp_path, linear(STEPS, 0.08), channels=(28,))
    # the guess at Kvco/f = 0.3 lands 46 mV short of the lock point, so a second bracket is run
    assert found[28].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (2.8 / 2.85 - 1) / 0.08), abs=0.5)
    assert len([run for run in runs if len(run[1]) == 2]) == 2


def test_lock_point_past_the_window_is_kept(tmp_path):
    slow = [centre * 0.9 for centre in STEPS]  # band 7 gives 2.835 GHz at 0.6 V
    found, _, _ = find(tmp_path, linear(slow))
    assert found[32].band == 7 and found[32].overflow == "high"
    assert found[32].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (3.2 / 2.835 - 1) / 0.3), abs=0.5)
    assert found[32].vctrl_v > 0.9
    assert max(lockpoints.bench_points(found.values())) == found[32].vctrl_v


def test_only_the_searched_bands_are_run(tmp_path):
    _, bands, runs = find(tmp_path, linear(STEPS), channels=(24,))
    assert bands == [2, 3, 4]
    searched = [band for band, levels in runs if levels == [lockpoints.SEARCH_VCTRL_V]]
    assert searched == [4, 3, 2]
    assert [band for band, levels in runs if len(levels) == 2] == [2]


def test_search_counts_as_the_model_does():
    at_vmid = {band: centre * 1e9 for band, centre in enumerate(STEPS)}
    ring = lockpoints.SearchRing(lambda band: at_vmid[band])
    assert [ring.pick(n) for n in (21, 24, 28, 32)] == [(0, ""), (2, ""), (5, ""), (7, "high")]
    assert sorted(ring.at_vmid) == [0, 1, 2, 3, 4, 5, 6, 7]


# GARBLED RING
def test_unread_band_fails_when_the_search_needs_it():
    ring = lockpoints.SearchRing(lambda band: None if band == 3 else STEPS[band] * 1e9)
    with pytest.raises(BenchError):
        ring.pick(24)
    with pytest.raises(BenchError):
        ring.ring(8)


@pytest.mark.parametrize("low, high", [
    ((0.45, 2.8e9), (0.5, 2.8e9)),
    ((0.45, 2.9e9), (0.5, 2.8e9)),
    ((0.45, None), (0.5, 2.8e9)),
    ((0.45, 0.0), (0.5, 2.8e9)),
])
def test_garbled_bracket_fails(low, high):
    with pytest.raises(BenchError):
        lockpoints.bracket_lock(low, high, 2.8e9)


def test_bracket_in_either_order():
    forward = lockpoints.bracket_lock((0.45, 2.7e9), (0.5, 2.75e9), 2.8e9)
    backward = lockpoints.bracket_lock((0.5, 2.75e9), (0.45, 2.7e9), 2.8e9)
    assert forward == backward
    assert forward[0] * 1e3 == pytest.approx(550.0, abs=1e-6) and forward[1] / 1e6 == pytest.approx(1000.0, abs=1e-6)


# STEP READING
def test_step_frequencies_known_answer(tmp_path):
    ends = lockpoints.step_ends(3)
    write_record(tmp_path / "r.dat", [3.1e9, 2.4e9, 2.9e9], ends)
    columns = np.loadtxt(tmp_path / "r.dat", skiprows=1)
    found = lockpoints.step_frequencies(columns[:, 0], columns[:, 1], ends)
    assert [f / 1e6 for f in found] == pytest.approx([3100.0, 2400.0, 2900.0], abs=1.0)


def test_step_under_one_period_reads_none(tmp_path):
    ends = lockpoints.step_ends(2)
    write_record(tmp_path / "r.dat", [2.9e9, 0.6e9], ends)
    columns = np.loadtxt(tmp_path / "r.dat", skiprows=1)
    found = lockpoints.step_frequencies(columns[:, 0], columns[:, 1], ends)
    assert found[0] / 1e6 == pytest.approx(2900.0, abs=1.0) and found[1] is None


def test_short_record_fails(tmp_path):
    ends = lockpoints.step_ends(3)
    write_record(tmp_path / "r.dat", [3.1e9, 2.4e9], ends[:2])
    columns = np.loadtxt(tmp_path / "r.dat", skiprows=1)
    with pytest.raises(BenchError):
        lockpoints.step_frequencies(columns[:, 0], columns[:, 1], ends)


# DECK
def test_deck_steps_vctrl_in_one_band():
    context = dict(header="h.spice", netlist="n.spice")
    text, ends = lockpoints.tuning_deck(context, 5, [0.45, 0.5], "h.spice", "x.dat")
    assert "Vb0 b0 0 {vdd}" in text and "Vb1 b1 0 0" in text and "Vb2 b2 0 {vdd}" in text
    assert f"Vctrl vctrl 0 PWL(0 0.450000 {ends[0] - 100e-12:.4e} 0.450000 {ends[0]:.4e} 0.500000)" in text
    assert f"tran 5p {ends[-1]:.4e} 0 5p" in text and "gmin" not in text
    retry, retry_ends = lockpoints.tuning_deck(context, 5, [0.45, 0.5], "h.spice", "x.dat", 0.9, 1e-11)
    assert "PWL(0 0.900000 " in retry and "gmin=1e-11" in retry
    assert retry_ends[0] - ends[0] == pytest.approx(lockpoints.STEP_SETTLE, abs=1e-15)


# RING RUNS
def test_ring_run_retried_until_one_passes(tmp_path):
    runs = []

    def run_once(path, limit_s):
        runs.append(path.name)
        if len(runs) < 3:
            raise BenchError(f"ngspice failed on {path.name}")
        ends = lockpoints.step_ends(1, first_step=True)
        write_record(tmp_path / "tuning_+25_band4.dat", [2.9e9], ends)

    context = dict(folder=tmp_path, netlist=tmp_path / "cells.spice")
    found = lockpoints.run_steps(context, "h.spice", "tuning_+25_band4", 4, [0.6], run_once)
    assert runs == ["tuning_+25_band4.cir", "tuning_+25_band4_retry1.cir", "tuning_+25_band4_retry2.cir"]
    assert "PWL(0 0.900000 " in (tmp_path / "tuning_+25_band4_retry2.cir").read_text()
    assert found[0] / 1e6 == pytest.approx(2900.0, abs=1.0)


def test_restart_that_passed_is_tried_first(tmp_path):
    runs = []

    def run_once(path, limit_s):
        runs.append(path.name)
        if "retry3" not in path.name:
            raise BenchError(f"ngspice failed on {path.name}")
        write_record(path.parent / re.search(r"(?m)^wrdata (\S+) d$", path.read_text()).group(1), [2.9e9],
                     lockpoints.step_ends(1, first_step=True))

    context = dict(folder=tmp_path, netlist=tmp_path / "cells.spice")
    restart = [0]
    lockpoints.run_steps(context, "h.spice", "tuning_+125_band4", 4, [0.6], run_once, restart)
    assert restart == [3] and len(runs) == 4
    lockpoints.run_steps(context, "h.spice", "tuning_+125_band3", 3, [0.6], run_once, restart)
    assert runs[4:] == ["tuning_+125_band3_retry3.cir"]


def test_ring_run_that_never_passes_fails(tmp_path):
    def run_once(path, limit_s):
        raise BenchError(f"ngspice failed on {path.name}")

    context = dict(folder=tmp_path, netlist=tmp_path / "cells.spice")
    with pytest.raises(BenchError):
        lockpoints.run_steps(context, "h.spice", "tuning_+25_band4", 4, [0.6], run_once)


# BENCH POINTS
def point(vctrl, n=24, temp_c=25.0):
    return lockpoints.LockPoint(temp_c, n, 3, vctrl, "")


def test_bench_points_add_the_window_ends_in_order():
    assert lockpoints.bench_points([point(0.72), point(0.52)]) == [0.3, 0.52, 0.72, 0.9]
    assert lockpoints.bench_points([point(0.97), point(0.25)]) == [0.25, 0.3, 0.9, 0.97]


def test_bench_points_merge_within_a_millivolt():
    kept = lockpoints.bench_points([point(0.6004), point(0.6), point(0.6015)])
    assert kept == [0.3, 0.6, 0.6015, 0.9]


# BENCH OPENING
def signoff_env(monkeypatch, tmp_path, header):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")


def test_bench_context_reads_the_corner_supply(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, ".temp 125\n.param vdd=1.14\n.param vdd33=3.135\n")
    context = lockpoints.bench_context("spur")
    assert context["vdd"] * 1e3 == pytest.approx(1140.0, abs=1e-9) and (tmp_path / "run").is_dir()


@pytest.mark.parametrize("header", [".temp 125\n.param vdd33=3.135\n", ".temp 125\n.param vdd={x}\n"])
def test_bench_context_without_a_supply_fails(monkeypatch, tmp_path, header):
    signoff_env(monkeypatch, tmp_path, header)
    with pytest.raises(SystemExit):
        lockpoints.bench_context("spur")
