import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import lockpoints  # noqa: E402
from model_bench import BenchError  # noqa: E402

LEVELS = [0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1]


def linear_ring(centres_ghz, slope=0.3):
    """Bands whose frequency at 0.6 V is centres_ghz and rises by `slope` of it a volt."""
    asked = []

    def measure(band):
        asked.append(band)
        return [centres_ghz[band] * 1e9 * (1 + slope * (v - 0.6)) for v in LEVELS]

    return measure, asked


def ring(centres_ghz, slope=0.3):
    measure, asked = linear_ring(centres_ghz, slope)
    return lockpoints.BandRing(measure, LEVELS, len(centres_ghz)), asked


STEPS = [2.1 + 0.15 * band for band in range(8)]  # 2.1 to 3.15 GHz at 0.6 V


# SEARCH
def test_known_lock_points():
    rings = {25.0: ring(STEPS)[0]}
    found = {p.n: p for p in lockpoints.search(rings)}
    assert [found[n].band for n in (24, 28, 32)] == [2, 5, 7]
    assert found[24].vctrl_v * 1e3 == pytest.approx(600.0, abs=0.01)
    assert found[28].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (2.8 / 2.85 - 1) / 0.3), abs=0.01)
    assert found[32].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (3.2 / 3.15 - 1) / 0.3), abs=0.01)
    assert [found[n].overflow for n in (24, 28, 32)] == ["", "", "high"]


def test_lock_point_follows_the_slope():
    steep = {p.n: p.vctrl_v for p in lockpoints.search({25.0: ring(STEPS, 0.6)[0]})}
    assert (steep[28] - 0.6) * 1e3 == pytest.approx(1e3 * (2.8 / 2.85 - 1) / 0.6, abs=0.01)


def test_lock_point_past_the_window_is_kept():
    slow = [centre * 0.9 for centre in STEPS]  # band 7 gives 2.835 GHz at 0.6 V
    found = {p.n: p for p in lockpoints.search({125.0: ring(slow)[0]})}
    assert found[32].band == 7
    assert found[32].vctrl_v * 1e3 == pytest.approx(1e3 * (0.6 + (3.2 / 2.835 - 1) / 0.3), abs=0.01)
    assert found[32].vctrl_v > 0.9
    assert max(lockpoints.bench_points(found.values())) == pytest.approx(found[32].vctrl_v, abs=0)


def test_only_the_searched_bands_are_measured():
    band_ring, asked = ring(STEPS)
    lockpoints.search({25.0: band_ring}, channels=(24,))
    assert sorted(set(asked)) == [2, 3, 4]
    lockpoints.search({25.0: band_ring}, channels=(24, 28, 32))
    assert band_ring.measured == [2, 3, 4, 5, 6, 7]
    assert sorted(asked) == sorted(set(asked))


def test_both_temperatures_in_either_order():
    cold, hot = ring(STEPS)[0], ring([c * 0.95 for c in STEPS])[0]
    forward = lockpoints.search({-40.0: cold, 125.0: hot})
    backward = lockpoints.search({125.0: hot, -40.0: cold})
    assert len(forward) == 6
    assert sorted(forward) == sorted(backward)
    assert lockpoints.bench_points(forward) == lockpoints.bench_points(backward)
    top = max(forward, key=lambda p: p.vctrl_v)
    assert (top.temp_c, top.n) == (125.0, 32)
    assert top.vctrl_v in lockpoints.bench_points(forward)


# GARBLED RING
@pytest.mark.parametrize("table", [
    [2.4e9] * 6,
    [2.0e9, 2.1e9, math.nan, 2.3e9, 2.4e9, 2.5e9, 2.6e9],
    [2.0e9, 2.1e9, 2.2e9, 2.15e9, 2.4e9, 2.5e9, 2.6e9],
    [0.0, 2.1e9, 2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9],
])
def test_garbled_ring_table_fails(table):
    band_ring = lockpoints.BandRing(lambda band: table, LEVELS, 8)
    with pytest.raises(BenchError):
        lockpoints.search({25.0: band_ring}, channels=(24,))


def test_failed_ring_run_fails():
    def measure(band):
        raise BenchError(f"ngspice failed on band {band}")

    with pytest.raises(BenchError):
        lockpoints.search({25.0: lockpoints.BandRing(measure, LEVELS, 8)})


def test_band_outside_the_bank_fails():
    with pytest.raises(BenchError):
        ring(STEPS)[0].ring(8)
    with pytest.raises(BenchError):
        ring(STEPS)[0].ring(2, "cold")


# RING RUNS
def ring_job(tmp_path, band=3):
    """A ring job as measure_ring gives it, whose deck writes a known staircase when it runs."""
    ends = [4e-9 + 3e-9 * (k + 1) for k in range(len(LEVELS))]
    return (125.0, band, False, tmp_path / f"ring_+125_{band}.cir", f"ring_+125_{band}.dat", ends,
            ["first retry", "second retry"])


def write_staircase(path, frequencies):
    step = 5e-12
    time = np.arange(0, 25e-9 + step / 2, step)
    level = np.clip(((time - 4e-9) // 3e-9).astype(int), 0, len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(frequencies)[level]) * step
    path.write_text(" time d\n" + "".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(time, np.sin(phase))))


def test_ring_run_retried_until_one_passes(tmp_path):
    job = ring_job(tmp_path)
    frequencies = [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9, 2.7e9, 2.8e9]
    runs = []

    def run_once(path, limit_s):
        runs.append(path.name)
        if len(runs) < 3:
            raise BenchError(f"ngspice failed on {path.name}")
        write_staircase(tmp_path / job[4], frequencies)

    measure = lockpoints.ring_measure(dict(folder=tmp_path), 125.0, [job], run_once)
    table = measure(3)
    assert runs == ["ring_+125_3.cir", "ring_+125_3_retry1.cir", "ring_+125_3_retry2.cir"]
    assert (tmp_path / "ring_+125_3_retry2.cir").read_text() == "second retry"
    assert np.allclose(np.asarray(table) / 1e9, np.asarray(frequencies) / 1e9, rtol=2e-3, atol=0)


def test_ring_run_that_never_passes_fails(tmp_path):
    def run_once(path, limit_s):
        raise BenchError(f"ngspice failed on {path.name}")

    measure = lockpoints.ring_measure(dict(folder=tmp_path), 125.0, [ring_job(tmp_path)], run_once)
    with pytest.raises(BenchError):
        measure(3)


def test_lock_points_carry_the_ring_gain():
    # f = c (1 + 0.3 (v - 0.6)), so Kvco is 0.3 c: 0.72 GHz/V in band 2 and 0.945 GHz/V in band 7
    found = {p.n: p for p in lockpoints.search({25.0: ring(STEPS)[0]})}
    assert found[24].kvco_hz_per_v / 1e6 == pytest.approx(720.0, abs=0.5)
    assert found[32].kvco_hz_per_v / 1e6 == pytest.approx(945.0, abs=0.5)
