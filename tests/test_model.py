import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402
from model.params import LoopParams, ParamsError, load_params, nominal_params, save_params  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.relock import pair_errors, relock_time, settled  # noqa: E402

KVCO = 928e6


def linear_params(ref_hz=100e6, icp=65e-6, n=32, **changes):
    """One band with a straight tuning line through N x ref at 0.6 V, equal pumps."""
    ring_v = np.linspace(0.2, 1.1, 10)
    f0 = n * ref_hz
    table = np.array([f0 + KVCO * (ring_v - 0.6) + offset for offset in (-0.3e9, 0.0, 0.3e9)])
    fields = dict(
        ref_hz=ref_hz, vctrl_points_v=[0.3, 0.9], icp_narrow_up_a=[icp, icp], icp_narrow_dn_a=[icp, icp],
        icp_wide_up_a=[340e-6, 340e-6], icp_wide_dn_a=[340e-6, 340e-6], pfd_reset_s=200e-12,
        rz_ohm=9e3, rs_ohm=4e3, cz_f=50e-12, cp_f=1.25e-12, c_ring_f=0.3e-12,
        ring_vctrl_v=ring_v, ring_hz=table)
    fields.update(changes)
    return LoopParams(**fields)


def continuous_bandwidth(params, n, mode="narrow"):
    """-3 dB point and peaking of L/(1+L), L = Icp Z(s) Kvco / (N s), by a dense sweep."""
    f = np.geomspace(1e4, 1e8, 40001)
    s = 2j * math.pi * f
    r, c1, cz = params.resistance(mode), params.c1_f, params.cz_f
    z = 1 / (s * c1 + 1 / (r + 1 / (s * cz)))
    icp = params.pump(mode, 0.6)[0]
    ratio = n if mode == "narrow" else n / 2
    gain = KVCO * params.period(mode) * params.ref_hz * (1 if mode == "narrow" else 2)
    open_loop = icp * z * gain / (ratio * s)
    h = np.abs(open_loop / (1 + open_loop))
    bw = f[np.argmax(h < 1 / math.sqrt(2))]
    return bw, 20 * math.log10(h.max())


# SAMPLED LOOP AGAINST THE CONTINUOUS LOOP
def test_bandwidth_matches_continuous_loop_at_low_ratio():
    params = linear_params(ref_hz=2e9)
    bw, peak = loop.bandwidth(params, n=32, band=1, mode="narrow", vctrl=0.6)
    expected_bw, expected_peak = continuous_bandwidth(params, 32)
    assert 3e6 < expected_bw < 5e6
    assert bw == pytest.approx(expected_bw, rel=0.02)
    assert peak == pytest.approx(expected_peak, abs=0.05)


def test_sampling_widens_the_loop_at_100_mhz():
    params = linear_params()
    bw, _ = loop.bandwidth(params, n=32, band=1, mode="narrow", vctrl=0.6)
    expected, _ = continuous_bandwidth(params, 32)
    assert 1.0 < bw / expected < 1.1


def test_wide_loop_uses_half_n_and_rz_parallel_rs():
    params = linear_params()
    narrow, _ = loop.bandwidth(params, n=32, band=1, mode="narrow", vctrl=0.6)
    wide, _ = loop.bandwidth(params, n=32, band=1, mode="wide", vctrl=0.6)
    assert 3.0 < wide / narrow < 4.0
    assert params.resistance("wide") == pytest.approx(9e3 * 4e3 / 13e3)


def test_closed_loop_shapes():
    params = linear_params()
    h_ref, h_vco = loop.closed_loop(params, n=32, band=1, mode="narrow", f_hz=[1e3, 40e6], vctrl=0.6)
    assert abs(h_ref[0]) == pytest.approx(1, abs=1e-4)
    assert abs(h_vco[0]) < 1e-3
    assert abs(h_ref[1]) < 0.2
    assert abs(h_vco[1]) == pytest.approx(1, abs=0.2)


def test_stronger_pump_widens_the_loop():
    weak = loop.bandwidth(linear_params(icp=65e-6), n=32, band=1, mode="narrow", vctrl=0.6)[0]
    strong = loop.bandwidth(linear_params(icp=260e-6), n=32, band=1, mode="narrow", vctrl=0.6)[0]
    assert strong > 2.5 * weak


# CHARGE AND STEP RESPONSE
def test_charge_per_edge_is_pump_current_times_error():
    params = linear_params(icp_narrow_dn_a=[60e-6, 60e-6])
    reset = params.pfd_reset_s
    late_fc = loop.pump_charge(params, "narrow", 0.6, 100e-12) * 1e15
    early_fc = loop.pump_charge(params, "narrow", 0.6, -100e-12) * 1e15
    assert late_fc == pytest.approx((65e-6 * 100e-12 + 5e-6 * reset) * 1e15)
    assert early_fc == pytest.approx((-60e-6 * 100e-12 + 5e-6 * reset) * 1e15)


def test_first_edge_moves_vctrl_by_charge_over_c1():
    params = linear_params()
    result = loop.response(params, n=32, band=1, mode="narrow", vctrl=0.6, vz=0.6, phase_error_s=100e-12, cycles=2)
    kicked = 0.6 + 65e-6 * 100e-12 / params.c1_f
    expected, _ = loop.filter_path(params, "narrow", kicked, 0.6, 0.0, 10e-9)
    assert result.vctrl[1] == pytest.approx(float(expected), abs=1e-9)
    assert result.phase_error_s[0] * 1e12 == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_phase_step_decays_with_the_right_sign(step):
    params = linear_params()
    result = loop.response(params, n=32, band=1, mode="narrow", vctrl=0.6, vz=0.6, phase_error_s=step, cycles=200)
    errors, vctrl, _ = result
    assert np.sign(vctrl[3] - 0.6) == np.sign(step)
    assert abs(errors[-1]) < 0.02 * abs(step)
    assert np.sign(errors[1]) == np.sign(step) and abs(errors[1]) < abs(step)


def test_wide_step_known_answer():
    # Wide mode compares every 5 ns against N/2 ring cycles, through Rz || Rs. With a straight
    # tuning line the ring's cycles over one period follow from the kick's exponential decay.
    params = linear_params()
    result = loop.response(params, n=32, band=1, mode="wide", vctrl=0.6, vz=0.6, phase_error_s=100e-12, cycles=3)
    c1, cz, r = params.c1_f, params.cz_f, 9e3 * 4e3 / 13e3
    kick = 340e-6 * 100e-12 / c1
    tau = r * c1 * cz / (c1 + cz)
    decay = math.exp(-5e-9 / tau)
    cycles = 3.2e9 * 5e-9 + KVCO * kick * (c1 * 5e-9 + cz * tau * (1 - decay)) / (c1 + cz)
    vctrl = 0.6 + kick * (c1 + cz * decay) / (c1 + cz)
    expected_ps = 1e12 * (0.32 + 16 - cycles) / (3.2e9 + KVCO * (vctrl - 0.6))
    assert expected_ps == pytest.approx(80.92, abs=0.01)
    assert result.phase_error_s[1] * 1e12 == pytest.approx(expected_ps, abs=0.01)
    assert result.vctrl[1] == pytest.approx(vctrl, abs=1e-9)


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_wide_step_decays_with_the_right_sign(step):
    params = linear_params()
    errors, vctrl, _ = loop.response(params, n=32, band=1, mode="wide", vctrl=0.6, vz=0.6, phase_error_s=step,
                                     cycles=100)
    assert np.sign(vctrl[3] - 0.6) == np.sign(step)
    assert np.sign(errors[1]) == np.sign(step) and 0.7 < errors[1] / step < 0.9
    assert abs(errors[-1]) < 0.01 * abs(step)


def test_response_refuses_a_wrong_ratio_mode_or_length():
    params = linear_params()
    with pytest.raises(loop.LoopError):
        loop.response(params, n=30, band=1, mode="wide", vctrl=0.6, vz=0.6, phase_error_s=0.0, cycles=3)
    with pytest.raises(loop.LoopError):
        loop.response(params, n=32, band=1, mode="wide", vctrl=0.6, vz=0.6, phase_error_s=0.0, cycles=0)
    with pytest.raises(ParamsError):
        loop.response(params, n=32, band=1, mode="medium", vctrl=0.6, vz=0.6, phase_error_s=0.0, cycles=3)


def test_filter_keeps_charge_and_settles():
    params = linear_params()
    v, z = loop.filter_path(params, "narrow", 0.7, 0.5, 0.0, [0.0, 1e-6])
    total = params.c1_f * 0.7 + params.cz_f * 0.5
    assert (params.c1_f * v[1] + params.cz_f * z[1]) * 1e15 == pytest.approx(total * 1e15, rel=1e-9)
    assert v[1] == pytest.approx(z[1], abs=1e-9)
    v, z = loop.filter_path(params, "narrow", 0.6, 0.6, 10e-6, 1e-6)
    charge_fc = (params.c1_f * v + params.cz_f * z) * 1e15
    assert charge_fc == pytest.approx((params.c1_f + params.cz_f) * 0.6e15 + 10e3, rel=1e-9)


def test_pump_stops_at_compliance():
    params = linear_params()
    assert loop.clamp(params, 1.05, 1.2, 1e-12) == params.vctrl_high_v
    assert loop.clamp(params, 0.15, 0.05, -1e-12) == params.vctrl_low_v
    assert loop.clamp(params, 1.05, 1.2, -1e-12) == 1.2


# BAND SEARCH
def test_band_search_keeps_nearer_band_and_lower_on_a_tie():
    def counts(values):
        return lambda band, cycles: values[band] * cycles // 16
    assert loop.band_search(counts([20, 26, 31, 34, 40]), 0, 5) == (2, "")
    assert loop.band_search(counts([20, 26, 30, 33, 40]), 4, 5) == (3, "")
    tie = {(1, 16): 30, (2, 16): 34, (1, 64): 126, (2, 64): 130}
    assert loop.band_search(lambda b, c: tie[(b, c)], 1, 3) == (1, "")
    assert loop.band_search(counts([40, 41, 42]), 2, 3) == (0, "low")
    assert loop.band_search(counts([20, 21, 22]), 0, 3) == (2, "high")


@pytest.mark.parametrize("start", [1, 2])
def test_band_search_tie_keeps_the_lower_band_from_either_side(start):
    # Bands 1 and 2 straddle the target. Over 64 cycles they read 126 and 130, 2 either side of 128.
    counts = {(1, 16): 30, (2, 16): 34, (1, 64): 126, (2, 64): 130}
    assert loop.band_search(lambda b, c: counts[(b, c)], start, 3) == (1, "")


@pytest.mark.parametrize("start", [1, 2])
@pytest.mark.parametrize("long_counts, kept", [((126, 129), 2), ((127, 131), 1)])
def test_band_search_nearer_band_wins_from_either_side(start, long_counts, kept):
    counts = {(1, 16): 30, (2, 16): 34, (1, 64): long_counts[0], (2, 64): long_counts[1]}
    assert loop.band_search(lambda b, c: counts[(b, c)], start, 3) == (kept, "")


def test_band_search_refuses_a_start_outside_the_bands():
    with pytest.raises(loop.LoopError):
        loop.band_search(lambda b, c: 2 * c, 3, 3)
    with pytest.raises(loop.LoopError):
        loop.band_search(lambda b, c: 2 * c, -1, 3)


def test_channel_picks_the_band_nearest_the_target():
    params = nominal_params()
    band, vctrl, gain, overflow = loop.channel(params, 32)
    frequencies = [float(params.ring(b)(params.vmid_v)) for b in range(8)]
    assert band == int(np.argmin(np.abs(np.array(frequencies) - 3.2e9)))
    assert float(params.ring(band)(vctrl)) == pytest.approx(3.2e9, rel=1e-6)
    assert 0.2 < gain / 3.2e9 < 0.4 and overflow == ""


# PARAMETER FILES
def test_params_round_trip(tmp_path):
    params = nominal_params()
    path = tmp_path / "p.toml"
    save_params(params, path, header="test set")
    back = load_params(path)
    assert back.corner == "tt" and np.array_equal(back.ring_hz, params.ring_hz)
    assert np.array_equal(back.icp_wide_dn_a, params.icp_wide_dn_a)
    assert path.read_text().startswith("# test set")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("rz_ohm = 9000.0", "rz_ohm = \"9k\""),
    lambda text: text.replace("rz_ohm = 9000.0", ""),
    lambda text: text.replace("ring_hz = [", "ring_hz = [[1.0],", 1),
    lambda text: text + "\nrz_kohm = 9.0\n",
    lambda text: text.replace("ref_hz = 100000000.0", "ref_hz = -1.0"),
    lambda text: text[: len(text) // 2],
])
def test_garbled_params_fail(tmp_path, garble):
    path = tmp_path / "p.toml"
    save_params(nominal_params(), path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(ParamsError):
        load_params(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        load_params(tmp_path / "none.toml")


def test_committed_tt_params_load():
    params = load_params(Path(__file__).resolve().parents[1] / "model" / "tt_params.toml")
    assert params.corner == "tt" and params.bands == 8


# PLANT
def held_plant(params, n=32, band=1, **levels):
    return Plant(params, n=n, band=band, vctrl=0.6, wpfd_rst=True, clr=True, **levels)


def test_plant_feedback_edges_follow_the_ring():
    params = linear_params()
    plant = held_plant(params, n=28, band=1)
    edges = plant.advance(200e-9)
    f = float(params.ring(1)(0.6))
    assert np.diff(edges.fb200) * 1e12 == pytest.approx(np.full(len(edges.fb200) - 1, 14e12 / f), rel=1e-6)
    high = np.array(edges.fb200_fall[:5]) - np.array(edges.fb200[:5])
    assert high * 1e12 == pytest.approx(np.full(5, 6e12 / f), rel=1e-6)
    assert edges.fb100 == []


def test_plant_divider_reset_stops_and_realigns():
    params = linear_params()
    plant = held_plant(params, band=1, divrst=True)
    assert plant.advance(100e-9).fb200 == []
    plant.set(divrst=False)
    edges = plant.advance(200e-9)
    assert (edges.fb200[0] - 105e-9) * 1e12 == pytest.approx(0, abs=312.5)


def test_plant_reference_grid_and_loss():
    params = linear_params()
    plant = held_plant(params)
    edges = plant.advance(100e-9)
    assert np.array(edges.ref100) * 1e9 == pytest.approx([10.0 * k for k in range(1, 11)], abs=1e-6)
    plant.reference(False)
    assert plant.advance(200e-9).ref100 == []
    plant.reference(True)
    assert np.array(plant.advance(230e-9).ref100) * 1e9 == pytest.approx([210.0, 220.0, 230.0], abs=1e-6)


def test_held_wide_pfd_looks_quiet_and_hands_over_aligned():
    params = linear_params()
    plant = held_plant(params)
    plant.advance(100e-9)
    plant.set(clr=False)
    plant.advance(100e-9 + 0.7 * params.lsi_delay_s)
    assert not plant.s
    plant.advance(100e-9 + 0.85 * params.lsi_delay_s)
    assert plant.s
    while not plant.narrow:
        plant.advance(plant.t + 0.5e-9)
    assert (plant.t * 1e9) % 10 == pytest.approx(7.5, abs=0.51)
    plant.set(clr=True)
    assert not plant.narrow and not plant.s


def test_overrides_take_the_aligned_path_and_force_w_wins():
    plant = Plant(linear_params(), n=32, band=1, vctrl=0.6, wpfd_rst=True)
    plant.advance(20e-9)
    plant.set(force_n=True)
    assert not plant.narrow
    plant.advance(27e-9)
    assert not plant.narrow
    plant.advance(28e-9)
    assert plant.narrow
    plant.set(force_w=True)
    assert not plant.narrow
    plant.advance(80e-9)
    assert not plant.narrow
    plant.set(force_w=False)
    plant.advance(100e-9)
    assert plant.narrow
    plant.set(force_n=False)
    plant.advance(103e-9)
    assert not plant.narrow


def test_force_n_overrides_clr():
    plant = held_plant(linear_params())
    plant.set(force_n=True)
    plant.advance(10e-9)
    assert plant.narrow
    plant.set(force_n=False)
    assert not plant.narrow


def test_plant_locks_from_a_wide_error_and_hands_over():
    params = linear_params()
    plant = Plant(params, n=32, band=1, vctrl=0.62, clr=True)
    plant.advance(50e-9)
    plant.set(clr=False)
    plant.advance(3e-6)
    assert plant.narrow
    assert abs(plant.phase_error_s) < 5e-12
    assert plant.f_ring_hz == pytest.approx(3.2e9, rel=100e-6)


def test_lost_reference_in_narrow_mode_drives_vctrl_to_its_floor():
    params = linear_params()
    plant = Plant(params, n=32, band=1, vctrl=0.6, force_n=True)
    plant.advance(100e-9)
    assert plant.narrow
    plant.reference(False)
    plant.advance(400e-9)
    assert plant.vctrl == pytest.approx(params.vctrl_low_v, abs=0.02)


def test_preset_pulls_vctrl_to_vmid():
    params = linear_params()
    plant = Plant(params, n=32, band=1, vctrl=0.9, wpfd_rst=True, clr=True, preset=True)
    plant.advance(10 * params.preset_tau_s)
    assert plant.vctrl == pytest.approx(params.vmid_v, abs=1e-3)
    assert plant.vz == pytest.approx(params.vmid_v, abs=1e-3)


def test_band_step_moves_frequency_at_once_then_vreg_recovers():
    params = nominal_params()
    plant = Plant(params, n=32, band=3, vctrl=0.6, wpfd_rst=True, clr=True, preset=True)
    plant.advance(10e-9)
    before = plant.f_ring_hz
    plant.set(band=4)
    dipped = plant.f_ring_hz
    assert dipped > before * 1.05
    plant.advance(10e-9 + params.ldo_recovery_s)
    settled_f = float(params.ring(4)(plant.vctrl))
    assert abs(dipped - settled_f) > 10 * abs(plant.f_ring_hz - settled_f)


# RELOCK
def test_settled_needs_ten_cycles_within_limits():
    ref = list(np.arange(12) * 10e-9)
    assert settled(ref, [t + 20e-12 for t in ref], 3.2e9, 10e-9)
    assert not settled(ref, [t + 300e-12 for t in ref], 3.2e9, 10e-9)
    assert not settled(ref[:5], ref[:5], 3.2e9, 10e-9)
    assert settled(ref, [t + 2e-12 for t in ref[:-1]], 3.2e9, 10e-9)
    assert not settled(ref, [t * (1 + 200e-6) for t in ref], 3.2e9, 10e-9)
    assert pair_errors([0.0, 10e-9], [10.1e-9], 10e-9) * 1e12 == pytest.approx([100.0])
    assert pair_errors([0.0, 10e-9], [9.9e-9], 10e-9) * 1e12 == pytest.approx([-100.0])


@pytest.mark.parametrize("ppm, locked", [(50, True), (-50, True), (150, False), (-150, False)])
def test_settled_needs_the_frequency_within_100_ppm(ppm, locked):
    ref = list(np.arange(12) * 10e-9)
    assert settled(ref, [t * (1 + ppm * 1e-6) for t in ref], 3.2e9, 10e-9) == locked


@pytest.mark.parametrize("place", [2, 6, 10])
@pytest.mark.parametrize("error, locked", [(250e-12, True), (300e-12, False), (-300e-12, False)])
def test_settled_holds_every_edge_within_10_degrees(place, error, locked):
    # one edge off among ten on time, 250 ps being 9.0 degrees and 300 ps 10.8
    ref = list(np.arange(12) * 10e-9)
    fb = list(ref)
    fb[place] += error
    assert settled(ref, fb, 3.2e9, 10e-9) == locked


def test_relock_from_2p4_to_3p2_ghz():
    params = nominal_params()
    result, first = relock_time(params)
    band, _, _, _ = loop.channel(params, 32, start=first.band)
    assert result.band == band
    assert 1e-6 < result.relock_s < 10e-6
    assert result.narrow_s < result.lock_s


def test_pump_charge_follows_the_measured_table():
    params = linear_params()
    params.charge_narrow_error_s = np.array([-200e-12, -50e-12, 0.0, 50e-12, 200e-12])
    params.charge_narrow_c = np.array([-12e-15, -3.5e-15, -0.5e-15, 2.5e-15, 8.5e-15])
    params.check()
    assert loop.pump_charge(params, "narrow", 0.6, 0.0) * 1e15 == pytest.approx(-0.5)
    assert loop.pump_charge(params, "narrow", 0.6, 125e-12) * 1e15 == pytest.approx(5.5)
    assert loop.pump_charge(params, "narrow", 0.6, -125e-12) * 1e15 == pytest.approx(-7.75)
    # past the ends the last slope carries on
    assert loop.pump_charge(params, "narrow", 0.6, 400e-12) * 1e15 == pytest.approx(16.5)
    assert loop.pump_charge(params, "narrow", 0.6, -400e-12) * 1e15 == pytest.approx(-23.33333)


def sloped_pump_params():
    """Pumps whose up current falls and down current rises with VCTRL: 61 and 59 uA at 0.6 V."""
    params = linear_params(icp_narrow_up_a=[70e-6, 52e-6], icp_narrow_dn_a=[50e-6, 68e-6])
    params.charge_narrow_error_s = np.array([-200e-12, -50e-12, 0.0, 50e-12, 200e-12])
    params.charge_narrow_c = np.array([-12e-15, -3.5e-15, -0.5e-15, 2.5e-15, 8.5e-15])
    params.check()
    return params


@pytest.mark.parametrize("vctrl, up_ua, down_ua", [(0.6, 61, 59), (0.9, 52, 68), (0.3, 70, 50)])
def test_pump_charge_scales_with_the_current_at_vctrl(vctrl, up_ua, down_ua):
    params = sloped_pump_params()
    assert loop.pump_charge(params, "narrow", vctrl, 125e-12) * 1e15 == pytest.approx(5.5 * up_ua / 61)
    assert loop.pump_charge(params, "narrow", vctrl, -125e-12) * 1e15 == pytest.approx(-7.75 * down_ua / 59)


def test_pump_charge_without_a_table_at_a_sloped_pump():
    params = sloped_pump_params()
    params.charge_narrow_error_s = params.charge_narrow_c = None
    # 52 uA for 300 ps against 68 uA for the 200 ps reset
    assert loop.pump_charge(params, "narrow", 0.9, 100e-12) * 1e15 == pytest.approx(15.6 - 13.6)
    with pytest.raises(ParamsError):
        loop.pump_charge(params, "medium", 0.9, 100e-12)


def test_charge_table_must_rise():
    params = linear_params()
    params.charge_narrow_error_s = np.array([-200e-12, 0.0, 200e-12])
    params.charge_narrow_c = np.array([8e-15, 0.0, -8e-15])
    with pytest.raises(ParamsError):
        params.check()


def two_table_params():
    """Sloped pumps with narrow tables at 0.4 and 0.8 V, the second giving twice the first's charge."""
    params = sloped_pump_params()
    errors = np.array([-200e-12, -50e-12, 0.0, 50e-12, 200e-12])
    charges = np.array([-12e-15, -3.5e-15, -0.5e-15, 2.5e-15, 8.5e-15])
    params.charge_narrow_vctrl_v = np.array([0.4, 0.8])
    params.charge_narrow_error_s = np.array([errors, errors + 10e-12])
    params.charge_narrow_c = np.array([charges, 2 * charges])
    params.check()
    return params


def test_pump_charge_between_tables_at_two_vctrls():
    params = two_table_params()
    up = {v: params.pump("narrow", v)[0] for v in (0.4, 0.6, 0.8)}
    # each table alone at its own VCTRL
    assert loop.pump_charge(params, "narrow", 0.4, 125e-12) * 1e15 == pytest.approx(5.5)
    assert loop.pump_charge(params, "narrow", 0.8, 135e-12) * 1e15 == pytest.approx(11.0)
    # halfway, the mean of both tables scaled to the current there
    low = 5.5 * up[0.6] / up[0.4]
    high = 2 * (2.5 + 6.0 * 65 / 150) * up[0.6] / up[0.8]
    assert loop.pump_charge(params, "narrow", 0.6, 125e-12) * 1e15 == pytest.approx(0.5 * (low + high))
    # outside, the nearest table scaled
    assert loop.pump_charge(params, "narrow", 0.9, 135e-12) * 1e15 == pytest.approx(
        11.0 * params.pump("narrow", 0.9)[0] / up[0.8])


def test_charge_tables_need_a_row_for_each_vctrl():
    params = two_table_params()
    params.charge_narrow_vctrl_v = np.array([0.4, 0.6, 0.8])
    with pytest.raises(ParamsError):
        params.check()
    params = two_table_params()
    params.charge_narrow_vctrl_v = np.array([0.8, 0.4])
    with pytest.raises(ParamsError):
        params.check()
    params = two_table_params()
    params.charge_narrow_c = params.charge_narrow_c[:, ::-1].copy()
    with pytest.raises(ParamsError):
        params.check()


def test_two_table_params_survive_the_file(tmp_path):
    params = two_table_params()
    save_params(params, tmp_path / "p.toml")
    back = load_params(tmp_path / "p.toml")
    assert back.charge_narrow_vctrl_v * 1e3 == pytest.approx([400.0, 800.0], abs=0)
    assert back.charge_narrow_c * 1e15 == pytest.approx(params.charge_narrow_c * 1e15, abs=1e-9)


# RING SLOW PART
@pytest.mark.parametrize("share", [-0.05, 0.05])
def test_wide_step_with_slow_part_known_answer(share):
    # The same kick, with the ring's slow state u integrated by small Euler steps: the ring runs
    # (1 - s) F(VCTRL) + s F(u), and u follows VCTRL with 10 ns.
    params = linear_params(ring_slow_share=share, ring_slow_tau_s=10e-9)
    result = loop.response(params, n=32, band=1, mode="wide", vctrl=0.6, vz=0.6, phase_error_s=100e-12, cycles=3)
    c1, cz, r = params.c1_f, params.cz_f, 9e3 * 4e3 / 13e3
    kick = 340e-6 * 100e-12 / c1
    tau_f = r * c1 * cz / (c1 + cz)
    dt = 0.1e-12
    times = np.arange(0, 5e-9, dt) + 0.5 * dt
    vctrl = kick * (c1 + cz * np.exp(-times / tau_f)) / (c1 + cz)
    lagged = np.zeros_like(times)
    for k in range(1, times.size):
        lagged[k] = lagged[k - 1] + dt * (vctrl[k - 1] - lagged[k - 1]) / 10e-9
    cycles = 3.2e9 * 5e-9 + KVCO * dt * np.sum((1 - share) * vctrl + share * lagged)
    end_v = kick * (c1 + cz * math.exp(-5e-9 / tau_f)) / (c1 + cz)
    end_u = lagged[-1] + dt * (vctrl[-1] - lagged[-1]) / 10e-9
    expected_ps = 1e12 * (0.32 + 16 - cycles) / (3.2e9 + KVCO * ((1 - share) * end_v + share * end_u))
    assert result.phase_error_s[1] * 1e12 == pytest.approx(expected_ps, abs=0.02)
    unshared = loop.response(linear_params(), n=32, band=1, mode="wide", vctrl=0.6, vz=0.6, phase_error_s=100e-12,
                             cycles=3)
    assert np.sign(result.phase_error_s[1] - unshared.phase_error_s[1]) == np.sign(share)


@pytest.mark.parametrize("tau_s", [10e-9, None])
def test_lagged_control_follows_vctrl(tau_s):
    params = linear_params()
    c1, cz = params.c1_f, params.cz_f
    tau_f = 9e3 * c1 * cz / (c1 + cz)
    params = linear_params(ring_slow_share=-0.05, ring_slow_tau_s=tau_s or tau_f)
    dt = 0.05e-12
    times = np.arange(0, 20e-9, dt)
    vctrl, _ = loop.filter_path(params, "narrow", 0.7, 0.6, 0.0, times)
    lagged = np.empty_like(times)
    lagged[0] = 0.65
    for k in range(1, times.size):
        lagged[k] = lagged[k - 1] + dt * (0.5 * (vctrl[k - 1] + vctrl[k]) - lagged[k - 1]) / params.ring_slow_tau_s
    found = loop.lagged_control(params, "narrow", 0.7, 0.6, 0.65, times[-1])
    assert 1e3 * found == pytest.approx(1e3 * lagged[-1], abs=1e-3)


def test_slow_part_without_share_leaves_the_bandwidth():
    plain = loop.bandwidth(linear_params(), n=32, band=1, mode="narrow", vctrl=0.6)
    tagged = loop.bandwidth(linear_params(ring_slow_tau_s=3e-9), n=32, band=1, mode="narrow", vctrl=0.6)
    assert tagged == pytest.approx(plain, rel=1e-9)
    shared = loop.bandwidth(linear_params(ring_slow_share=0.2), n=32, band=1, mode="narrow", vctrl=0.6)
    assert shared[0] != pytest.approx(plain[0], rel=1e-3)


@pytest.mark.parametrize("share, tau_s", [(0.6, 10e-9), (float("nan"), 10e-9), (0.05, 0.0), (0.05, -1e-9)])
def test_slow_part_out_of_range_is_refused(share, tau_s):
    with pytest.raises(ParamsError):
        linear_params(ring_slow_share=share, ring_slow_tau_s=tau_s)
