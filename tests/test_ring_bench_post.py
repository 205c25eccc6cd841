import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "ring_bench_post.py")
TIME = np.arange(2.5e-9, 7e-9, 4e-12)
SWEEP = (0.3, 0.9)


def band_frequency(band, vctrl):
    return 2.0e9 * 1.09 ** band * math.exp(0.29 * (vctrl - 0.3))


def write_waves(folder, runs, frequency=band_frequency):
    with open(os.path.join(folder, "ring_waves.txt"), "w") as handle:
        for band, vctrl, vreg in runs:
            handle.write("time bandcol vctrlcol vregcol d\n")
            signal = 0.5 * np.sin(2 * np.pi * frequency(band, vctrl) * TIME + 0.4)
            for time, value in zip(TIME, signal):
                handle.write(f"{time:.8e} {band} {vctrl} {vreg} {value:.8e}\n")


def sweep():
    return [(band, vctrl, 2.5) for band in range(8) for vctrl in SWEEP]


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in values.items()}


def test_known_tuning(tmp_path):
    write_waves(tmp_path, sweep())
    status, values = run_script(tmp_path)
    assert status == 0
    span = math.exp(0.29 * 0.6)
    assert values["cover_lo_ghz"] * 1e3 == pytest.approx(2000, abs=3)
    assert values["cover_hi_ghz"] * 1e3 == pytest.approx(2000 * 1.09 ** 7 * span, abs=6)
    assert values["overlap_pct"] == pytest.approx(100 * (span - 1.09) / (span - 1), abs=0.5)


def test_bands_in_reverse_order_give_the_same(tmp_path):
    write_waves(tmp_path, sweep()[::-1])
    status, values = run_script(tmp_path)
    assert status == 0
    assert values["cover_lo_ghz"] * 1e3 == pytest.approx(2000, abs=3)


def test_gap_between_bands_shows_as_negative_overlap(tmp_path):
    write_waves(tmp_path, sweep(), lambda band, vctrl: band_frequency(band, vctrl) * (1.2 if band >= 4 else 1))
    status, values = run_script(tmp_path)
    assert status == 0
    assert values["overlap_pct"] < 0


def test_missing_band_fails(tmp_path):
    write_waves(tmp_path, [run for run in sweep() if run[0] != 5])
    assert run_script(tmp_path)[0] != 0


def test_run_off_the_sweep_fails(tmp_path):
    write_waves(tmp_path, sweep() + [(3, 0.6, 2.45)])
    assert run_script(tmp_path)[0] != 0


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path)[0] != 0


def test_garbled_row_fails(tmp_path):
    write_waves(tmp_path, sweep())
    with open(os.path.join(tmp_path, "ring_waves.txt"), "a") as handle:
        handle.write("1e-9 0 0.3 2.5 nonsense\n")
    assert run_script(tmp_path)[0] != 0


def test_vctrl_off_the_sweep_fails(tmp_path):
    write_waves(tmp_path, sweep() + [(3, 0.45, 2.5)])
    assert run_script(tmp_path)[0] != 0


@pytest.mark.parametrize("narrow", [0, 6])
def test_least_overlap_found_at_either_end(tmp_path, narrow):
    # bands above the narrow step move up by 5%, so only that pair overlaps less
    def frequency(band, vctrl):
        return band_frequency(band, vctrl) * (1.05 if band > narrow else 1)

    write_waves(tmp_path, sweep(), frequency)
    status, values = run_script(tmp_path)
    span = math.exp(0.29 * 0.6)
    assert status == 0
    assert values["overlap_pct"] == pytest.approx(100 * (span - 1.09 * 1.05) / (span - 1), abs=0.5)
