import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "logic")]

from checks import (AlignedFeedback, BenchError, BiasStartPlant, clear_gaps, expected_band,  # noqa: E402
                    expected_bands, edit_pulse, from_gray, gray_step_error, order_violations,
                    preset_leads, read_reset_count, read_results, scaled_table)
from model.params import load_params  # noqa: E402
from model.plant import Plant  # noqa: E402

NS = 1_000_000


def trace(wpfd_falls, clr_falls, end_ns=1000, wpfd_rises=()):
    """Samples every 10 ns of WPFD_RST and CLR, both high at first."""
    samples = []
    for t in range(0, end_ns + 1, 10):
        wpfd = not any(fall <= t for fall in wpfd_falls) or any(rise <= t for rise in wpfd_rises)
        clr = not any(fall <= t for fall in clr_falls)
        samples.append((t * NS, int(wpfd), int(clr)))
    return samples


# CLR AFTER WPFD_RST
def test_gap_known_answer():
    assert clear_gaps(trace([300], [380])) == [80 * NS]


def test_gap_half_as_long_is_a_violation():
    gaps = clear_gaps(trace([300], [340]))
    assert gaps == [40 * NS]
    assert order_violations(gaps) == [40 * NS]
    assert order_violations([50 * NS]) == []


def test_clear_before_release_is_caught():
    gaps = clear_gaps(trace([380], [300]))
    assert gaps == [-1]
    assert order_violations(gaps) == [-1]


def test_aborted_release_and_open_end():
    assert clear_gaps(trace([300], [], wpfd_rises=[350])) == [None]
    assert clear_gaps(trace([300], [])) == [None]
    assert order_violations([None]) == []


def test_worst_gap_found_in_both_orders():
    assert order_violations([80 * NS, 30 * NS]) == [30 * NS]
    assert order_violations([30 * NS, 80 * NS]) == [30 * NS]


def test_samples_out_of_order_fail():
    samples = trace([300], [380])
    samples[3], samples[4] = samples[4], samples[3]
    with pytest.raises(BenchError):
        clear_gaps(samples)


# BAND CHOICE
def params_with_bands(vmid_hz):
    """tt parameters whose ring bands give vmid_hz at VMID, each with the tt slope."""
    params = load_params(ROOT / "model" / "tt_params.toml")
    vmid = [float(params.ring(band)(params.vmid_v)) for band in range(params.bands)]
    return scaled_table(params, np.array(vmid_hz) / np.array(vmid))


STEP = 1.0866
LADDER = [3.075e9 * STEP ** (band - 2) for band in range(8)]


def test_tie_keeps_lower_band():
    ladder = list(LADDER)
    ladder[3] = 3.325e9  # 123 and 133 counts at N = 32, 5 either side of 128
    assert expected_band(params_with_bands(ladder), 32) == 2


def test_nearer_band_wins_either_way():
    ladder = list(LADDER)
    ladder[3] = 3.30e9  # 132 against 123
    assert expected_band(params_with_bands(ladder), 32) == 3
    ladder[2], ladder[3] = 3.10e9, 3.325e9  # 124 against 133
    assert expected_band(params_with_bands(ladder), 32) == 2


def test_band_follows_n():
    params = params_with_bands(LADDER)
    # 2.4 GHz sits nearest band 0 of this ladder (2.60 GHz, against 2.83 GHz for band 1)
    assert expected_band(params, 24) == 0
    assert expected_band(params, 32) == 2


def test_scaled_table_needs_a_factor_per_band():
    params = load_params(ROOT / "model" / "tt_params.toml")
    with pytest.raises(BenchError):
        scaled_table(params, [1.0] * 7)
    with pytest.raises(BenchError):
        scaled_table(params, [1.0] * 7 + [-1.0])
    doubled = scaled_table(params, [2.0] * 8)
    assert math.isclose(float(doubled.ring(3)(0.6)), 2 * float(params.ring(3)(0.6)))


# ALIGNED FEEDBACK
def test_aligned_edges_without_jitter():
    source = AlignedFeedback(2_142_857, 0, seed=1)
    rises, falls, fb100 = source.edges(0, 10 * NS)
    assert rises == [5 * NS, 10 * NS]
    assert falls == [5 * NS + 2_142_857]
    assert fb100 == [10 * NS]
    rises, falls, fb100 = source.edges(10 * NS, 20 * NS)
    assert rises == [15 * NS, 20 * NS]
    assert falls == [10 * NS + 2_142_857, 15 * NS + 2_142_857]
    assert fb100 == [20 * NS]


def test_jittered_edges_stay_in_bounds():
    jitter = 100_000
    source = AlignedFeedback(2_857_143, jitter, seed=3)
    rises, falls = [], []
    for k in range(64):
        r, f, _ = source.edges(k * 10 * NS, (k + 1) * 10 * NS)
        rises += r
        falls += f
    assert 127 <= len(rises) <= 129
    for rise in rises:
        nearest = round(rise / (5 * NS)) * 5 * NS
        assert abs(rise - nearest) <= jitter
    offsets = [fall - round(fall / (5 * NS)) * 5 * NS for fall in falls]
    highs = [o if o > 0 else o + 5 * NS for o in offsets]
    assert all(2_857_143 - 2 * jitter <= h <= 2_857_143 + 2 * jitter for h in highs)
    assert max(abs(rise - round(rise / (5 * NS)) * 5 * NS) for rise in rises) > jitter / 2


def test_jitter_wider_than_the_high_time_is_refused():
    with pytest.raises(BenchError):
        AlignedFeedback(150_000, 100_000, seed=1)
    with pytest.raises(BenchError):
        AlignedFeedback(5 * NS, 0, seed=1)


# RESULTS AND RESET COUNT
RESULTS = """<testsuites><testsuite name="all">
<testcase name="cold_start_n24" classname="t"/>
<testcase name="tie_searching_up" classname="t"><failure message="band 6"/></testcase>
<testcase name="vdd33_late" classname="t"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_results_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == [("cold_start_n24", True), ("tie_searching_up", False),
                                  ("vdd33_late", False)]


def test_results_missing_garbled_or_empty(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text(RESULTS[:80])
    with pytest.raises(BenchError):
        read_results(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(BenchError):
        read_results(empty)


def test_reset_count():
    assert read_reset_count("VCD info\nreset_unknowns = 0\n") == 0
    assert read_reset_count("reset_unknowns = 12\n$finish called\n") == 12


def test_reset_count_missing_twice_or_garbled():
    for text in ("", "reset_unknowns = 1\nreset_unknowns = 0\n", "reset_unknowns = x\n",
                 "reset_unknowns = -1\n"):
        with pytest.raises(BenchError):
            read_reset_count(text)


def test_bands_within_one_count_may_win():
    ladder = list(LADDER)
    ladder[2], ladder[3] = 2.997e9, 3.404e9  # 119.9 and 136.2 counts, 8.1 and 8.2 from 128
    assert expected_bands(params_with_bands(ladder), 32) == {2, 3}
    ladder[3] = 3.50e9  # 140 counts, 12 from 128
    assert expected_bands(params_with_bands(ladder), 32) == {2}
    ladder[2], ladder[3] = 2.90e9, 3.30e9  # 116 against 132
    assert expected_bands(params_with_bands(ladder), 32) == {3}


# FB200 GRAY CODE
def gray(value):
    return value ^ value >> 1


def test_gray_steps_up_one_bit():
    assert all(gray_step_error(gray(k), gray(k + 1)) is None for k in range(255))
    assert from_gray(gray(200)) == 200


def test_binary_step_is_caught():
    assert gray_step_error(1, 2) == "0x01 to 0x02 changes 2 bits"
    assert gray_step_error(gray(127), gray(128)) is None
    assert gray_step_error(127, 128) is not None


def test_gray_step_down_or_skipped_is_caught():
    assert gray_step_error(gray(6), gray(5)) == "0x05 to 0x07 counts 6 to 5"
    assert gray_step_error(gray(4), gray(6)) is not None


def test_gray_clears_only_to_zero():
    assert gray_step_error(gray(128), 0, cleared=True) is None
    assert gray_step_error(gray(128), 0) is not None
    assert gray_step_error(gray(5), gray(6), cleared=True) is not None


# PRESET BEFORE WPFD_RST
def test_preset_lead_known_answer():
    changes = [(0, "PRESET", 1), (0, "WPFD_RST", 1), (2410 * NS, "PRESET", 0),
               (2430 * NS, "WPFD_RST", 0), (4080 * NS, "PRESET", 1), (4080 * NS, "WPFD_RST", 1),
               (5440 * NS, "PRESET", 0), (5450 * NS, "WPFD_RST", 0)]
    assert preset_leads(changes) == [20 * NS, 10 * NS]


def test_preset_released_with_or_after_wpfd_rst():
    same = [(0, "PRESET", 1), (300 * NS, "PRESET", 0), (300 * NS, "WPFD_RST", 0)]
    assert preset_leads(same) == [0]
    assert preset_leads([same[0], same[2], same[1]]) == [0]
    late = [(0, "PRESET", 1), (300 * NS, "WPFD_RST", 0), (310 * NS, "PRESET", 0)]
    assert preset_leads(late) == [None]


def test_preset_changes_out_of_order_fail():
    with pytest.raises(BenchError):
        preset_leads([(300 * NS, "PRESET", 0), (200 * NS, "WPFD_RST", 0)])


# ONE FB200 PULSE MORE OR LESS
def test_pulse_added_between_fall_and_rise():
    rises, falls = [5 * NS, 10 * NS], [2_500_000, 7_500_000]
    assert edit_pulse(rises, falls, "add") == ([3 * NS, 5 * NS, 10 * NS],
                                               [2_500_000, 3_500_000, 7_500_000])


def test_pulse_dropped_with_its_own_fall():
    rises, falls = [5 * NS, 10 * NS], [2_500_000, 7_500_000]
    assert edit_pulse(rises, falls, "drop") == ([10 * NS], [2_500_000])


def test_pulse_without_room_or_unknown_edit():
    assert edit_pulse([5 * NS], [4_200_000], "add") is None
    assert edit_pulse([5 * NS], [2_500_000], "drop") is None
    with pytest.raises(BenchError):
        edit_pulse([5 * NS], [7_500_000], "double")


# PARAMETER SETS
def test_committed_parameter_sets_name_their_corner():
    for corner in ("tt", "slow", "fast"):
        path = ROOT / "model" / f"{corner}_params.toml"
        assert load_params(path).corner == corner
        assert f"model/{corner}_params.toml is this file from a {corner} run" in path.read_text()


# RING ON A STARTING BIAS LINE
HELD = {"preset": True, "wpfd_rst": True, "clr": True}
TAU_S = 800e-9


def ring_cycles_after(plant, t_s):
    plant.advance(t_s)
    return plant.cycles


def test_bias_start_known_answer():
    params = load_params(ROOT / "model" / "tt_params.toml")
    settled = ring_cycles_after(Plant(params, n=32, **HELD), TAU_S)
    starting = ring_cycles_after(BiasStartPlant(params, TAU_S, n=32, **HELD), TAU_S)
    # the settled ring runs f0 T, the starting one f0 (T - tau (1 - exp(-T / tau))), 1/e of it at T = tau
    assert math.isclose(starting, settled * math.exp(-1), rel_tol=1e-6)


def test_bias_start_counts_from_its_own_start():
    params = load_params(ROOT / "model" / "tt_params.toml")
    plant = BiasStartPlant(params, TAU_S, n=32, **HELD)
    before = ring_cycles_after(plant, TAU_S)
    window = ring_cycles_after(plant, 2 * TAU_S) - before
    settled = ring_cycles_after(Plant(params, n=32, **HELD), TAU_S)
    # over tau to 2 tau the ring runs f0 (tau - tau (exp(-1) - exp(-2)))
    assert math.isclose(window, settled * (1 - math.exp(-1) + math.exp(-2)), rel_tol=1e-6)


def test_bias_start_needs_a_time_constant():
    params = load_params(ROOT / "model" / "tt_params.toml")
    for tau in (0.0, -TAU_S):
        with pytest.raises(BenchError):
            BiasStartPlant(params, tau, n=32, **HELD)
