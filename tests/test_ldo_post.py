import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ldo_post  # noqa: E402

VDD = 1.2
US = 1e-6
NS = 1e-9

# GATE SCHEDULE OF THE DECK
# (time in us, gates that switch, new level)
SCHEDULE = [
    (0.5, ["gband"], 1), (2.0, ["gband"], 0), (3.5, ["g4"], 0), (5.5, ["gband"], 1),
    (7.0, ["gband"], 0), (8.5, ["g4", "g3"], 1), (10.5, ["gband"], 1),
    (12.0, ["g6", "g4", "g3", "gband"], 0), (15.0, ["g6", "g4", "g3", "gband"], 1),
]
START = {"g6": 1, "g4": 1, "g3": 0, "gband": 0}
STOP = 17 * US


def exponential(jump, tau):
    """VREG against its new level: jump just after the step, decaying with tau."""
    return lambda dt: jump * np.exp(-dt / tau)


def piecewise(points):
    """VREG against its new level through (ns, V) points, then flat at the last one."""
    times = [at * NS for at, _ in points]
    values = [value for _, value in points]
    return lambda dt: np.interp(dt, times, values)


def time_grid():
    coarse = np.arange(0, STOP, 10 * NS)
    fine = [np.arange(at * US - 60 * NS, at * US + 400 * NS, 0.1 * NS) for at, _, _ in SCHEDULE]
    return np.unique(np.concatenate([coarse] + fine))


def gate_waves(time):
    waves = {}
    for name, level in START.items():
        points, values = [0.0], [level * VDD]
        for at, names, new in SCHEDULE:
            if name in names:
                points += [at * US - NS, at * US + NS]
                values += [values[-1], new * VDD]
        waves[name] = np.interp(time, points + [STOP], values + [values[-1]])
    return waves


def vreg_wave(time, start_level, responses):
    """responses: {time in us: (new level, shape)}, each shape a function of the time since the step."""
    vreg = np.full_like(time, start_level)
    for at in sorted(responses):
        level, shape = responses[at]
        after = time >= at * US
        vreg[after] = level + shape(time[after] - at * US)
    return vreg


def write_run(folder, responses, start_level=2.5, pgood_spike=0.15, cut=False, gates=None):
    time = time_grid()
    waves = gate_waves(time)
    if gates:
        waves.update(gates(time))
    vreg = vreg_wave(time, start_level, responses)
    pgood = np.full_like(time, 0.01)
    pgood[np.argmin(abs(time - 13 * US))] = pgood_spike
    current = -(0.012 + 0.001 * waves["gband"] / VDD)
    columns = [vreg, waves["g6"], waves["g4"], waves["g3"], waves["gband"], pgood, current]
    data = np.column_stack([part for column in columns for part in (time, column)])
    path = folder / "ldo_step_wave.txt"
    np.savetxt(path, data, fmt="%.12e")
    if cut:
        text = path.read_text()
        path.write_text(text[: len(text) - 20])


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    ldo_post.main()
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def recovery_ns(jump, tau_ns, level, tolerance=0.01):
    return max(0.0, tau_ns * math.log(abs(jump) / (tolerance * level)))


BAND = 0.002  # band steps recover into 0.2% of VREG, large steps into 1%


# LEVELS AND STEPS OF THE KNOWN CASE
# Band dips of 20, 40 and 32 mV (the last one rings), band rises of 35 and 15 mV, a 0.2 V
# peak on the step down and a 0.25 V dip on the step up. Every level differs from the one
# before, so a figure taken from the wrong level is off.
LEVELS = {0.5: 2.499, 2.0: 2.500, 3.5: 2.501, 5.5: 2.500, 7.0: 2.501, 8.5: 2.499, 10.5: 2.498,
          12.0: 2.503, 15.0: 2.497}
RING = [(0, -0.031), (10, 0.012), (20, -0.006), (30, 0.003), (40, 0.0)]


def known_case(first_dip=0.020, second_dip=0.040, second_tau=20, rise_tau=40):
    def level_before(at):
        earlier = [key for key in LEVELS if key < at]
        return LEVELS[max(earlier)] if earlier else 2.5

    responses = {}
    for at, new in LEVELS.items():
        before = level_before(at)
        if at == 0.5:
            shape = exponential(before - first_dip - new, 10 * NS)
        elif at == 5.5:
            shape = exponential(before - second_dip - new, second_tau * NS)
        elif at == 10.5:
            shape = piecewise(RING)
        elif at == 2.0:
            shape = exponential(before + 0.035 - new, rise_tau * NS)
        elif at == 7.0:
            shape = exponential(before + 0.015 - new, 5 * NS)
        elif at == 12.0:
            shape = exponential(before + 0.2 - new, 50 * NS)
        elif at == 15.0:
            shape = exponential(before - 0.25 - new, 80 * NS)
        else:
            shape = exponential(before - new, 5 * NS)
        responses[at] = (new, shape)
    return responses


def test_known_excursions_recoveries_and_ring(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, known_case())
    found = figures(tmp_path, monkeypatch, capsys)
    ring_dip = LEVELS[8.5] - (LEVELS[10.5] + RING[0][1])
    assert found["band_dip_mv"] == pytest.approx(40, rel=2e-3)
    assert found["band_rise_mv"] == pytest.approx(35, rel=2e-3)
    assert ring_dip < 0.040
    rise_recovery = recovery_ns(LEVELS[0.5] + 0.035 - LEVELS[2.0], 40, LEVELS[2.0], BAND)
    assert rise_recovery == pytest.approx(76.7, abs=0.1)
    assert found["band_recovery_ns"] == pytest.approx(rise_recovery, abs=0.05)
    assert found["band_ring_pct"] == pytest.approx(100 * (0.012 + 0.006) / (0.012 + 0.031), rel=2e-3)
    assert found["step_down_peak_v"] == pytest.approx(LEVELS[10.5] + 0.2, abs=1e-3)
    assert found["step_up_min_v"] == pytest.approx(LEVELS[12.0] - 0.25, abs=1e-3)
    assert found["step_down_recovery_ns"] == pytest.approx(
        recovery_ns(LEVELS[10.5] + 0.2 - LEVELS[12.0], 50, LEVELS[12.0]), rel=2e-3)
    assert found["step_up_recovery_ns"] == pytest.approx(
        recovery_ns(LEVELS[12.0] - 0.25 - LEVELS[15.0], 80, LEVELS[15.0]), rel=2e-3)
    assert found["pgood_n_step_max_v"] == pytest.approx(0.15)


@pytest.mark.parametrize("dips", [(0.020, 0.040), (0.040, 0.020)])
def test_worst_band_dip_in_either_order(tmp_path, monkeypatch, capsys, dips):
    write_run(tmp_path, known_case(first_dip=dips[0], second_dip=dips[1]))
    found = figures(tmp_path, monkeypatch, capsys)
    assert found["band_dip_mv"] == pytest.approx(40, rel=2e-3)


@pytest.mark.parametrize("second_tau, rise_tau", [(20, 40), (60, 10)])
def test_worst_band_recovery_from_up_or_down_steps(tmp_path, monkeypatch, capsys, second_tau,
                                                   rise_tau):
    write_run(tmp_path, known_case(second_tau=second_tau, rise_tau=rise_tau))
    found = figures(tmp_path, monkeypatch, capsys)
    up = recovery_ns(LEVELS[3.5] - 0.040 - LEVELS[5.5], second_tau, LEVELS[5.5], BAND)
    down = recovery_ns(LEVELS[0.5] + 0.035 - LEVELS[2.0], rise_tau, LEVELS[2.0], BAND)
    assert up != pytest.approx(down, abs=1)
    assert found["band_recovery_ns"] == pytest.approx(max(up, down), abs=0.05)


@pytest.mark.parametrize("dip_mv", [12, 8])
def test_band_step_inside_one_percent_still_takes_time(tmp_path, monkeypatch, capsys, dip_mv):
    # every band step stays well inside 1% of VREG, the largest (at 5.5 us) decays with 30 ns
    responses = known_case(first_dip=0.004, second_dip=dip_mv * 1e-3, second_tau=30)
    responses[2.0] = (LEVELS[2.0], exponential(0.004, 40 * NS))
    responses[10.5] = (LEVELS[10.5], exponential(-0.004, 10 * NS))
    write_run(tmp_path, responses)
    found = figures(tmp_path, monkeypatch, capsys)
    expected = recovery_ns(LEVELS[3.5] - dip_mv * 1e-3 - LEVELS[5.5], 30, LEVELS[5.5], BAND)
    assert expected > 5
    assert found["band_recovery_ns"] == pytest.approx(expected, abs=0.05)


def ringing(first, second, third):
    """VREG against its new level: a first swing, a rebound and a second swing, 10 ns apart."""
    return piecewise([(0, first), (10, second), (20, third), (30, 0.0)])


@pytest.mark.parametrize("up_ring, down_ring", [(True, False), (False, True), (True, True)])
def test_ring_on_band_steps_either_way(tmp_path, monkeypatch, capsys, up_ring, down_ring):
    # a band step up at 5.5 us that rings by 30% and one down at 7 us by 60%, each alone or both
    responses = known_case()
    responses[10.5] = (LEVELS[10.5], exponential(-0.031, 10 * NS))
    if up_ring:
        responses[5.5] = (LEVELS[5.5], ringing(-0.030, 0.010, -0.002))
    if down_ring:
        responses[7.0] = (LEVELS[7.0], ringing(0.020, -0.010, 0.008))
    write_run(tmp_path, responses)
    found = figures(tmp_path, monkeypatch, capsys)
    expected = 100 * max((0.012 / 0.040) if up_ring else 0, (0.018 / 0.030) if down_ring else 0)
    assert found["band_ring_pct"] == pytest.approx(expected, abs=0.1)


def test_band_step_that_still_drifts_fails(tmp_path, monkeypatch, capsys):
    # 0.65 mV of drift late in a band step is within a tenth of a 1% band but not of 0.2%
    responses = known_case()
    responses[5.5] = (LEVELS[5.5], lambda dt: exponential(-0.040, 20 * NS)(dt) + 0.004 * dt / (1.5 * US))
    write_run(tmp_path, responses)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="drifts"):
        ldo_post.main()


def test_garbled_wave_file_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, known_case())
    path = tmp_path / "ldo_step_wave.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        ldo_post.main()
    assert " = " not in capsys.readouterr().out


def test_no_ring_without_a_rebound(tmp_path, monkeypatch, capsys):
    responses = known_case()
    responses[10.5] = (LEVELS[10.5], exponential(-0.031, 10 * NS))
    write_run(tmp_path, responses)
    assert figures(tmp_path, monkeypatch, capsys)["band_ring_pct"] == 0


def test_refuses_a_missing_cut_or_unsettled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        ldo_post.main()

    write_run(tmp_path, known_case(), cut=True)
    with pytest.raises(ValueError):
        ldo_post.main()

    responses = known_case()
    responses[15.0] = (LEVELS[15.0], exponential(-0.25, 2 * US))
    write_run(tmp_path, responses)
    with pytest.raises(ValueError, match="settled|drifts"):
        ldo_post.main()

    write_run(tmp_path, known_case(), gates=lambda time: {"gband": np.zeros_like(time)})
    with pytest.raises(ValueError, match="band"):
        ldo_post.main()

    def second_step(time):
        hold = np.interp(time, [0, 16 * US - NS, 16 * US + NS, 16.5 * US - NS, 16.5 * US + NS, STOP],
                         [1, 1, 0, 0, 1, 1])
        return {name: wave * hold for name, wave in gate_waves(time).items()}

    write_run(tmp_path, known_case(), gates=second_step)
    with pytest.raises(ValueError, match="exactly one"):
        ldo_post.main()
    assert " = " not in capsys.readouterr().out
