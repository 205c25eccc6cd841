import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop_bench  # noqa: E402
from lockmeas import MeasureError  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.params import nominal_params  # noqa: E402

VDD = 1.2
GRID = 5e-12
STEP_AT = 300e-9
VCTRL, VCZ = 0.60, 0.59


def one_band():
    params = nominal_params()
    return dataclasses.replace(params, ring_hz=params.ring_hz[[5]], ring_hz_cold=None, ring_hz_hot=None, _tables={})


def square(time, rises, high=2e-9):
    """A clock rising at `rises`, high for `high`, with 20 ps ramps centred on each crossing."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - high) / 20e-12 + 0.5, 0, 1)
    return wave * VDD


def settling_run(errors_after, steady_s=15e-12, fb200_hz=200e6):
    """Ten held cycles before the step at STEP_AT, then the given errors at ref100's edges."""
    time = np.arange(0, STEP_AT + (errors_after.size + 1) * 10e-9, GRID)
    ref = STEP_AT - 10 * 10e-9 + 5e-9 + 10e-9 * np.arange(10 + errors_after.size)
    errors = np.concatenate([np.full(10, steady_s), errors_after])
    fb200 = 1e-9 + np.arange(0, time[-1] - 2e-9, 1 / fb200_hz)
    return {"time": time, "v(cfg_clk)": square(time, ref), "v(fb100)": square(time, ref + errors),
            "v(fb200)": square(time, fb200, 1 / fb200_hz / 2), "v(xdut.vctrl)": np.full_like(time, VCTRL),
            "v(xdut.xlf.nz)": np.full_like(time, VCZ)}


def model_step(params, opening_s, cycles):
    start = params.ring(0).control_for(3.2e9)
    runs = [model_loop.response(params, n=32, band=0, mode="narrow", vctrl=start, vz=start - (VCTRL - VCZ),
                                phase_error_s=error, cycles=cycles) for error in (opening_s, opening_s + 200e-12)]
    return runs[0].phase_error_s - runs[1].phase_error_s


def test_a_run_that_follows_the_model_matches():
    params = one_band()
    response = model_step(params, 15e-12 - 200e-12, 20)
    percent, modelled, stepped, start, vctrl = loop_bench.settle_step_match(
        params, settling_run(15e-12 + response), STEP_AT, VDD)
    assert percent == pytest.approx(0.0, abs=0.05)
    assert stepped[0] * 1e12 == pytest.approx(-200.0, abs=0.01)
    assert start == pytest.approx(params.ring(0).control_for(3.2e9), abs=1e-6)
    assert vctrl == pytest.approx(VCTRL, abs=1e-9)


def test_a_run_half_again_as_fast_is_off_by_half_its_response():
    params = one_band()
    response = model_step(params, 15e-12 - 200e-12, 20)
    percent, *_ = loop_bench.settle_step_match(params, settling_run(15e-12 + 1.5 * response), STEP_AT, VDD)
    assert percent == pytest.approx(50.0 * np.max(np.abs(response)) / 200e-12, abs=0.05)


def test_the_model_starts_at_the_run_frequency_not_its_vctrl():
    params = one_band()
    fast = loop_bench.settle_step_match(params, settling_run(np.full(20, 15e-12), fb200_hz=200.2e6), STEP_AT, VDD)
    slow = loop_bench.settle_step_match(params, settling_run(np.full(20, 15e-12), fb200_hz=199.8e6), STEP_AT, VDD)
    assert fast[3] > slow[3]
    assert (fast[3] - slow[3]) * 1e3 == pytest.approx(0.4e6 * 16 / params.ring(0).gain(fast[3]) * 1e3, rel=0.05)


def test_a_run_without_a_step_fails():
    with pytest.raises(MeasureError):
        loop_bench.settle_step_match(one_band(), settling_run(np.full(5, 15e-12)), None, VDD)


def test_narrow_charges_read_and_garbled(tmp_path):
    charges = [-60e-15, -25e-15, -5e-15, 0.5e-15, 6e-15, 26e-15, 61e-15]
    lines = "".join(f"q_n{index} {charge:.6e}\n" for index, charge in enumerate(charges))
    (tmp_path / "charge_narrow.dat").write_text("charges\n" + lines)
    errors, found = loop_bench.narrow_charges(tmp_path)
    assert errors * 1e12 == pytest.approx([-500, -200, -50, 0, 50, 200, 500], abs=1e-9)
    assert found * 1e15 == pytest.approx(np.array(charges) * 1e15, abs=1e-6)

    (tmp_path / "charge_narrow.dat").write_text("charges\n" + lines.replace("q_n3", "q_nx"))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.narrow_charges(tmp_path)
    swapped = charges[:2] + [charges[3], charges[2]] + charges[4:]
    (tmp_path / "charge_narrow.dat").write_text("charges\n" + "".join(
        f"q_n{index} {charge:.6e}\n" for index, charge in enumerate(swapped)))
    with pytest.raises(loop_bench.BenchError):
        loop_bench.narrow_charges(tmp_path)


def held_run(late_s, fb200_hz=200e6, cycles=40):
    """A settling record from 5 ns on: ref100 every 10 ns, fb100 late_s[k] behind its k-th edge, and
    fb200 at fb200_hz."""
    time = np.arange(0, (cycles + 1) * 10e-9, GRID)
    ref = 5e-9 + 10e-9 * np.arange(cycles)
    fb200 = 4e-9 + np.arange(0, time[-1] - 5e-9, 1 / fb200_hz)
    return {"time": time, "v(cfg_clk)": square(time, ref), "v(fb100)": square(time, ref + late_s),
            "v(fb200)": square(time, fb200, 1 / fb200_hz / 2)}


def test_the_hold_reports_its_worst_window_not_its_first():
    late = np.concatenate([np.full(12, 40e-12), np.full(28, 320e-12)])
    first = loop_bench.hold_figures(held_run(late), VDD, 0.0, 106e-9)
    assert first["lock_deg"] <= loop_bench.LOCK_DEG and first["windows"] == 1
    held = loop_bench.hold_figures(held_run(late), VDD, 0.0, 400e-9)
    assert held["lock_deg"] == pytest.approx(11.52, abs=0.01)
    assert held["lock_deg"] > loop_bench.LOCK_DEG
    assert held["mean_error_s"] * 1e12 == pytest.approx((12 * 40 + 28 * 320) / 40, abs=0.05)


def test_the_hold_frequency_comes_from_fb200():
    held = loop_bench.hold_figures(held_run(np.full(40, 40e-12), fb200_hz=200e6 * (1 - 150e-6)), VDD, 0.0, 400e-9)
    assert held["lock_ppm"] == pytest.approx(150, abs=2)
    assert held["lock_ppm"] > loop_bench.LOCK_PPM


def test_printed_lock_figures_are_magnitudes(capsys):
    settled = {"narrow_s": 0.55e-6, "release_s": 0.05e-6, "pull_in_s": 2.6e-9, "slipped": -1, "lock_deg": 1.5,
               "lock_ppm": 30.0, "first_deg": 0.9, "first_ppm": 12.0, "end_s": 0.9e-6, "step_s": 1.9025e-6,
               "hold": {"windows": 90, "worst_deg_at_s": 1.2e-6, "worst_ppm_at_s": 1.6e-6, "mean_error_s": -41.5e-12}}
    loop_bench.print_lock(settled, "settling run")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["lock_mean_ps"] == "41.50" and printed["lock_mean_signed_ps"] == "-41.50"
    assert printed["pull_in_slips"] == "1" and printed["pull_in_error_ns"] == "2.600"
    assert printed["narrow_start_us"] == "0.5000" and printed["lock_hold_us"] == "1.0025"
    assert printed["lock_deg"] == "1.5000" and printed["lock_first_deg"] == "0.9000"


def test_the_trtol_that_ngspice_took_is_read_from_its_log():
    assert loop_bench.xspice_trtol("Circuit: x\nOverride trtol to 7 for xspice 'A' devices\nDoing analysis\n") == 7
    assert loop_bench.xspice_trtol("Reducing trtol to 1 for xspice 'A' devices\n") == 1
    twice = "Override trtol to 3 for xspice 'A' devices\n" * 2
    assert loop_bench.xspice_trtol(twice) == 3


@pytest.mark.parametrize("log", ["Doing analysis at TEMP = 27\n",
                                 "Override trtol to 7 for xspice 'A' devices\nReducing trtol to 1 for xspice 'A' devices\n",
                                 "Override trtol to seven for xspice 'A' devices\n"])
def test_a_log_without_one_trtol_fails(log):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.xspice_trtol(log)
