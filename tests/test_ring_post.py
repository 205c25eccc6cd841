import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ring_post  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "ring_post.py")
TIME = np.arange(3e-9, 8e-9, 4e-12)


def band_frequency(band, vctrl, vreg=2.5):
    return 2.0e9 * 1.09 ** band * np.exp(0.29 * (vctrl - 0.3)) * (1 + 0.001 * (vreg - 2.5))


def write_block(handle, names, columns, time=TIME):
    handle.write(" ".join(["time"] + names) + "\n")
    for row in np.column_stack([time] + columns):
        handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


STEP_AT = 60.05e-9
STEP_TIME = np.arange(35e-9, 261e-9, 2e-12)


def step_record(slow=-0.05, tau=10e-9, before=3.2e9, change=24e6, size=0.025, time=STEP_TIME):
    """A ring that moves by change (1 - slow) at once and by change x slow over tau after a VCTRL step."""
    after = np.clip(time - STEP_AT, 0, None)
    moved = time >= STEP_AT
    frequency = before + moved * change * (1 - slow * np.exp(-after / tau))
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    vctrl = 0.9 + size * np.clip((time - STEP_AT) / 100e-12 + 0.5, 0, 1)
    return time, vctrl, 0.4 * np.sin(2 * np.pi * phase + 0.2)


def write_step(folder, record=None):
    with open(os.path.join(folder, "ring_step.txt"), "w") as handle:
        time, vctrl, signal = record if record is not None else step_record()
        write_block(handle, ["v(vctrl)", "d"], [vctrl, signal], time)


def held(key):
    return 1.0, TIME


def write_bench(folder, frequency=band_frequency, divide=2.0, swing=0.38, lv=1.17, hbt=1.40, start=held):
    """start(key) gives a run's start column and its record's time."""
    runs = [(band, vctrl, 2.5) for band in range(8) for vctrl in ring_post.SWEEP_VCTRL]
    runs.append((7, 1.1, 2.5))
    pushed = int(np.argmin([abs(frequency(band, 0.6) - 3.2e9) for band in range(8)]))
    runs += [(pushed, 0.6, 2.45), (pushed, 0.6, 2.55)]
    with open(os.path.join(folder, "ring_waves.txt"), "w") as waves, \
            open(os.path.join(folder, "ring_divider.txt"), "w") as divider:
        for band, vctrl, vreg in runs:
            ring = frequency(band, vctrl, vreg)
            kind, time = start((band, vctrl, vreg))
            write_block(waves, ["bandcol", "vctrlcol", "vregcol", "d", "startcol"],
                        [np.full_like(time, value) for value in (band, vctrl, vreg)]
                        + [0.5 * np.sin(2 * np.pi * ring * time + 0.3), np.full_like(time, kind)], time)
            labels = [np.full_like(TIME, value) for value in (band, vctrl, vreg)]
            write_block(divider, ["bandcol", "vctrlcol", "vregcol", "swingcol", "dd"],
                        labels + [np.full_like(TIME, swing),
                                  0.4 * np.sin(2 * np.pi * ring / divide * TIME + 1.1)])
    with open(os.path.join(folder, "ring_ratings.txt"), "w") as handle:
        write_block(handle, ["lvcol", "hbtcol"], [np.full_like(TIME, lv), np.full_like(TIME, hbt)])
    write_step(folder)


def run_script(folder, temperature="125"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    if temperature is None:
        del environment["SIGNOFF_TEMP"]
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return result.returncode, values


def test_frequency_of_a_known_sine():
    signal = np.sin(2 * np.pi * 2.5e9 * TIME + 0.7)
    assert ring_post.frequency(TIME, signal) == pytest.approx(2.5e9, rel=1e-3)


# A ring edge with curvature at the crossing: sin(x) (1 + 0.5 sin(x)) crosses zero where sin(x)
# does, and a straight line between samples 5 ps apart misses those crossings by up to 60 fs.
def curved_ring(time, frequency=3.2457e9, phase=0.2):
    wave = np.sin(2 * np.pi * frequency * time + phase)
    return wave * (1 + 0.5 * wave)


def test_crossings_of_a_curved_edge_on_a_coarse_grid():
    time = np.arange(0, 20e-9, 5e-12)
    found = ring_post.rising_crossings(time, curved_ring(time))
    exact = (np.arange(1, len(found) + 1) - 0.2 / (2 * np.pi)) / 3.2457e9
    assert len(found) == int(20e-9 * 3.2457e9)
    assert np.max(np.abs(found - exact)) * 1e12 == pytest.approx(0, abs=1e-3)


def test_too_few_samples_are_refused():
    with pytest.raises(ring_post.BenchError):
        ring_post.rising_crossings(np.array([0, 1e-12, 2e-12]), np.array([-0.3, 0.3, 0.2]))


def test_flat_signal_is_refused():
    with pytest.raises(ring_post.BenchError):
        ring_post.frequency(TIME, 0.01 * np.sin(2 * np.pi * 2.5e9 * TIME))


def test_figures_of_a_known_ring(tmp_path):
    write_bench(tmp_path)
    code, values = run_script(tmp_path)
    assert code == 0
    assert values["cover_lo_ghz"] == pytest.approx(2.0, rel=2e-3)
    assert values["cover_hi_ghz"] == pytest.approx(2.0 * 1.09 ** 7 * np.exp(0.29 * 0.6), rel=2e-3)
    assert values["kvco_f_min"] == pytest.approx((1 - np.exp(-0.29 * 0.15)) / 0.15, rel=1e-2)
    assert values["kvco_f_max"] == pytest.approx((np.exp(0.29 * 0.15) - 1) / 0.15, rel=1e-2)
    band_width = np.exp(0.29 * 0.6) - 1
    assert values["overlap_pct"] == pytest.approx(100 * (band_width - 0.09) / band_width, rel=1e-2)
    assert values["top_ghz"] == pytest.approx(2.0 * 1.09 ** 7 * np.exp(0.29 * 0.8), rel=2e-3)
    assert values["pushing_mhz_per_v"] == pytest.approx(3.2e9 * 1e-3 / 1e6, rel=0.2)
    assert values["half_window_min_pct"] == pytest.approx(100 * (1 - np.exp(-0.29 * 0.3)), rel=1e-2)
    assert values["divider_error_pct"] < 0.5
    assert values["buf_swing_mv"] == pytest.approx(380)
    assert values["lv_vmax_v"] == pytest.approx(1.17)
    assert values["hbt_vce_max_v"] == pytest.approx(1.40)
    assert values["step_settle_ns"] == pytest.approx(41.5, abs=0.6)
    assert values["step_slow_pct"] == pytest.approx(-3.54, abs=0.05)


def test_divider_that_does_not_halve(tmp_path):
    write_bench(tmp_path, divide=3.0)
    code, values = run_script(tmp_path)
    assert code == 0
    assert values["divider_error_pct"] > 30


@pytest.mark.parametrize("narrow", [0, 5])
def test_least_overlap_in_either_position(narrow):
    table = np.array([[1.00, 1.05, 1.10, 1.15, 1.20] for _ in range(8)])
    table *= np.array([1.1 ** band for band in range(8)])[:, None]
    table[narrow + 1] *= 1.05
    overlaps = []
    for band in range(7):
        low = max(table[band].min(), table[band + 1].min())
        high = min(table[band].max(), table[band + 1].max())
        width = min(np.ptp(table[band]), np.ptp(table[band + 1]))
        overlaps.append(100 * (high - low) / width)
    assert ring_post.least_overlap(table) == pytest.approx(min(overlaps))
    assert min(overlaps) < sorted(overlaps)[1]


@pytest.mark.parametrize("steep", [0, 7])
def test_gain_extremes_in_either_band(steep):
    vctrl = np.array(ring_post.SWEEP_VCTRL)
    table = np.array([2e9 * 1.09 ** band * np.exp(0.29 * vctrl) for band in range(8)])
    table[steep] = 2e9 * 1.09 ** steep * np.exp(0.40 * vctrl)
    gains = ring_post.gain_per_volt(table)
    assert gains.max() == pytest.approx(gains[steep].max())
    assert gains.max() > 0.38
    assert gains.min() < 0.3


def test_gap_between_bands_is_found():
    table = np.array([[1.00, 1.05, 1.10, 1.15, 1.20] for _ in range(8)])
    table *= np.array([1.1 ** band for band in range(8)])[:, None]
    table[4:] *= 1.5
    assert ring_post.least_overlap(table) < 0
    low, high = ring_post.covered_range(table * 2.8e9 / table[2, 2])
    assert low < 2.8e9 < high
    assert high < table[7].max() * 2.8e9 / table[2, 2]


def test_missing_file_fails(tmp_path):
    write_bench(tmp_path)
    os.remove(tmp_path / "ring_ratings.txt")
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


def test_garbled_row_fails(tmp_path):
    write_bench(tmp_path)
    with open(tmp_path / "ring_waves.txt", "a") as handle:
        handle.write("1.0e-9 3 0.6 nonsense 0.1 1\n")
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


def test_missing_band_fails(tmp_path):
    write_bench(tmp_path)
    text = open(tmp_path / "ring_waves.txt").read().split("time")
    kept = [block for block in text if block and not block.split("\n")[1].split()[1].startswith("3.0")]
    with open(tmp_path / "ring_waves.txt", "w") as handle:
        handle.write("".join("time" + block for block in kept))
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


def test_pushing_band_far_from_target_fails(tmp_path):
    write_bench(tmp_path)
    text = open(tmp_path / "ring_waves.txt").read()
    pushed = int(np.argmin([abs(band_frequency(band, 0.6) - 3.2e9) for band in range(8)]))
    far = (pushed + 3) % 8
    text = text.replace(f"{pushed:.8e} 6.00000000e-01 2.45000000e+00", f"{far:.8e} 6.00000000e-01 2.45000000e+00")
    text = text.replace(f"{pushed:.8e} 6.00000000e-01 2.55000000e+00", f"{far:.8e} 6.00000000e-01 2.55000000e+00")
    with open(tmp_path / "ring_waves.txt", "w") as handle:
        handle.write(text)
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


# VCTRL STEP
# A slow part of -5% over 10 ns leaves -5% x (10/3)(exp(-0.2) - exp(-0.5)) = -3.537% after the
# fast window (2 to 5 ns), and the 5 ns windows come within 0.1% once
# 0.05 x 0.7869 exp(-s / 10 ns) < 0.001, from s = 36.7 ns, so the last window outside ends at
# 36.5 + 5 ns on the 0.5 ns stride.
@pytest.mark.parametrize("slow, share", [(-0.05, -3.537), (0.05, 3.537)])
def test_step_of_a_known_ring(slow, share):
    settle, found = ring_post.step_response(*step_record(slow=slow))
    assert settle * 1e9 == pytest.approx(41.5, abs=0.01)
    assert found == pytest.approx(share, abs=0.01)


def test_step_with_a_slower_tail_settles_later():
    settle, found = ring_post.step_response(*step_record(tau=20e-9))
    assert 1e9 * settle == pytest.approx(20 * np.log(0.05 * 4 * (1 - np.exp(-0.25)) / 0.001) + 5, abs=0.6)
    assert found == pytest.approx(-100 * 0.05 * (20 / 3) * (np.exp(-0.1) - np.exp(-0.25)), abs=0.01)


def test_step_without_slow_part_settles_within_a_window():
    settle, found = ring_post.step_response(*step_record(slow=0.0))
    assert 1e9 * settle == pytest.approx(5.0, abs=0.01)
    assert found == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("bump_at", [30e-9, 120e-9])
def test_late_departure_sets_the_settling_time(bump_at):
    time, vctrl, _ = step_record(slow=0.0)
    after = time - STEP_AT
    frequency = 3.2e9 + (after >= 0) * 24e6 + 0.01 * 24e6 * ((after > bump_at) & (after < bump_at + 3e-9))
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    settle, _ = ring_post.step_response(time, vctrl, 0.4 * np.sin(2 * np.pi * phase))
    assert bump_at + 3e-9 < settle < bump_at + 8.5e-9


def test_step_on_a_coarse_grid_settles_within_a_window():
    time, vctrl, _ = step_record(slow=0.0, time=np.arange(35e-9, 261e-9, 5e-12))
    after = time - STEP_AT
    frequency = 3.2457e9 + (after >= 0) * 24e6
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    wave = np.sin(2 * np.pi * phase + 0.2)
    settle, found = ring_post.step_response(time, vctrl, 0.4 * wave * (1 + 0.5 * wave))
    assert 1e9 * settle == pytest.approx(5.0, abs=0.01)
    assert found == pytest.approx(0.0, abs=0.02)


def test_step_the_wrong_way_fails():
    with pytest.raises(ring_post.BenchError):
        ring_post.step_response(*step_record(size=-0.025))


def test_step_of_twice_the_size_fails():
    with pytest.raises(ring_post.BenchError):
        ring_post.step_response(*step_record(size=0.05))


def test_ring_that_does_not_move_fails():
    with pytest.raises(ring_post.BenchError):
        ring_post.step_response(*step_record(change=0.0))


def test_short_step_record_fails():
    with pytest.raises(ring_post.BenchError):
        ring_post.step_response(*step_record(time=np.arange(35e-9, 200e-9, 2e-12)))


def test_missing_step_file_fails(tmp_path):
    write_bench(tmp_path)
    os.remove(tmp_path / "ring_step.txt")
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


def test_cold_run_has_no_step(tmp_path):
    write_bench(tmp_path)
    os.remove(tmp_path / "ring_step.txt")
    code, values = run_script(tmp_path, "-40")
    assert code == 0
    assert "step_settle_ns" not in values
    assert "step_slow_pct" not in values
    assert values["kvco_f_min"] == pytest.approx((1 - np.exp(-0.29 * 0.15)) / 0.15, rel=1e-2)


def test_hot_run_reads_its_step(tmp_path):
    write_bench(tmp_path)
    code, values = run_script(tmp_path, "125.0")
    assert code == 0
    assert values["step_settle_ns"] == pytest.approx(41.5, abs=0.6)


@pytest.mark.parametrize("temperature", [None, "hot", ""])
def test_unknown_temperature_fails(tmp_path, temperature):
    write_bench(tmp_path)
    code, values = run_script(tmp_path, temperature)
    assert code != 0
    assert values == {}


def test_garbled_step_row_fails(tmp_path):
    write_bench(tmp_path)
    with open(tmp_path / "ring_step.txt", "a") as handle:
        handle.write("2.7e-7 0.925 oops\n")
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


def test_two_step_runs_fail(tmp_path):
    write_bench(tmp_path)
    with open(tmp_path / "ring_step.txt", "a") as handle:
        time, vctrl, signal = step_record()
        write_block(handle, ["v(vctrl)", "d"], [vctrl, signal], time)
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("tau", [5e-9, 10e-9, 25e-9])
def test_slow_time_constant_of_a_known_ring(tau):
    found = ring_post.slow_time_constant(*step_record(tau=tau))
    assert found * 1e9 == pytest.approx(tau * 1e9, rel=0.05)


FIRST = (0, 0.9, 2.5)


def still_first(lead, kind=0.0):
    """The first run starts still and is read from lead; every other run starts held."""
    def start(key):
        if key == FIRST:
            return kind, lead + np.arange(0, 4.5e-9, 4e-12)
        return 1.0, TIME
    return start


def test_still_start_read_after_its_lead_is_kept(tmp_path):
    write_bench(tmp_path, frequency=lambda band, vctrl, vreg=2.5: 2 * band_frequency(band, vctrl, vreg),
                start=still_first(19.5e-9))
    code, values = run_script(tmp_path)
    assert code == 0
    assert values["cover_lo_ghz"] == pytest.approx(4.0, rel=2e-3)
    table = np.loadtxt(tmp_path / "ring_tuning.txt")
    assert table[0, 4] == pytest.approx(2 * band_frequency(*FIRST) / 1e9, rel=1e-3)


@pytest.mark.parametrize("lead", [2.5e-9, 9.75e-9, 18.9e-9])
def test_still_start_read_early_fails(tmp_path, lead):
    write_bench(tmp_path, start=still_first(lead))
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


@pytest.mark.parametrize("kind", [0.5, 2.0, -1.0])
def test_start_column_of_neither_kind_fails(tmp_path, kind):
    write_bench(tmp_path, start=still_first(19.5e-9, kind))
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}


def test_start_column_that_changes_inside_a_run_fails():
    time = np.arange(3e-9, 8e-9, 4e-12)
    block = np.column_stack([time, np.full_like(time, 2), np.full_like(time, 0.6), np.full_like(time, 2.5),
                             0.5 * np.sin(2 * np.pi * 2.5e9 * time), (time > 5e-9).astype(float)])
    with pytest.raises(ring_post.BenchError):
        ring_post.settled_start(block)
    block[:, 5] = 1.0
    ring_post.settled_start(block)


def test_five_column_waves_fail(tmp_path):
    write_bench(tmp_path)
    lines = open(tmp_path / "ring_waves.txt").read().splitlines()
    with open(tmp_path / "ring_waves.txt", "w") as handle:
        handle.write("\n".join(" ".join(line.split()[:5]) for line in lines) + "\n")
    code, values = run_script(tmp_path)
    assert code != 0
    assert values == {}
