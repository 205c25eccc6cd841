import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lockmeas  # noqa: E402


def square(time, period, delay, high=1.2, edge=50e-12):
    """A clock with linear 50 ps edges that cross high / 2 at delay + edge / 2."""
    phase = (time - delay) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rising - falling)


def clocks(fb_delay, out_hz=3.2e9, span=120e-9, step=5e-12):
    time = np.arange(0, span, step)
    ref = square(time, 10e-9, 1e-9)
    fb = square(time, 10e-9, 1e-9 + fb_delay)
    out_p = np.sin(2 * np.pi * out_hz * time)
    return time, ref, fb, out_p, -out_p


def test_crossings_rising_and_falling():
    time = np.linspace(0.1, 4, 391)
    value = np.sin(2 * np.pi * time / 2)
    assert lockmeas.crossings(time, value, 0.0) == pytest.approx([2.0], abs=1e-3)
    assert lockmeas.crossings(time, value, 0.0, rising=False) == pytest.approx([1.0, 3.0], abs=1e-3)


def test_phase_error_sign():
    assert lockmeas.phase_errors([10.0, 20.0], [10.5, 20.5]) == pytest.approx([0.5, 0.5])
    assert lockmeas.phase_errors([10.0, 20.0], [9.75, 19.75]) == pytest.approx([-0.25, -0.25])


def test_lock_known_answer():
    time, ref, fb, out_p, out_n = clocks(200e-12)
    figures = lockmeas.lock_figures(time, ref, fb, out_p, out_n, 3.2e9, 10e-9)
    assert figures["lock_deg"] == pytest.approx(7.2, abs=0.1)
    assert figures["lock_ppm"] < 5


def test_frequency_error_known_answer():
    time, ref, fb, out_p, out_n = clocks(0.0, out_hz=3.2e9 * (1 + 300e-6), step=2e-12)
    figures = lockmeas.lock_figures(time, ref, fb, out_p, out_n, 3.2e9, 10e-9)
    assert figures["lock_ppm"] == pytest.approx(300, rel=0.05)
    time, ref, fb, out_p, out_n = clocks(0.0, out_hz=3.2e9 * (1 - 300e-6), step=2e-12)
    assert lockmeas.lock_figures(time, ref, fb, out_p, out_n, 3.2e9, 10e-9)["lock_ppm"] == pytest.approx(300, rel=0.05)


@pytest.mark.parametrize("ppm", [50, -50, 150, -150])
def test_small_frequency_errors_known_answer(ppm):
    time, ref, fb, out_p, out_n = clocks(0.0, out_hz=3.2e9 * (1 + ppm * 1e-6), step=2e-12)
    figures = lockmeas.lock_figures(time, ref, fb, out_p, out_n, 3.2e9, 10e-9)
    assert figures["lock_ppm"] == pytest.approx(abs(ppm), abs=1.0)


def one_edge_off(time, error, at):
    """Feedback 50 ps late on every edge but the one near `at`, which is `error` late."""
    usual = square(time, 10e-9, 1e-9 + 50e-12)
    odd = square(time, 10e-9, 1e-9 + error)
    return np.where(np.abs(time - at) < 4e-9, odd, usual)


@pytest.mark.parametrize("at", [31e-9, 101e-9])
@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_lock_phase_is_the_worst_edge_not_the_mean(at, error):
    time = np.arange(0, 120e-9, 5e-12)
    ref = square(time, 10e-9, 1e-9)
    out = np.sin(2 * np.pi * 3.2e9 * time)
    figures = lockmeas.lock_figures(time, ref, one_edge_off(time, error, at), out, -out, 3.2e9, 10e-9)
    assert figures["lock_deg"] == pytest.approx(10.8, abs=0.05)


def test_worst_phase_error_in_either_order():
    time = np.arange(0, 120e-9, 5e-12)
    ref = square(time, 10e-9, 1e-9)
    early = np.where(time < 60e-9, square(time, 10e-9, 1e-9 + 100e-12), square(time, 10e-9, 1e-9 - 250e-12))
    late = np.where(time < 60e-9, square(time, 10e-9, 1e-9 - 250e-12), square(time, 10e-9, 1e-9 + 100e-12))
    out = np.sin(2 * np.pi * 3.2e9 * time)
    for fb in (early, late):
        assert lockmeas.lock_figures(time, ref, fb, out, -out, 3.2e9, 10e-9)["lock_deg"] == pytest.approx(9.0, abs=0.1)


def test_first_lock_time():
    time = np.arange(0, 300e-9, 5e-12)
    ref = square(time, 10e-9, 1e-9)
    fb = np.where(time < 100e-9, square(time, 10e-9, 1e-9 + 1e-9), square(time, 10e-9, 1e-9 + 50e-12))
    assert lockmeas.first_lock_time(time, ref, fb, 10e-9, 10.0) * 1e9 == pytest.approx(101.0, abs=0.1)
    assert lockmeas.first_lock_time(time[:30000], ref[:30000], fb[:30000], 10e-9, 10.0) is None


def test_first_lock_waits_for_every_edge():
    # One edge 400 ps late at 151 ns among edges 50 ps late holds the lock back to the next edge.
    time = np.arange(0, 300e-9, 5e-12)
    ref = square(time, 10e-9, 1e-9)
    fb = one_edge_off(time, 400e-12, 151e-9)
    assert lockmeas.first_lock_time(time, ref, fb, 10e-9, 10.0) * 1e9 == pytest.approx(161.025, abs=0.001)
    fb = one_edge_off(time, 250e-12, 151e-9)
    assert lockmeas.first_lock_time(time, ref, fb, 10e-9, 10.0) * 1e9 == pytest.approx(1.025, abs=0.001)


def test_power_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    volts = np.full_like(time, 3.3)
    amps = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert lockmeas.mean_power(time, [(volts, amps)], 0.6e-6, 1e-6) * 1e3 == pytest.approx(9.9, rel=1e-3)
    both = [(volts, amps), (np.full_like(time, 1.2), amps)]
    assert lockmeas.mean_power(time, both, 0.0, 0.4e-6) * 1e3 == pytest.approx(4.5, rel=1e-3)


def test_no_lock_without_edges():
    time = np.arange(0, 120e-9, 5e-12)
    ref = square(time, 10e-9, 1e-9)
    out = np.sin(2 * np.pi * 3.2e9 * time)
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.lock_figures(time, ref, np.zeros_like(time), out, -out, 3.2e9, 10e-9)
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.lock_figures(time[:2000], ref[:2000], ref[:2000], out[:2000], -out[:2000], 3.2e9, 10e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    columns = lockmeas.read_wrdata(good, ["v(a)", "V(B)"])
    assert list(columns["V(B)"]) == [2, 4]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.read_wrdata(garbled, ["v(a)"])
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.read_wrdata(good, ["v(c)"])
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.read_wrdata(tmp_path / "missing.dat", ["v(a)"])
