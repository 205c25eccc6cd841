import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_tables.py"
spec = importlib.util.spec_from_file_location("kit_tables", SCRIPT)
kit_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_tables)
TableError = kit_tables.TableError


# MOS FIGURES

def square_law(threshold=0.4, k=1e-3, cgg=10e-15, lam=0.1):
    vgs = np.round(np.arange(threshold + 0.04, threshold + 0.8, 0.005), 6)
    overdrive = vgs - threshold
    current = k * overdrive ** 2
    gm = 2 * k * overdrive
    return vgs, current, gm, lam * current, np.full_like(vgs, cgg)


def test_transit_frequency_known_answer():
    # gm and Cgg of sg13_lv_nmos, W 10 um, L 0.13 um, at gm/ID 10 (the model's own fug is 24.16 GHz)
    assert kit_tables.transit_frequency_ghz(2.438e-3, 16.06e-15)[0] == pytest.approx(24.16, rel=0.01)


@pytest.mark.parametrize("gm, cgg", [(-2.4e-3, 16e-15), (2.4e-3, -16e-15), (2.4e-3, 0.0), (math.nan, 16e-15)])
def test_transit_frequency_refuses_bad_input(gm, cgg):
    with pytest.raises(TableError):
        kit_tables.transit_frequency_ghz(gm, cgg)


def test_gm_id_rows_square_law():
    vgs, current, gm, gds, cgg = square_law()
    rows = kit_tables.gm_id_rows(vgs, current, gm, gds, cgg, 10.0, [5.0, 10.0, 25.0])
    by_target = {row["gm_id_per_v"]: row for row in rows}
    assert sorted(by_target) == [5.0, 10.0, 25.0]

    # gm/ID = 2 / Vov, so gm/ID 10 sits at Vov 0.2 V with 40 uA in 10 um
    row = by_target[10.0]
    assert row["vgs_v"] == pytest.approx(0.6, abs=1e-3)
    assert row["id_per_w_ua_um"] == pytest.approx(4.0, rel=0.01)
    assert row["ft_ghz"] == pytest.approx(4e-4 / (2 * math.pi * 10e-15) / 1e9, rel=0.01)
    assert row["gm_gds"] == pytest.approx(100.0, rel=0.01)
    assert by_target[5.0]["vgs_v"] == pytest.approx(0.8, abs=1e-3)
    assert by_target[25.0]["id_per_w_ua_um"] == pytest.approx(0.64, rel=0.02)


def test_gm_id_rows_skips_targets_outside_the_sweep():
    vgs, current, gm, gds, cgg = square_law()
    rows = kit_tables.gm_id_rows(vgs, current, gm, gds, cgg, 10.0, [2.0, 60.0])
    assert rows == []


def test_gm_id_rows_ignores_weak_inversion_ripple():
    # Two leakage points below the sweep put gm/ID at 80 and then 20, ahead of the real peak of 50
    vgs, current, gm, gds, cgg = square_law()
    vgs = np.concatenate([[0.40, 0.42], vgs])
    current = np.concatenate([[1e-9, 2e-9], current])
    gm = np.concatenate([[80e-9, 40e-9], gm])
    gds = np.concatenate([[1e-10, 2e-10], gds])
    cgg = np.concatenate([[10e-15, 10e-15], cgg])
    assert kit_tables.gm_id_rows(vgs, current, gm, gds, cgg, 10.0, [60.0]) == []
    (row,) = kit_tables.gm_id_rows(vgs, current, gm, gds, cgg, 10.0, [45.0])
    assert row["vgs_v"] == pytest.approx(0.4 + 2 / 45, abs=1e-3)


def test_gm_id_rows_refuses_swapped_signs():
    vgs, current, gm, gds, cgg = square_law()
    with pytest.raises(TableError):
        kit_tables.gm_id_rows(-vgs, current, gm, gds, cgg, 10.0, [10.0])
    with pytest.raises(TableError):
        kit_tables.gm_id_rows(vgs, current, -gm, gds, cgg, 10.0, [10.0])
    with pytest.raises(TableError):
        kit_tables.gm_id_rows(vgs, -current, gm, gds, cgg, 10.0, [10.0])


def test_gm_id_rows_refuses_garbled_input():
    vgs, current, gm, gds, cgg = square_law()
    garbled = current.copy()
    garbled[20] = math.nan
    with pytest.raises(TableError):
        kit_tables.gm_id_rows(vgs, garbled, gm, gds, cgg, 10.0, [10.0])
    with pytest.raises(TableError):
        kit_tables.gm_id_rows(vgs, current[:-1], gm, gds, cgg, 10.0, [10.0])
    with pytest.raises(TableError):
        kit_tables.gm_id_rows([], [], [], [], [], 10.0, [10.0])


def test_check_gm_catches_a_scaled_ac_run():
    vgs, current, gm, _, _ = square_law()
    kit_tables.check_gm("square law", vgs, current, gm)
    with pytest.raises(TableError):
        kit_tables.check_gm("square law", vgs, current, 2 * gm)


# HBT FIGURES

def hybrid_pi(frequency, gm=0.1, beta=500.0, c_pi=45e-15, c_mu=5e-15):
    omega = 2 * math.pi * frequency
    collector = gm - 1j * omega * c_mu
    base = gm / beta + 1j * omega * (c_pi + c_mu)
    return collector, base, gm / (2 * math.pi * (c_pi + c_mu)) / 1e9


@pytest.mark.parametrize("frequency", [0.1e9, 10e9])
def test_hbt_transit_frequency_known_answer(frequency):
    # 318 GHz, with the beta corner near 0.6 GHz, so both spot frequencies must agree
    collector, base, expected = hybrid_pi(frequency)
    assert kit_tables.hbt_transit_frequency_ghz(frequency, collector, base)[0] == pytest.approx(expected, rel=0.01)


def test_hbt_transit_frequency_refuses_a_swapped_sign():
    collector, base, _ = hybrid_pi(10e9)
    with pytest.raises(TableError):
        kit_tables.hbt_transit_frequency_ghz(10e9, collector, -base)
    with pytest.raises(TableError):
        kit_tables.hbt_transit_frequency_ghz(10e9, np.conj(collector), np.conj(base))


def test_hbt_transit_frequency_refuses_garbled_input():
    collector, base, _ = hybrid_pi(10e9)
    with pytest.raises(TableError):
        kit_tables.hbt_transit_frequency_ghz(10e9, [collector, collector], [base])
    with pytest.raises(TableError):
        kit_tables.hbt_transit_frequency_ghz(10e9, [complex(math.nan, 0)], [base])
    with pytest.raises(TableError):
        kit_tables.hbt_transit_frequency_ghz(10e9, [], [])


def test_peak_of_known_answer():
    current = np.logspace(-5, -2, 61)
    ft = 347.0 - 20.0 * np.log(current / 2.6e-3) ** 2
    peak_current, peak_ft = kit_tables.peak_of(current, ft)
    assert peak_current == pytest.approx(2.6e-3, rel=0.02)
    assert peak_ft == pytest.approx(347.0, rel=0.005)


def test_peak_of_refuses_an_unbracketed_peak():
    current = np.logspace(-5, -2, 61)
    with pytest.raises(TableError):
        kit_tables.peak_of(current, np.log(current))
    with pytest.raises(TableError):
        kit_tables.peak_of(current, -np.log(current))


def test_peak_of_refuses_a_reversed_sweep():
    current = np.logspace(-5, -2, 61)
    ft = 347.0 - 20.0 * np.log(current / 2.6e-3) ** 2
    with pytest.raises(TableError):
        kit_tables.peak_of(current[::-1], ft[::-1])


# DELAY FIGURES

def trapezoid(time, rise_at, fall_at, edge, low=0.0, high=1.2):
    """A pulse whose 50% crossings are at rise_at and fall_at."""
    up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((time - fall_at) / edge + 0.5, 0, 1)
    return low + (high - low) * (up - down)


def test_propagation_delays_inverting_known_answer():
    time = np.arange(0, 1e-9, 0.5e-12)
    stimulus = trapezoid(time, 110e-12, 610e-12, 20e-12)
    response = 1.2 - trapezoid(time, 130e-12, 645e-12, 30e-12)
    rise, fall = kit_tables.propagation_delays(time, stimulus, response, 0.6, 0.6, True)
    assert rise * 1e12 == pytest.approx(20.0, abs=0.2)
    assert fall * 1e12 == pytest.approx(35.0, abs=0.2)


def test_propagation_delays_differential_known_answer():
    time = np.arange(0, 1e-9, 0.25e-12)
    positive = trapezoid(time, 200e-12, 700e-12, 30e-12, 2.2, 2.5)
    output = trapezoid(time, 203e-12, 705e-12, 10e-12, 2.2, 2.5)
    rise, fall = kit_tables.propagation_delays(time, positive - (4.7 - positive), output - (4.7 - output),
                                               0.0, 0.0, False)
    assert rise * 1e12 == pytest.approx(3.0, abs=0.1)
    assert fall * 1e12 == pytest.approx(5.0, abs=0.1)


def test_propagation_delays_skip_edges_before_after():
    time = np.arange(0, 2e-9, 0.5e-12)
    stimulus = trapezoid(time, 110e-12, 610e-12, 20e-12) + trapezoid(time, 1110e-12, 1610e-12, 20e-12)
    response = 1.2 - trapezoid(time, 150e-12, 650e-12, 20e-12) - trapezoid(time, 1130e-12, 1645e-12, 20e-12)
    rise, fall = kit_tables.propagation_delays(time, stimulus, response, 0.6, 0.6, True, 1e-9)
    assert (rise * 1e12, fall * 1e12) == (pytest.approx(20.0, abs=0.2), pytest.approx(35.0, abs=0.2))


def test_propagation_delays_fail_without_an_output_edge():
    time = np.arange(0, 1e-9, 0.5e-12)
    stimulus = trapezoid(time, 110e-12, 610e-12, 20e-12)
    with pytest.raises(TableError):
        kit_tables.propagation_delays(time, stimulus, np.full_like(time, 1.2), 0.6, 0.6, True)


def test_crossing_time_refuses_garbled_input():
    time = np.arange(0, 1e-9, 0.5e-12)
    signal = trapezoid(time, 110e-12, 610e-12, 20e-12)
    with pytest.raises(TableError):
        kit_tables.crossing_time(time[:-1], signal, 0.6, True)
    signal[300] = math.nan
    with pytest.raises(TableError):
        kit_tables.crossing_time(time, signal, 0.6, True)


def test_transition_time_known_answer():
    time = np.arange(0, 1e-9, 0.5e-12)
    signal = trapezoid(time, 200e-12, 700e-12, 100e-12)
    assert kit_tables.transition_time(time, signal, 0.24, 0.96, True) * 1e12 == pytest.approx(60.0, abs=0.5)
    assert kit_tables.transition_time(time, signal, 0.24, 0.96, False) * 1e12 == pytest.approx(60.0, abs=0.5)


# SIZING AND OUTPUT

@pytest.mark.parametrize("resistance", [1200.0, 300.0, 75.0])
def test_rppd_size_meets_resistance(resistance):
    width, length = kit_tables.rppd_size(resistance)
    modelled = 260.0 * length / (width + 0.006) + 2 * 35.0 / width
    assert modelled == pytest.approx(resistance, rel=0.02)
    assert length >= 1.0


def test_table_text_header_and_empty_table():
    text = kit_tables.table_text([{"nx": 1, "ft_ghz": 347.04}], ["nx", "ft_ghz"], {})
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by scripts/kit_tables.py") and "27 C" in lines[0]
    assert lines[1:] == ["nx,ft_ghz", "1,347"]
    with pytest.raises(TableError):
        kit_tables.table_text([], ["nx", "ft_ghz"], {})
    with pytest.raises(TableError):
        kit_tables.table_text([{"nx": 1, "ft_ghz": math.nan}], ["nx", "ft_ghz"], {})


def test_read_columns_refuses_a_short_file(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0.1 1e-6\n0.2 2e-6\n")
    assert kit_tables.read_columns(path, 2).shape == (2, 2)
    with pytest.raises(TableError):
        kit_tables.read_columns(path, 3)


# NGSPICE FAILURES

def test_simulate_runs_a_deck_and_raises_when_ngspice_fails(tmp_path):
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text())
    (path,) = kit_tables.simulate(tmp_path, "divider", "v1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k",
                                  "op\nwrdata out.dat v(b)", ["out.dat"])
    assert kit_tables.read_columns(path, 1)[0, -1] == pytest.approx(0.75)
    with pytest.raises(TableError):
        kit_tables.simulate(tmp_path, "broken", "v1 a 0 dc 1\nx1 a 0 no_such_cell",
                            "op\nwrdata out.dat v(a)", ["out.dat"])

    # The output is written before the bad command, so only the log can tell
    with pytest.raises(TableError):
        kit_tables.simulate(tmp_path, "bad_command", "v1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k",
                            "op\nwrdata out.dat v(b)\nno_such_command", ["out.dat"])


def test_script_exits_non_zero_without_the_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "tables")],
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not (tmp_path / "tables").exists()
