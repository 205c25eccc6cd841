import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import narrow_charge  # noqa: E402
import spur_bench  # noqa: E402
from model import measure  # noqa: E402

VDD = 1.2
EDGE = 20.3e-9
PERIOD = narrow_charge.PERIOD


def record(lags, charges, step=5e-12, edge=EDGE, width=300e-12):
    """ref100 and fb100 square waves, the feedback `lags[k]` behind the reference at comparison k,
    and a current pulse of `width` after each reference edge carrying `charges[k]`."""
    count = len(lags)
    t = np.arange(edge - PERIOD, edge + (count - 0.5) * PERIOD + 0.5e-9, step)
    ref = np.zeros_like(t)
    back = np.zeros_like(t)
    current = np.full_like(t, 2e-9)  # a steady leak of 2 nA, 0.02 fC a period
    for k in range(-1, count):
        at = edge + k * PERIOD
        lag = lags[max(k, 0)]
        ref[(t >= at) & (t < at + PERIOD / 2)] = VDD
        back[(t >= at + lag) & (t < at + lag + PERIOD / 2)] = VDD
        if k >= 0:
            current[(t >= at) & (t < at + width)] += charges[k] / width
    return t, ref, back, current


def test_comparisons_known_errors_and_charges():
    lags = [0.0, 40e-12, -120e-12, 480e-12]
    charges = [1e-15, 3e-15, -8e-15, 30e-15]
    t, ref, back, current = record(lags, charges)
    found = narrow_charge.comparisons(t, ref, back, current, VDD, EDGE, len(lags))
    assert [round(e * 1e12, 3) for e, _ in found] == pytest.approx([0.0, 40.0, -120.0, 480.0], abs=0.01)
    assert [q * 1e15 for _, q in found] == pytest.approx([q * 1e15 + 0.02 for q in charges], abs=0.01)


def test_comparisons_swapped_inputs_flip_the_error():
    lags = [0.0, 200e-12]
    t, ref, back, current = record(lags, [1e-15, 5e-15])
    found = narrow_charge.comparisons(t, back, ref, current, VDD, EDGE, 2)
    assert found[1][0] * 1e12 == pytest.approx(-200.0, abs=0.01)


def test_comparisons_missing_edge_or_short_record_fails():
    lags = [0.0, 50e-12, -50e-12]
    t, ref, back, current = record(lags, [1e-15, 4e-15, -3e-15])
    back[t > EDGE + 1.5 * PERIOD] = 0.0
    with pytest.raises(measure.MeasureError):
        narrow_charge.comparisons(t, ref, back, current, VDD, EDGE, 3)
    t, ref, back, current = record(lags, [1e-15, 4e-15, -3e-15])
    with pytest.raises(measure.MeasureError):
        narrow_charge.comparisons(t, ref, back, current, VDD, EDGE, 4)


def test_slots_settle_ahead_of_every_vctrl():
    plan = narrow_charge.slots([0.45, 0.7], settle=3)
    size = 3 + len(narrow_charge.ERRORS)
    assert len(plan) == 2 * size
    assert plan[:3] == [(0.45, 0.0)] * 3 and plan[3:size] == [(0.45, e) for e in narrow_charge.ERRORS]
    assert plan[size:size + 3] == [(0.7, 0.0)] * 3 and plan[size + 3:] == [(0.7, e) for e in narrow_charge.ERRORS]


def test_schedule_holds_each_comparison_and_moves_between():
    plan = narrow_charge.slots([0.45, 0.7])
    lag = np.array(narrow_charge.held(EDGE, [e for _, e in plan], narrow_charge.RAMP_FROM, narrow_charge.RAMP_TO)).T
    vset = np.array(narrow_charge.held(EDGE, [v for v, _ in plan], 3.5e-9, 3.6e-9)).T
    gate = np.array(narrow_charge.hold_wave(EDGE, len(plan))).T
    for points in (lag, vset, gate):
        assert np.all(np.diff(points[0]) >= 0)
    for k, (vctrl, error) in enumerate(plan):
        at = EDGE + k * PERIOD
        # the lag and VCTRL stand from 2 ns before each comparison to 3 ns after it, the hold off
        for offset in (-2e-9, 0.0, 2.9e-9):
            assert np.interp(at + offset, *lag) * 1e12 == pytest.approx(error * 1e12, abs=1e-6)
            assert np.interp(at + offset, *vset) * 1e3 == pytest.approx(vctrl * 1e3, abs=1e-9)
        assert np.interp(at - 1.9e-9, *gate) == 0.0 and np.interp(at + 2.9e-9, *gate) == 0.0
        assert np.interp(at - 2.1e-9, *gate) == 1.0 and np.interp(at + 3.1e-9, *gate) == 1.0
    # slower than the feedback itself, so fb200 never runs backwards
    slopes = np.abs(np.diff(lag[1])) / np.maximum(np.diff(lag[0]), 1e-30)
    assert np.max(slopes) < 1.0


def found_for(vctrls, offset=7e-12, settle=3, moved=0.0):
    """Comparisons as read: the settling ones, the last moved by `moved` from the one before,
    then the errors of each VCTRL with charges that grow with VCTRL."""
    found = []
    for vctrl in vctrls:
        found += [(offset, -9e-15)] * (settle - 1) + [(offset, -9e-15 + moved)]
        found += [(error + offset, (error * 60e-6 + 0.3e-15) * vctrl) for error in narrow_charge.ERRORS]
    return found


def test_tables_sort_each_vctrl_and_leave_out_the_settling_comparisons():
    tables = narrow_charge.tables(found_for([0.5, 1.0]), [0.5, 1.0], settle=3)
    assert len(tables) == 2
    errors, charges = tables[1]
    assert errors * 1e12 == pytest.approx([-493.0, -193.0, -43.0, 7.0, 57.0, 207.0, 507.0], abs=1e-6)
    assert charges * 1e15 == pytest.approx([-29.7, -11.7, -2.7, 0.3, 3.3, 12.3, 30.3], abs=1e-9)
    assert tables[0][1] * 1e15 == pytest.approx(0.5 * charges * 1e15, abs=1e-9)


def test_tables_fail_on_count_unsettled_start_or_falling_charge():
    with pytest.raises(measure.MeasureError):
        narrow_charge.tables(found_for([0.5, 1.0])[:-1], [0.5, 1.0], settle=3)
    with pytest.raises(measure.MeasureError):
        narrow_charge.tables(found_for([0.5], moved=0.5e-15), [0.5], settle=3)
    assert narrow_charge.tables(found_for([0.5], moved=0.2e-15), [0.5], settle=3)
    flipped = [(error, -charge) for error, charge in found_for([0.5])]
    with pytest.raises(measure.MeasureError):
        narrow_charge.tables(flipped, [0.5], settle=3)


def test_probed_top_routes_both_pumps_through_the_probe(monkeypatch):
    text = narrow_charge.probed_top()
    lines = {line.split()[0].lower(): line.split() for line in text.split("\n") if line.split()}
    assert lines["xcpn"][-2] == "PUMPS" and lines["xcpw"][-2] == "PUMPS"
    assert lines["vprobe"][1:4] == ["PUMPS", "VCTRL", "0"]
    monkeypatch.setattr(spur_bench, "top_text", lambda: text.replace("cp_narrow", "cp_other"))
    with pytest.raises(model_bench.BenchError):
        narrow_charge.probed_top()


def context(tmp_path):
    return dict(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def test_charge_deck_replaces_the_loop_term_and_the_hold(tmp_path):
    text = narrow_charge.charge_deck(context(tmp_path), tmp_path / "h.spice", tmp_path / "top.spice",
                                     [0.4966, 0.5735], 0.25e-12, 1.044, "q.dat", EDGE)
    vco = text.split("Bvco")[1].split("Rvco")[0]
    assert "v(xdut.xlf.nz)" not in vco and "1e-9*v(lag)" in vco
    assert vco.count("(") == vco.count(")")
    assert "{vset}" not in text.split("* FILTER PRESET")[1]
    assert text.count("v(vset_node)") == 2 and "Vvset vset_node 0 PWL(" in text
    assert "alterparam cring=2.5000e-13" in text and "i(v.xdut.vprobe)" in text
    short = narrow_charge.charge_deck(context(tmp_path), tmp_path / "h.spice", tmp_path / "top.spice",
                                      [0.4966, 0.5735], 0.25e-12, 1.044, "q.dat")
    assert "Vlag lag 0 0\n" in short and "Vhold_g hold_g 0 1\n" in short and "Vvset vset_node 0 0.4966" in short


def test_charge_deck_fails_if_the_stand_in_changed(tmp_path, monkeypatch):
    original = spur_bench.spur_deck
    for old, new in (("v(xdut.xlf.nz)", "v(nz)"), ("Vhold_g", "Vgate")):
        monkeypatch.setattr(spur_bench, "spur_deck", lambda *a, old=old, new=new: original(*a).replace(old, new))
        with pytest.raises(model_bench.BenchError):
            narrow_charge.charge_deck(context(tmp_path), tmp_path / "h.spice", tmp_path / "top.spice",
                                      [0.6], 0.25e-12, 1.044, "q.dat", EDGE)


def write_find(path, narrow_at):
    t = np.arange(0, narrow_charge.FIND_STOP, 10e-12)
    ref = np.where(((t - 4.9e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    narrow = np.where(t > narrow_at, VDD, 0.0)
    lines = ["time v(cfg_clk) v(narrow)"] + [f"{a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t, ref, narrow)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("narrow_at, edge", [(22.6e-9, 24.9e-9), (24.0e-9, 34.9e-9), (13.0e-9, 14.9e-9)])
def test_first_edge_after_narrow_mode(tmp_path, narrow_at, edge):
    write_find(tmp_path / "find.dat", narrow_at)
    assert narrow_charge.first_edge(tmp_path / "find.dat", VDD) * 1e12 == pytest.approx(edge * 1e12, abs=10.0)


def test_first_edge_fails_without_narrow_mode_or_reference(tmp_path):
    write_find(tmp_path / "find.dat", 1.0)
    with pytest.raises(model_bench.BenchError):
        narrow_charge.first_edge(tmp_path / "find.dat", VDD)
    (tmp_path / "flat.dat").write_text("\n".join(["time v(cfg_clk) v(narrow)", "0 0 0", "1e-8 0 1.2",
                                                  "2e-8 0 1.2"]) + "\n")
    with pytest.raises(model_bench.BenchError):
        narrow_charge.first_edge(tmp_path / "flat.dat", VDD)
