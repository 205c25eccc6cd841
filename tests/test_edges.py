import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import edges  # noqa: E402


def square(time, period, duty=0.5, delay=0.0, high=1.2):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < duty, high, 0.0)


TIME = np.arange(0, 200e-9, 5e-12)


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert edges.crossings(time, signal, 0.25)[0] == pytest.approx(0.25)
    assert edges.crossings(time, signal, 0.25, rising=False)[0] == pytest.approx(2.75)


def test_known_ratio_counts():
    clock = edges.crossings(TIME, square(TIME, 0.5e-9), 0.6)
    for ratio in (2, 6, 7, 8):
        output = edges.crossings(TIME, square(TIME, ratio * 0.5e-9, delay=0.1e-9), 0.6)
        counts = edges.edges_per_period(clock, output)
        assert set(counts) == {ratio}


def test_a_swallowed_edge_is_seen():
    clock = edges.crossings(TIME, square(TIME, 0.5e-9), 0.6)
    output = edges.crossings(TIME, square(TIME, 4e-9, delay=0.1e-9), 0.6)
    output = np.sort(np.append(output[:5], output[5:] + 0.5e-9))
    counts = edges.edges_per_period(clock, output)
    assert min(counts) == 8 and max(counts) == 9


def test_reset_latency():
    clock = np.arange(1, 20) * 1.0
    output = np.array([3.2, 11.2])
    assert edges.edges_until(clock, 2.5, output) == 1
    assert edges.edges_until(clock, 1.5, output) == 2
    with pytest.raises(ValueError):
        edges.edges_until(clock, 12.0, output)


def test_duty_known_and_both_orders():
    low = edges.duty_cycles(TIME, square(TIME, 0.625e-9, duty=0.45), 0.6)
    high = edges.duty_cycles(TIME, square(TIME, 0.5e-9, duty=0.55), 0.6)
    assert np.mean(low) == pytest.approx(45.0, abs=1.0)
    assert np.mean(high) == pytest.approx(55.0, abs=1.0)
    assert min(low + high) < 46 and max(low + high) > 54
    assert min(high + low) == min(low + high) and max(high + low) == max(low + high)


def test_chirp_first_miscount():
    clock = np.cumsum(np.linspace(1.0, 0.5, 200))
    good = clock[7::8]
    assert edges.first_miscount(clock, good, 8) is None
    assert edges.last_frequency(clock, good) == pytest.approx(1 / (clock[-1] - clock[-2]), rel=0.05)
    bad = np.concatenate([clock[7:100:8], clock[104::9]])
    frequency = edges.first_miscount(clock, bad, 8)
    assert frequency is not None and 1.0 < frequency < 2.0


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        edges.edges_per_period([1.0, 2.0], [1.5])
    with pytest.raises(ValueError):
        edges.duty_cycles(TIME, np.zeros_like(TIME), 0.6)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 1 0 2\n1e-12 1 1e-12\n")
    with pytest.raises(ValueError):
        edges.read_wrdata(str(ragged), ["a", "b"])
    text = tmp_path / "text.txt"
    text.write_text("time a\n0 nan\n1 2\n")
    with pytest.raises(ValueError):
        edges.read_wrdata(str(text), ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        edges.read_wrdata(str(empty), ["a"])


def test_wrdata_layouts(tmp_path):
    paired = tmp_path / "paired.txt"
    paired.write_text(" 0 1 0 2\n 1e-12 3 1e-12 4\n")
    time, signals = edges.read_wrdata(str(paired), ["a", "b"])
    assert list(signals["b"]) == [2.0, 4.0] and time[1] == 1e-12
    single = tmp_path / "single.txt"
    single.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    time, signals = edges.read_wrdata(str(single), ["a", "b"])
    assert list(signals["a"]) == [1.0, 3.0]
