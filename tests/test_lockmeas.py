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


def late_by(time, delays, period=10e-9, first=1e-9):
    """A 100 MHz clock whose k-th edge is delays[k] late, delays holding one value for each cycle."""
    wave = np.zeros_like(time)
    for k, delay in enumerate(delays):
        rise = first + k * period + delay
        wave += np.clip((time - rise) / 50e-12 + 0.5, 0, 1) - np.clip((time - rise - period / 2) / 50e-12 + 0.5, 0, 1)
    return 1.2 * wave


def output(time, hz_before, hz_after, at):
    """An output clock that changes frequency at `at` with no jump of phase."""
    phase = np.cumsum(np.where(time < at, hz_before, hz_after)) * (time[1] - time[0])
    return np.sin(2 * np.pi * phase)


HOLD_TIME = np.arange(0, 400e-9, 5e-12)
HOLD_REF = late_by(HOLD_TIME, np.zeros(40))


def hold(fb, out=None, start=0.0, end=400e-9):
    out = np.sin(2 * np.pi * 3.2e9 * HOLD_TIME) if out is None else out
    return lockmeas.hold_figures(HOLD_TIME, HOLD_REF, fb, out, -out, 3.2e9, 10e-9, start, end)


def test_hold_known_answer():
    figures = hold(late_by(HOLD_TIME, np.full(40, 50e-12)))
    assert figures["lock_deg"] == pytest.approx(1.8, abs=0.01)
    assert figures["mean_error_s"] * 1e12 == pytest.approx(50.0, abs=0.05)
    assert figures["lock_ppm"] < 5
    assert figures["windows"] == 30
    early = hold(late_by(HOLD_TIME, np.full(40, -30e-12)))
    assert early["mean_error_s"] * 1e12 == pytest.approx(-30.0, abs=0.05)


def test_hold_that_leaves_the_limits_after_its_first_window_fails():
    delays = np.concatenate([np.full(12, 50e-12), np.linspace(50e-12, 350e-12, 16), np.full(12, 350e-12)])
    fb = late_by(HOLD_TIME, delays)
    first = hold(fb, end=102e-9)
    assert first["windows"] == 1 and first["lock_deg"] == pytest.approx(1.8, abs=0.01)
    figures = hold(fb)
    assert figures["lock_deg"] == pytest.approx(12.6, abs=0.01)
    assert figures["lock_deg"] > 10
    assert figures["worst_deg_at_s"] * 1e9 == pytest.approx(171.0, abs=0.1)


@pytest.mark.parametrize("late_first", [True, False])
def test_hold_worst_phase_in_either_order(late_first):
    delays = np.where((np.arange(40) < 20) == late_first, 250e-12, -100e-12)
    figures = hold(late_by(HOLD_TIME, delays))
    assert figures["lock_deg"] == pytest.approx(9.0, abs=0.01)
    assert figures["mean_error_s"] * 1e12 == pytest.approx(75.0, abs=0.05)


@pytest.mark.parametrize("ppm_first, ppm_after", [(20, 300), (300, 20), (-300, 20), (20, -300)])
def test_hold_worst_frequency_in_either_order(ppm_first, ppm_after):
    out = output(HOLD_TIME, 3.2e9 * (1 + ppm_first * 1e-6), 3.2e9 * (1 + ppm_after * 1e-6), 200e-9)
    figures = lockmeas.hold_figures(HOLD_TIME, HOLD_REF, HOLD_REF, out, -out, 3.2e9, 10e-9, 0.0, 400e-9)
    assert figures["lock_ppm"] == pytest.approx(300, abs=3)


def test_hold_with_too_few_edges_or_none_fails():
    fb = late_by(HOLD_TIME, np.full(40, 50e-12))
    with pytest.raises(lockmeas.MeasureError):
        hold(fb, start=300e-9, end=390e-9)
    with pytest.raises(lockmeas.MeasureError):
        hold(np.zeros_like(HOLD_TIME))
    with pytest.raises(lockmeas.MeasureError):
        hold(fb, out=np.zeros_like(HOLD_TIME))


REF200 = 1e-9 + 5e-9 * np.arange(40)
PULL_IN = np.array([1.0, 1.6, 2.2, 2.7, 3.1, 2.9, 2.3, 1.4, 0.6, 0.2, 0.05, 0.02]) * 1e-9


def feedback(errors):
    """fb200 edges: three before the pull-in, then REF200 plus `errors`, then on with the last error."""
    during = REF200[3:3 + errors.size] + errors
    return np.concatenate([REF200[:3] + errors[0], during, REF200[3 + errors.size:] + errors[-1]])


def test_pull_in_known_answer_past_half_a_period():
    errors, slipped = lockmeas.pull_in(REF200, feedback(PULL_IN), REF200[3] - 1e-9, REF200[3 + PULL_IN.size - 1], 5e-9)
    assert errors * 1e12 == pytest.approx(PULL_IN * 1e12, abs=1e-3)
    assert np.max(np.abs(errors)) * 1e12 == pytest.approx(3100.0, abs=1e-3)
    assert slipped == 0
    wrapped = lockmeas.phase_errors(REF200[3:3 + PULL_IN.size], feedback(PULL_IN))
    assert np.min(wrapped) * 1e12 == pytest.approx(-2300.0, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_pull_in_counts_slipped_cycles_either_way(sign):
    errors = sign * np.array([1.0, 2.0, 3.0, 4.0, 4.8, 5.2, 5.1, 5.05]) * 1e-9
    found, slipped = lockmeas.pull_in(REF200, feedback(errors), REF200[3] - 1e-9, REF200[10], 5e-9)
    assert slipped == sign
    assert np.max(np.abs(found)) * 1e12 == pytest.approx(5200.0, abs=1e-3)


def test_pull_in_without_edges_fails():
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.pull_in(REF200, feedback(PULL_IN)[:10], REF200[3] - 1e-9, REF200[20], 5e-9)
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.pull_in(REF200, REF200[20:] + 1e-9, REF200[3] - 1e-9, REF200[10], 5e-9)
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.pull_in(REF200, [], REF200[3] - 1e-9, REF200[10], 5e-9)
