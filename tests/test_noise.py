import math
from pathlib import Path

import numpy as np
import pytest

from model import noise

PERIOD = 312.5e-12


def sine_run(shifts, kick_times, stop=30e-9, step=0.5e-12):
    """A 3.2 GHz sine whose phase advances by shifts[j] radians at kick_times[j]."""
    time_s = np.arange(0, stop, step)
    phase = 2 * math.pi * time_s / PERIOD
    for shift, kick in zip(shifts, kick_times):
        phase = phase + shift * (time_s >= kick)
    return time_s, np.sin(phase)


# CROSSINGS

def test_crossings_find_rising_and_falling_edges_apart():
    time_s = np.arange(0, 2e-9, 0.1e-12)
    signal = np.sin(2 * math.pi * time_s / PERIOD - 0.3)
    rising = noise.crossings(time_s, signal, "rising")
    falling = noise.crossings(time_s, signal, "falling")
    first_rise = 0.3 / (2 * math.pi) * PERIOD
    assert rising[0] * 1e12 == pytest.approx(first_rise * 1e12, abs=0.01)
    assert falling[0] * 1e12 == pytest.approx((first_rise + PERIOD / 2) * 1e12, abs=0.01)
    assert noise.period_of(rising) * 1e12 == pytest.approx(312.5, rel=1e-6)
    assert noise.period_of(noise.crossings(time_s, signal), every=2) * 1e12 == pytest.approx(312.5, rel=1e-6)


def test_crossings_refuse_bad_waveforms():
    with pytest.raises(noise.NoiseError):
        noise.crossings([0, 1, 1, 2], [-1, 1, -1, 1])
    with pytest.raises(noise.NoiseError):
        noise.crossings([0, 1, 2], [0, float("nan"), 1])
    with pytest.raises(noise.NoiseError):
        noise.crossings([0, 1], [0, 1])


# IMPULSE SENSITIVITY

def test_phase_steps_recover_known_shifts_with_sign():
    kicks = np.array([3e-9, 5e-9, 7e-9, 9e-9])
    shifts = np.array([0.02, -0.01, 0.04, -0.002])
    time_s, ref = sine_run([], [])
    _, kicked = sine_run(shifts, kicks)
    steps = noise.phase_steps(noise.crossings(time_s, ref, "rising"), noise.crossings(time_s, kicked, "rising"),
                              kicks, PERIOD)
    assert steps == pytest.approx(shifts, rel=1e-3, abs=1e-6)


def test_phase_steps_refuse_lost_step_and_crowded_kicks():
    time_s, ref = sine_run([], [])
    _, kicked = sine_run([2.5], [5e-9])
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(noise.crossings(time_s, ref, "rising"), noise.crossings(time_s, kicked, "rising"),
                          [5e-9], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(noise.crossings(time_s, ref), noise.crossings(time_s, ref), [5e-9, 5.5e-9], PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(noise.crossings(time_s, ref)[:3], noise.crossings(time_s, ref)[:3], [5e-9], PERIOD)


def test_kick_phases_follow_each_node():
    rises = np.arange(0, 5e-9, PERIOD)
    late = rises + 0.25 * PERIOD
    phases = noise.kick_phases([2 * PERIOD + 0.1 * PERIOD, 2 * PERIOD + 0.1 * PERIOD], [rises, late])
    assert phases == pytest.approx([0.1, 0.85])


def test_fit_isf_recovers_a_known_function():
    phases = (np.arange(30) * 0.618034) % 1
    values = 1e12 * (0.1 + np.sin(2 * math.pi * phases) - 0.3 * np.cos(4 * math.pi * phases))
    coefficients = noise.fit_isf(phases, values)
    assert coefficients[0] == pytest.approx(1e11, rel=1e-6)
    assert noise.eval_isf(coefficients, [0.25])[0] == pytest.approx(1e12 * (0.1 + 1 + 0.3), rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.fit_isf(phases[:10], values[:10])


def ring_levels(p, n, d, slow=0.0, count=2):
    white = {stage: {"p": np.full(16, p), "n": np.full(16, n), "d": np.full(16, d)} for stage in range(3)}
    flicker = {stage: {"p": np.full((16, count), slow), "n": np.full((16, count), slow)} for stage in range(3)}
    return white, flicker


def test_ring_noise_of_independent_nodes():
    grid = np.array([1e6, 4e6])
    points = np.arange(16) / 16
    white, flicker = ring_levels(4e-22, 4e-22, 8e-22)
    level = noise.ring_phase_noise(grid, np.array([2e12, 0, 0]), {n: 0.0 for n in noise.RING_NODES}, points,
                                   white, flicker)
    assert level == pytest.approx(3 * 2 * 4e24 * 4e-22 / (2 * (2 * math.pi * grid) ** 2), rel=1e-9, abs=0)


@pytest.mark.parametrize("d, weight", [(0.0, 0.0), (8e-22, 1.0), (16e-22, 2.0)])
def test_ring_noise_weighs_the_correlation_of_p_and_n(d, weight):
    # g_n = -g_p, so a current common to both sides cancels and one of opposite sign doubles
    grid = np.array([1e6])
    points = np.arange(16) / 16
    offsets = {p: 0.0 for p, _ in noise.STAGES} | {n: 0.5 for _, n in noise.STAGES}
    white, flicker = ring_levels(4e-22, 4e-22, d, count=1)
    level = noise.ring_phase_noise(grid, np.array([0, 0, 2e12]), offsets, points, white, flicker)
    assert level == pytest.approx(weight * 3 * 4e24 * 4e-22 / (2 * (2 * math.pi * grid) ** 2), rel=1e-9, abs=1e-20)


def test_ring_flicker_counts_only_the_cycle_average():
    grid = np.array([1e4, 1e5])
    points = np.arange(16) / 16
    offsets = {p: 0.0 for p, _ in noise.STAGES} | {n: 0.5 for _, n in noise.STAGES}
    white, flicker = ring_levels(0.0, 0.0, 0.0, slow=1e-18)
    sine = noise.ring_phase_noise(grid, np.array([0, 0, 2e12]), offsets, points, white, flicker)
    assert sine == pytest.approx([0, 0], abs=1e-20)
    level = noise.ring_phase_noise(grid, np.array([1e11, 0, 2e12]), offsets, points, white, flicker)
    assert level == pytest.approx(3 * 2 * 1e22 * 1e-18 / (2 * (2 * math.pi * grid) ** 2), rel=1e-9, abs=0)


# SPECTRA

def test_flat_phase_noise_integrates_to_a_known_jitter():
    grid = np.geomspace(1e3, 1e8, 50)
    jitter_ps = noise.integrated_jitter_s(grid, np.full(50, -120.0), 3.2e9) * 1e12
    assert jitter_ps == pytest.approx(1e12 * math.sqrt(2e-12 * (40e6 - 10e3)) / (2 * math.pi * 3.2e9), rel=1e-3)
    assert jitter_ps == pytest.approx(0.4449, abs=0.0005)


def test_falling_phase_noise_integrates_to_a_known_jitter():
    grid = np.geomspace(1e3, 1e8, 400)
    level = 1e-2 / grid ** 2
    jitter_ps = noise.integrated_jitter_s(grid, noise.to_dbc(level), 3.2e9) * 1e12
    assert jitter_ps == pytest.approx(1e12 * math.sqrt(2e-2 * (1 / 10e3 - 1 / 40e6)) / (2 * math.pi * 3.2e9), rel=2e-3)


def test_noise_outside_the_band_is_left_out():
    # -40 dBc/Hz below 10 kHz and -60 dBc/Hz above 40 MHz must not count
    grid = np.array([1e3, 9.99e3, 10e3, 40e6, 40.01e6, 1e8])
    level = np.array([-40.0, -40.0, -120.0, -120.0, -60.0, -60.0])
    assert noise.integrated_jitter_s(grid, level, 3.2e9) * 1e12 == pytest.approx(0.4449, abs=0.0005)


def test_integration_refuses_short_or_garbled_spectra():
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(np.geomspace(1e5, 1e8, 10), np.full(10, -100.0), 3.2e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(np.geomspace(1e3, 1e8, 10), np.full(9, -100.0), 3.2e9)
    garbled = np.full(10, -100.0)
    garbled[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(np.geomspace(1e3, 1e8, 10), garbled, 3.2e9)


def test_modulation_and_edge_densities():
    assert noise.fm_phase_noise(1e6, 40e6, 1e-16) == pytest.approx(1600e12 * 1e-16 / 2e12, rel=1e-9, abs=0)
    assert noise.edge_jitter_density(1e-12, 100e6) == pytest.approx(2 * (2 * math.pi * 1e8) ** 2 * 1e-24 / 1e8,
                                                                    rel=1e-9, abs=0)
    assert noise.gated_density(np.array([1e-22]), 1e-22, 0.03) == pytest.approx([0.03e-22], rel=1e-9, abs=0)
    assert noise.gated_density(np.array([1e-20]), 0.0, 0.03) == pytest.approx([9e-4 * 1e-20], rel=1e-9, abs=0)


def test_fm_phase_noise_known_answer():
    # 40 MHz/V on 10 nV/rtHz gives S_phi = K^2 S_v / f^2, and L is half of it, falling 6 dB an octave
    level = noise.fm_phase_noise(np.array([1e6, 2e6]), 40e6, np.full(2, 1e-16))
    assert noise.to_dbc(level) == pytest.approx([-130.969, -136.990], abs=0.001)


def test_gated_density_known_answer():
    # 100 pA/rtHz below the corner and a 10 pA/rtHz floor, pump on 3% of the period
    gated_pa2 = noise.gated_density(np.array([1e-20, 1e-22]), 1e-22, 0.03) * 1e24
    assert gated_pa2 == pytest.approx([9.0 + 2.91, 0.09 + 2.91], abs=1e-6)


@pytest.mark.parametrize("freq, density", [(0.0, 1e-16), (-1e6, 1e-16), (np.nan, 1e-16), (1e6, -1e-16),
                                           (1e6, np.nan)])
def test_fm_phase_noise_refuses_garbled_inputs(freq, density):
    with pytest.raises(noise.NoiseError):
        noise.fm_phase_noise(np.array([freq]), 40e6, np.array([density]))


@pytest.mark.parametrize("density, white, duty", [(1e-22, 1e-22, 0.0), (1e-22, 1e-22, 1.5), (1e-22, 1e-22, -0.03),
                                                  (-1e-22, 1e-22, 0.03), (1e-22, np.nan, 0.03)])
def test_gated_density_refuses_garbled_inputs(density, white, duty):
    with pytest.raises(noise.NoiseError):
        noise.gated_density(np.array([density]), white, duty)


# FILES

def test_read_table_and_spectrum(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-11\n 1e4 1e-11\n")
    freq, density = noise.read_spectrum(path)
    assert freq == pytest.approx([1e3, 1e4])
    assert density == pytest.approx([4e-22, 1e-22], rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " frequency onoise_spectrum\n 1e3 x\n",
                                  " frequency onoise_spectrum\n 1e3 1 2\n", " frequency\n 1e3\n",
                                  " frequency onoise_spectrum\n 1e3 -1e-11\n 1e4 1e-11\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_table(tmp_path / "absent.txt", 2)


def test_echoed_values():
    assert noise.echoed("x\nring_cnode = 2.5e-13\n", "ring_cnode") * 1e15 == pytest.approx(250.0)
    with pytest.raises(noise.NoiseError):
        noise.echoed("ring_cnode = nan_garbage\n", "ring_cnode")
    with pytest.raises(noise.NoiseError):
        noise.echoed("nothing here\n", "ring_cnode")


def test_header_values():
    header = ".lib x mos_ss\n.temp 125\n.param vdd=1.14\n"
    assert noise.header_temperature(header) == 125
    assert noise.header_vdd(header) == pytest.approx(1.14)
    with pytest.raises(noise.NoiseError):
        noise.header_temperature(".param vdd=1.14\n")


def test_probe_cell_brings_out_inner_nodes():
    text = (".subckt ring VREG VSS\n+ OUTP OUTN\nR1 out1p stack 1k\nR2 out1n out2p 1k\nR3 out2n VSS 1k\n"
            "M1 e00 vshift d00 VSS sg13_lv_nmos w=1u l=0.26u\n.ends ring\n")
    probe = noise.probe_cell(text)
    assert probe.split("\n")[0].split() == [".subckt", "ring_probe", "VREG", "VSS", "OUTP", "OUTN"] + noise.PROBE_PORTS
    assert probe.rstrip().endswith(".ends ring_probe")
    assert noise.PROBE_PORTS[-2:] == ["stack", "vshift"]
    with pytest.raises(noise.NoiseError):
        noise.probe_cell(text.replace("stack", "stacked"))
    with pytest.raises(noise.NoiseError):
        noise.probe_cell(text.replace(" vshift ", " vctrl "))
    with pytest.raises(noise.NoiseError):
        noise.probe_cell(text.replace(".subckt ring", ".subckt rings"))


# GATE JITTER

def gate_files(tmp_path, slopes):
    (tmp_path / "gate_noise.txt").write_text(" frequency onoise_spectrum\n 1e8 2e-11\n 1e9 2e-11\n 1e10 2e-11\n")
    time_s = np.arange(0, 2e-9, 1e-12)
    voltage = np.full(time_s.size, 0.0)
    first, second = slopes
    voltage = np.where(time_s < 0.5e-9, 0.0, np.minimum((time_s - 0.5e-9) * first, 1.2))
    fall = np.maximum(1.2 - (time_s - 1.2e-9) * second, 0.0)
    voltage = np.where(time_s < 1.2e-9, voltage, fall)
    rows = "\n".join(f" {t:.6e} {v:.6e}" for t, v in zip(time_s, voltage))
    (tmp_path / "gate_edge.txt").write_text(" time v(b)\n" + rows + "\n")
    return "gate_cnode = 5e-15\n"


@pytest.mark.parametrize("slopes", [(1e10, 2e10), (2e10, 1e10)])
def test_gate_jitter_takes_the_slower_edge(tmp_path, slopes):
    log = gate_files(tmp_path, slopes)
    sigma, details = noise.gate_jitter_s(tmp_path, log, 1.2)
    assert details["gate_slew_v_per_s"] == pytest.approx(1e10, rel=1e-6)
    transition = 0.8 * 1.2 / 1e10
    assert sigma * 1e12 == pytest.approx(1e12 * math.sqrt(4e-22 / 2 * transition) / (5e-15 * 1e10), rel=1e-6)
    assert sigma * 1e12 == pytest.approx(2.771, abs=0.001)


# WHOLE KICK CHAIN

OFFSETS = {"ring_p": 0.0, "ring_n": 0.5, "out1p": 1 / 6, "out1n": 2 / 3, "out2p": 1 / 3, "out2n": 5 / 6}


def known_isf(phase):
    return 8e12 * np.sin(2 * math.pi * (phase - 0.15)) + 1e12 * np.cos(4 * math.pi * phase)


def ring_tables(plan, charge, step=0.5e-12):
    """Six node voltages of a ring whose phase jumps by known_isf(own phase) x charge at each kick."""
    stop = plan[-1][1] + 8 * PERIOD
    time_s = np.arange(0, stop, step)
    phase = 2 * math.pi * time_s / PERIOD
    shift = 0.0
    for node, kick, scale in plan:
        own = (kick / PERIOD + shift / (2 * math.pi) - OFFSETS[node]) % 1.0
        step = known_isf(own) * charge * scale
        phase = phase + step * (time_s >= kick)
        shift += step
    table = {"time": time_s, "v(stack)": np.full(time_s.size, 1.3), "v(vshift)": np.full(time_s.size, 0.85)}
    for node, offset in OFFSETS.items():
        table[f"v({node})"] = 2.0 + 0.25 * np.sin(phase - 2 * math.pi * offset)
    return table


def test_kick_plan_lands_on_planned_phases():
    plan = noise.kick_plan(PERIOD, OFFSETS, 5.3 * PERIOD)
    assert len(plan) == noise.KICK_COUNT + noise.KICK_REPEATS
    times = np.array([time_s for _, time_s, _ in plan])
    assert np.all(np.diff(times) > (noise.SETTLE_CYCLES + 1) * PERIOD)
    own = np.array([((time_s - 5.3 * PERIOD) / PERIOD - OFFSETS[node]) % 1 for node, time_s, _ in plan])
    small = own[[scale == 1 for _, _, scale in plan]]
    assert np.sort(small) == pytest.approx((np.arange(24) + 0.5) / 24, abs=1e-9)


def test_isf_from_runs_recovers_a_known_sensitivity():
    plan = noise.kick_plan(PERIOD, OFFSETS, 5.3 * PERIOD)
    ref = ring_tables(plan, 0.0)
    kicked = ring_tables(plan, noise.KICK_SMALL_C)
    result = noise.isf_from_runs(ref, kicked, plan)
    phases = np.linspace(0, 1, 50, endpoint=False)
    assert noise.eval_isf(result["isf"], phases) == pytest.approx(known_isf(phases), abs=2e10)
    assert result["linearity"] < 0.02
    assert result["period_s"] * 1e12 == pytest.approx(312.5, rel=1e-3)


def test_cycle_samples_and_offsets():
    plan = noise.kick_plan(PERIOD, OFFSETS, 5.3 * PERIOD)
    samples, offsets, means, swing = noise.cycle_samples(ring_tables(plan, 0.0), np.arange(16) / 16)
    for node, offset in OFFSETS.items():
        assert offsets[node] == pytest.approx(offset, abs=1e-3)
    assert samples["ring_p"][4] == pytest.approx(2.25, abs=1e-3)
    assert means["out1n"] == pytest.approx(2.0, abs=1e-3)
    assert means["vshift"] == pytest.approx(0.85, abs=1e-6)
    assert samples["vshift"][4] == pytest.approx(0.85, abs=1e-6)
    assert swing == pytest.approx(0.5, abs=1e-3)


def test_cycle_samples_need_both_held_lines():
    plan = noise.kick_plan(PERIOD, OFFSETS, 5.3 * PERIOD)
    table = ring_tables(plan, 0.0)
    del table["v(vshift)"]
    with pytest.raises(noise.NoiseError, match="vshift"):
        noise.cycle_samples(table, [0.0])


# SMALL READERS AND RUNS

def test_split_white_separates_a_flicker_corner():
    freq = np.geomspace(1e3, 1e9, 61)
    density = 1e-22 * (1 + 1e6 / freq)
    white, excess = noise.split_white(freq, density)
    # log-log interpolation between the grid points around 200 MHz reads 1.2e-6 high
    assert white == pytest.approx(1e-22 * (1 + 1e6 / 200e6), rel=1e-5, abs=0)
    assert excess[0] == pytest.approx(1e-22 * 1e3 - 1e-22 * 1e6 / 200e6, rel=1e-3, abs=0)
    assert excess[-1] == 0.0


def test_frequency_of_a_written_waveform(tmp_path):
    time_s = np.arange(0, 3e-9, 1e-12)
    rows = "\n".join(f" {t:.6e} {math.sin(2 * math.pi * 3.1e9 * t - 0.2):.6e}" for t in time_s)
    (tmp_path / "sense_base.txt").write_text(" time d\n" + rows + "\n")
    assert noise.frequency_of(tmp_path / "sense_base.txt") == pytest.approx(3.1e9, rel=1e-5)
    (tmp_path / "sense_flat.txt").write_text(" time d\n 0 0.1\n 1e-12 0.1\n 2e-12 0.1\n")
    with pytest.raises(noise.NoiseError):
        noise.frequency_of(tmp_path / "sense_flat.txt")


def test_short_runs_fail():
    table = ring_tables([("ring_p", 1e-9, 1)], 0.0)
    short = {name: values[:1500] for name, values in table.items()}
    with pytest.raises(noise.NoiseError):
        noise.last_cycle(short)
    with pytest.raises(noise.NoiseError):
        noise.kick_phases([0.2e-9], [np.array([0.1e-9])])


def test_run_ngspice_reports_a_failed_deck(tmp_path):
    good = tmp_path / "good.cir"
    good.write_text("* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    noise.run_ngspice(good, limit_s=60)
    bad = tmp_path / "bad.cir"
    bad.write_text("* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n")
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice(bad, limit_s=60)


def test_rz_noise_at_vctrl_in_both_limits():
    thermal = 4 * noise.BOLTZMANN * 300 * 9e3
    low = noise.resistor_at_vctrl(1.0, 300, 9e3, 50e-12, 1.5e-12)
    assert low == pytest.approx(thermal * (50 / 51.5) ** 2, rel=1e-4, abs=0)
    high = noise.resistor_at_vctrl(2e9, 300, 9e3, 50e-12, 1.5e-12)
    assert high == pytest.approx(thermal / (2 * math.pi * 2e9 * 9e3 * 1.5e-12) ** 2, rel=1e-3, abs=0)


# HELD LINES

FILES = {"header": "h.spice", "netlist": "n.spice", "probe": "p.spice"}
HELD = {"stack": 1.25, "vshift": 0.85}


def control_runs(deck):
    """The sense deck's runs, as a dict of data file -> {source: dc value} set by its alter lines."""
    runs, values = {}, {}
    for line in deck.split("\n"):
        fields = line.split()
        if fields[:1] == ["alter"]:
            values[fields[1]] = float(fields[-1])
        elif fields[:1] == ["wrdata"]:
            runs[fields[1]] = dict(values)
    return runs


def test_sense_decks_step_each_held_line_alone():
    base = {"vstack": 1.25, "vvshift": 0.85, "vreg": 2.5}
    expected = {"base": {}, "stack_up": {"vstack": 1.26}, "stack_down": {"vstack": 1.24},
                "vshift_up": {"vvshift": 0.86}, "vshift_down": {"vvshift": 0.84},
                "vreg_up": {"vreg": 2.525}, "vreg_down": {"vreg": 2.475}}
    assert sorted(expected) == sorted(noise.SENSE_RUNS)
    for name, change in expected.items():
        deck = noise.sense_deck(FILES, 0.6, 3, HELD, name)
        assert "Vvshift vshift 0 0.850000" in deck
        assert "gmin" not in deck
        assert control_runs(deck) == {f"sense_{name}.txt": pytest.approx(base | change, abs=1e-9)}
    assert "option gmin=1e-11\n" in noise.sense_deck(FILES, 0.6, 3, HELD, "vshift_up", 1e-11)
    with pytest.raises(KeyError):
        noise.sense_deck(FILES, 0.6, 3, {"stack": 1.25}, "base")


def test_bias_point_and_support_decks_treat_vshift_as_a_line():
    values = {node: 2.0 for node in noise.RING_NODES} | HELD
    deck = noise.bias_point_deck(FILES, 0.6, 3, values, "bp_0")
    assert "Vh_vshift vshift 0 dc 0.850000" in deck
    assert "Vh_stack stack 0 dc 1.250000" in deck
    assert "Hs_vshift" not in deck
    support = noise.support_deck(FILES, 0.6, 3, values, 12e-3)
    assert "Vh_vshift" not in support
    assert "noise v(vshift) vnoise dec 10 1k 1g\nsetplot noise1\nwrdata support_vshift.txt onoise_spectrum" in support
    assert 'echo "support_vshift_v = $&vshift_v"' in support
    transient = noise.isf_deck("t", FILES, 0.6, 3, [], 0.0, 1e-9, "x.txt", save_all=True)
    assert "wrdata x.txt v(out1p) v(out1n) v(out2p) v(out2n) v(ring_p) v(ring_n) v(stack) v(vshift)" in transient
    for deck in (transient, deck, support):
        assert "out2p out2n stack vshift ring_probe" in deck


@pytest.mark.parametrize("up, down, gain", [(3.21e9, 3.19e9, 1e9), (3.19e9, 3.21e9, -1e9)])
def test_line_gain_known_answer_with_sign(up, down, gain):
    frequencies = {"vshift_up": up, "vshift_down": down}
    assert noise.line_gain(frequencies, "vshift", 0.01) / 1e6 == pytest.approx(gain / 1e6, abs=1e-6)


@pytest.mark.parametrize("frequencies", [{"vshift_up": 3.2e9}, {"vshift_up": 3.2e9, "vshift_down": np.nan},
                                         {"vshift_up": 3.2e9, "vshift_down": 0.0}])
def test_line_gain_refuses_missing_or_garbled_runs(frequencies):
    with pytest.raises(noise.NoiseError):
        noise.line_gain(frequencies, "vshift", 0.01)


def write_flat_spectrum(path, amplitude):
    rows = "\n".join(f" {freq:.6e} {amplitude:.6e}" for freq in np.geomspace(1e3, 1e9, 19))
    path.write_text(" frequency onoise_spectrum\n" + rows + "\n")


def test_line_levels_known_answer(tmp_path):
    # 10 nV/rtHz on vshift at 1 GHz/V gives L = 50 / f^2, 4.973 ps from 10 kHz to 40 MHz at 3.2 GHz
    write_flat_spectrum(tmp_path / "support_vshift.txt", 10e-9)
    write_flat_spectrum(tmp_path / "support_stack.txt", 5e-9)
    grid = np.geomspace(noise.F_LOW_HZ, noise.F_HIGH_HZ, 400)
    levels = noise.line_levels(tmp_path, grid, {"stack": -0.5e9, "vshift": 1e9}, np.ones_like(grid))
    assert sorted(levels) == ["VCTRL shift line", "tail bias"]
    assert levels["VCTRL shift line"] * grid ** 2 == pytest.approx(np.full(400, 50.0), rel=1e-9, abs=0)
    assert levels["tail bias"] * grid ** 2 == pytest.approx(np.full(400, 12.5 / 4), rel=1e-9, abs=0)
    jitter_ps = noise.integrated_jitter_s(grid, noise.to_dbc(levels["VCTRL shift line"]), 3.2e9) * 1e12
    assert jitter_ps == pytest.approx(1e12 * math.sqrt(100 * (1 / 10e3 - 1 / 40e6)) / (2 * math.pi * 3.2e9), rel=1e-3)
    assert jitter_ps == pytest.approx(4.973, abs=0.005)
    shaped = noise.line_levels(tmp_path, grid, {"stack": -0.5e9, "vshift": 1e9}, np.full(400, 0.25))
    assert shaped["VCTRL shift line"] * grid ** 2 == pytest.approx(np.full(400, 12.5), rel=1e-9, abs=0)


def test_line_levels_fail_without_the_vshift_spectrum_or_gain(tmp_path):
    grid = np.geomspace(noise.F_LOW_HZ, noise.F_HIGH_HZ, 10)
    write_flat_spectrum(tmp_path / "support_stack.txt", 5e-9)
    with pytest.raises(noise.NoiseError):
        noise.line_levels(tmp_path, grid, {"stack": 1e9, "vshift": 1e9}, np.ones_like(grid))
    write_flat_spectrum(tmp_path / "support_vshift.txt", 10e-9)
    with pytest.raises(noise.NoiseError):
        noise.line_levels(tmp_path, grid, {"stack": 1e9}, np.ones_like(grid))
    (tmp_path / "support_vshift.txt").write_text(" frequency onoise_spectrum\n 1e3 garbled\n")
    with pytest.raises(noise.NoiseError):
        noise.line_levels(tmp_path, grid, {"stack": 1e9, "vshift": 1e9}, np.ones_like(grid))


def test_sense_run_retries_at_larger_gmin_then_fails(tmp_path, monkeypatch):
    setup = {"files": FILES, "vctrl": 0.6, "band": 3, "held": HELD, "workdir": tmp_path}
    tried = []

    def fails_without_gmin(path):
        text = path.read_text()
        tried.append("gmin=1e-11" in text)
        if "gmin=1e-11" not in text:
            raise noise.NoiseError("operating point failed")
        return "done"

    monkeypatch.setattr(noise, "run_ngspice", fails_without_gmin)
    assert noise._sense_run(setup, "vshift_down") == "done"
    assert tried == [False, True]

    def always_fails(path):
        raise noise.NoiseError("operating point failed")

    monkeypatch.setattr(noise, "run_ngspice", always_fails)
    with pytest.raises(noise.NoiseError):
        noise._sense_run(setup, "vshift_down")


# OPERATING POINTS OF THE BIAS POINTS

def divider_raw():
    """An ngspice binary raw file of 1k over 3k, swept 0 to 1 V in steps of 0.25 V."""
    header = ("Title: * divider for a raw file\nDate: Tue Dec 22 23:37:43  2026\n"
              "Command: ngspice-45\nPlotname: DC transfer characteristic\nFlags: real\n"
              "No. Variables: 4\nNo. Points: 5\nVariables:\n\t0\tv(v-sweep)\tvoltage\n"
              "\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\n\t3\ti(v1)\tcurrent\nBinary:\n")
    sweep = np.linspace(0.0, 1.0, 5)
    points = np.column_stack([sweep, sweep, 0.75 * sweep, -250e-6 * sweep])
    return header.encode() + points.astype("<f8").tobytes()


@pytest.fixture
def divider(tmp_path):
    path = tmp_path / "divider.raw"
    path.write_bytes(divider_raw())
    return path


def test_read_raw_known_answer(divider):
    raw = noise.read_raw(divider)
    assert sorted(raw) == ["i(v1)", "v(a)", "v(b)", "v(v-sweep)"]
    assert raw["v(a)"] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0], abs=1e-12)
    assert raw["v(b)"] * 1e3 == pytest.approx(750 * raw["v(a)"], abs=1e-6)
    assert raw["i(v1)"] * 1e6 == pytest.approx(-250 * raw["v(a)"], abs=1e-6)


def test_read_raw_refuses_missing_truncated_or_text_files(tmp_path):
    data = divider_raw()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    (tmp_path / "text.raw").write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    (tmp_path / "header.raw").write_bytes(data.replace(b"No. Points: 5", b"No. Points: x"))
    for name in ("short.raw", "text.raw", "header.raw", "missing.raw"):
        with pytest.raises(noise.NoiseError):
            noise.read_raw(tmp_path / name)


def snapshot_table():
    plan = noise.kick_plan(PERIOD, OFFSETS, 5.3 * PERIOD)
    table = ring_tables(plan, 0.0)
    table["v(xring.mirror)"] = 1e9 * table["time"]
    table["v(n.xring.xpcopy.nsg13_hv_pmos#bi)"] = np.full(table["time"].size, 0.5)
    table["v(vreg)"] = np.full(table["time"].size, 2.5)
    table["i(vreg)"] = np.full(table["time"].size, -0.02)
    return table


def test_snapshot_guesses_take_every_circuit_node_at_the_phase():
    table = snapshot_table()
    start, period = noise.last_cycle(table)
    guesses = noise.snapshot_guesses(table, 0.25)
    assert sorted(guesses) == sorted(noise.RING_NODES + noise.HELD_LINES + ["xring.mirror"])
    assert guesses["ring_p"] == pytest.approx(2.25, abs=1e-4)
    assert guesses["ring_n"] == pytest.approx(1.75, abs=1e-4)
    assert guesses["xring.mirror"] == pytest.approx(1e9 * (start + 0.25 * period), abs=1e-6)
    assert noise.snapshot_guesses(table, 0.75)["ring_p"] == pytest.approx(1.75, abs=1e-4)
    del table["v(stack)"]
    with pytest.raises(noise.NoiseError, match="stack"):
        noise.snapshot_guesses(table, 0.25)


def test_bias_point_deck_starts_from_the_guesses_and_keeps_the_holds():
    values = {node: 2.0 for node in noise.RING_NODES} | HELD
    guesses = {"xring.mirror": 1.2345, "ring_p": 1.5, "stack": 1.0}
    deck = noise.bias_point_deck(FILES, 0.6, 3, values, "bp_0", guesses=guesses)
    assert ".nodeset v(xring.mirror)=1.234500" in deck
    assert deck.count(".nodeset") == 1
    assert "Vh_ring_p ring_p 0 dc 2.000000 ac 1" in deck
    assert "Vh_stack stack 0 dc 1.250000" in deck
    assert "optran 1 1 1 0 10u 0\nset strict_errorhandling\nnoise v(s_out1p)" in deck
    assert "gmin" not in deck
    assert "option gmin=1e-11\n" in noise.bias_point_deck(FILES, 0.6, 3, values, "bp_0", gmin=1e-11)


def test_bias_point_tries_gmin_then_moves_then_fails_plainly(tmp_path, monkeypatch):
    table = snapshot_table()
    setup = {"files": FILES, "vctrl": 0.6, "band": 3, "workdir": tmp_path, "points": [None] * 8}
    decks = []

    def fails_twice(path):
        decks.append(path.read_text())
        if len(decks) <= 2:
            raise noise.NoiseError("operating point failed")
        return "done"

    monkeypatch.setattr(noise, "run_ngspice", fails_twice)
    assert noise._bias_point(setup, table, table, 2) == "done"
    assert setup["points"][2] == pytest.approx(2.25 / 16, abs=0)
    assert ["option gmin=1e-11\n" in deck for deck in decks] == [False, True, False]
    assert all(".nodeset v(xring.mirror)=" in deck and "set strict_errorhandling" in deck for deck in decks)
    assert decks[0].split("* STARTING")[0] == decks[1].split("* STARTING")[0] != decks[2].split("* STARTING")[0]

    def always_fails(path):
        decks.append(path.read_text())
        raise noise.NoiseError("operating point failed")

    monkeypatch.setattr(noise, "run_ngspice", always_fails)
    setup["points"], decks[:] = [None] * 8, []
    with pytest.raises(noise.NoiseError, match="bias point 3 found no operating point"):
        noise._bias_point(setup, table, table, 3)
    assert len(decks) == len(noise.BIAS_TRIES) == 4
    assert setup["points"][3] is None


def test_probe_snapshot_keeps_every_node_over_its_last_window():
    deck = noise.isf_deck("t", FILES, 0.6, 3, [], 0.0, 6e-9, "p.txt", snapshot="p.raw")
    assert ".save" not in deck
    assert "tran 1.000e-12 6.000000e-09 4.000000e-09 1.000e-12\n" in deck
    assert "wrdata p.txt v(out1p)" in deck and "write p.raw\n" in deck
    plain = noise.isf_deck("t", FILES, 0.6, 3, [], 0.0, 6e-9, "p.txt")
    assert ".save v(out1p)" in plain and "write" not in plain.replace("wrdata", "")
