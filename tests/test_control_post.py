import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import control_post  # noqa: E402

VDD = 1.2
STEP = 1e-12


def timeline(stop):
    return np.arange(0, stop, STEP)


def pulse(time, rise, fall, edge=20e-12):
    """A trapezoid from 0 to VDD whose half-level crossings are at rise and fall."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def step(time, at, rising=True, edge=20e-12):
    level = np.clip((time - at) / edge + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def waves_of(time, **nodes):
    found = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    found.update({f"v({name})": values for name, values in nodes.items()})
    return found


# PFD

def pfd_waves(up_width, dn_width, lead_width):
    time = timeline(40e-9)
    return waves_of(time, up0=pulse(time, 22e-9, 22e-9 + up_width), dn0=pulse(time, 22e-9, 22e-9 + dn_width),
                    up1=pulse(time, 22e-9, 22e-9 + lead_width))


def test_pfd_reset_pulse_and_lead():
    figures = control_post.pfd_figures(pfd_waves(200e-12, 180e-12, 1.2e-9))
    assert figures["pfd_reset_ps"] == pytest.approx(200, abs=1)
    assert figures["pfd_up_1ns_ns"] == pytest.approx(1.2, abs=0.002)


@pytest.mark.parametrize("up_width, dn_width", [(200e-12, 260e-12), (260e-12, 200e-12)])
def test_pfd_takes_the_wider_of_up_and_dn(up_width, dn_width):
    assert control_post.pfd_figures(pfd_waves(up_width, dn_width, 1.2e-9))["pfd_reset_ps"] == pytest.approx(260, abs=1)


def test_pfd_skips_pulses_before_settling():
    waves = pfd_waves(200e-12, 200e-12, 1.2e-9)
    time = waves["time"]
    waves["v(up0)"] = waves["v(up0)"] + pulse(time, 5e-9, 8e-9)
    assert control_post.pfd_figures(waves)["pfd_reset_ps"] == pytest.approx(200, abs=1)


def test_pfd_pulse_that_never_ends_fails():
    waves = pfd_waves(200e-12, 200e-12, 1.2e-9)
    waves["v(up0)"] = step(waves["time"], 22e-9)
    with pytest.raises(control_post.BadWave):
        control_post.pfd_figures(waves)


def test_missing_node_fails():
    waves = pfd_waves(200e-12, 200e-12, 1.2e-9)
    del waves["v(dn0)"]
    with pytest.raises(control_post.BadWave):
        control_post.pfd_figures(waves)


def test_supply_that_is_no_rail_fails():
    waves = pfd_waves(200e-12, 200e-12, 1.2e-9)
    waves["v(vdd)"] = waves["v(vdd)"] * 0
    with pytest.raises(control_post.BadWave):
        control_post.pfd_figures(waves)


# LSI

def bump(time, at, height, width=20e-9):
    return height * np.exp(-((time - at) / width) ** 2)


def lsi_free_waves(rise_0, rise_60, stray, stop=0.64e-6):
    time = np.linspace(0, stop, round(stop / STEP) + 1)
    edge = 50e-12
    return waves_of(time, clr=step(time, 30e-9, rising=False, edge=edge), s0=step(time, rise_0, edge=edge),
                    s60=step(time, rise_60, edge=edge), s1n=bump(time, 0.3e-6, stray))


def lsi_held_waves(held=0.05, after=0.1, wpfd_fall=0.6035e-6, clr_fall=0.6535e-6, stop=1.26e-6):
    time = np.linspace(0, stop, round(stop / STEP) + 1)
    edge = 50e-12
    s_held = bump(time, 0.3e-6, held) + bump(time, clr_fall + 0.3e-6, after) + bump(time, clr_fall + 0.65e-6, 1.0)
    return waves_of(time, wpfd_rst=step(time, wpfd_fall, rising=False, edge=edge),
                    clr_held=step(time, clr_fall, rising=False, edge=edge), s_held=s_held)


def test_lsi_delays_from_clear():
    figures = control_post.lsi_figures(lsi_free_waves(0.43e-6, 0.48e-6, 0.1), held=False)
    assert figures["lsi_delay_0ps_us"] == pytest.approx(0.40, abs=1e-3)
    assert figures["lsi_delay_60ps_us"] == pytest.approx(0.45, abs=1e-3)
    assert figures["s_with_1ns_error_v"] == pytest.approx(0.1, abs=1e-3)
    assert set(figures) == {"lsi_delay_0ps_us", "lsi_delay_60ps_us", "s_with_1ns_error_v"}


def test_lsi_indicator_that_never_switches_fails():
    waves = lsi_free_waves(0.43e-6, 0.48e-6, 0.1)
    waves["v(s60)"] = np.zeros_like(waves["time"])
    with pytest.raises(control_post.BadWave):
        control_post.lsi_figures(waves, held=False)


def test_lsi_s_before_clear_is_not_counted():
    waves = lsi_free_waves(0.43e-6, 0.48e-6, 0.1)
    waves["v(s1n)"] = waves["v(s1n)"] + pulse(waves["time"], 5e-9, 10e-9)
    assert control_post.lsi_figures(waves, held=False)["s_with_1ns_error_v"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("held, after", [(0.05, 0.2), (0.2, 0.05)])
def test_lsi_held_case_counts_only_after_clear(held, after):
    figures = control_post.lsi_figures(lsi_held_waves(held, after), held=True)
    assert figures == {"s_after_release_v": pytest.approx(after, abs=1e-3)}


def test_lsi_held_case_window_edges():
    waves = lsi_held_waves()
    time = waves["time"]
    # S in the 50 ns between the two releases is under CLR, and S that rises just after the 0.6 us
    # window belongs to no figure
    waves["v(s_held)"] = waves["v(s_held)"] + bump(time, 0.63e-6, 0.7, 5e-9) + bump(time, 1.2635e-6, 0.9, 2e-9)
    assert control_post.lsi_figures(waves, held=True)["s_after_release_v"] == pytest.approx(0.1, abs=1e-3)


def test_lsi_clear_released_during_the_hold_shows():
    # CLR falls at 30 ns while WPFD_RST holds the PFD, and S rises 0.48 us later, inside the hold
    waves = lsi_held_waves(clr_fall=30e-9)
    waves["v(s_held)"] = step(waves["time"], 0.51e-6)
    assert control_post.lsi_figures(waves, held=True)["s_after_release_v"] == pytest.approx(VDD, abs=1e-3)


def test_lsi_hold_shorter_than_the_longest_delay_fails():
    with pytest.raises(control_post.BadWave, match="holds the PFD"):
        control_post.lsi_figures(lsi_held_waves(wpfd_fall=0.55e-6, clr_fall=0.6e-6), held=True)


def test_lsi_run_that_ends_inside_the_window_fails():
    with pytest.raises(control_post.BadWave, match="run ends"):
        control_post.lsi_figures(lsi_held_waves(stop=1.2e-6), held=True)


@pytest.mark.parametrize("node", ["s_held", "clr_held", "wpfd_rst"])
def test_lsi_missing_held_node_fails(node):
    waves = lsi_held_waves()
    del waves[f"v({node})"]
    with pytest.raises(control_post.BadWave):
        control_post.lsi_figures(waves, held=True)


def test_lsi_free_run_read_as_held_fails():
    with pytest.raises(control_post.BadWave):
        control_post.lsi_figures(lsi_free_waves(0.43e-6, 0.48e-6, 0.1), held=True)


@pytest.mark.parametrize("held, expected", [("0", "lsi_delay_0ps_us"), ("1", "s_after_release_v")])
def test_lsi_run_follows_signoff_held(monkeypatch, held, expected):
    monkeypatch.setenv("SIGNOFF_HELD", held)
    waves = lsi_free_waves(0.43e-6, 0.48e-6, 0.1) if held == "0" else lsi_held_waves()
    assert expected in control_post.lsi_run(waves)


@pytest.mark.parametrize("held", [None, "", "2", "yes"])
def test_lsi_run_without_a_held_value_fails(monkeypatch, held):
    if held is None:
        monkeypatch.delenv("SIGNOFF_HELD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_HELD", held)
    with pytest.raises(control_post.BadWave, match="SIGNOFF_HELD"):
        control_post.lsi_run(lsi_free_waves(0.43e-6, 0.48e-6, 0.1))


# HANDOVER

RELEASE = {"": 40e-9, "_fn": 45e-9, "_fw": 47e-9}
WIDE_AT = 95e-9


def handover_waves(widths, force_n=(0.2e-9,) * 4, force_w=(0.2e-9,) * 4, wide=(1e-9,) * 8):
    """Three groups of four narrow PFDs, released 2.5 ns apart. FORCE_N rises and FORCE_W falls
    10 ns before each release of their groups, and FORCE_W rises on the first eight at 95 ns."""
    time = timeline(110e-9)
    nodes = {"clr": step(time, 10e-9, rising=False), "fwa": step(time, WIDE_AT)}
    for group, group_widths in (("", widths), ("_fn", force_n), ("_fw", force_w)):
        for index, width in enumerate(group_widths):
            release = RELEASE[group] + 2.5e-9 * index
            narrow = step(time, release)
            if group != "_fw":
                narrow = narrow - VDD + step(time, WIDE_AT + wide[index + (4 if group else 0)], rising=False)
            else:
                nodes[f"fw{index}"] = step(time, release - 10e-9, rising=False)
            if group == "_fn":
                nodes[f"fn{index}"] = step(time, release - 10e-9)
            nodes[f"narrow{group}{index}"] = narrow
            nodes[f"fbrst{group}{index}"] = VDD - narrow
            stale = pulse(time, 15e-9, 25e-9)  # a held UP before the release must be ignored
            nodes[f"upn{group}{index}"] = (stale + pulse(time, release + 2.5e-9, release + 2.5e-9 + width)
                                           + pulse(time, release + 12.5e-9, release + 12.7e-9))
    return waves_of(time, **nodes)


def test_handover_figures_of_each_group():
    figures = control_post.handover_figures(handover_waves([0.3e-9] * 4, [0.4e-9] * 4, [0.45e-9] * 4,
                                                           [1e-9] * 4 + [1.5e-9] * 4))
    assert figures["up_first_ns"] == pytest.approx(0.3, abs=0.002)
    assert figures["up_first_force_n_ns"] == pytest.approx(0.4, abs=0.002)
    assert figures["up_first_force_w_ns"] == pytest.approx(0.45, abs=0.002)
    assert figures["force_w_wide_ns"] == pytest.approx(1.5, abs=0.002)


@pytest.mark.parametrize("order", list(itertools.permutations([0.2e-9, 0.25e-9, 0.3e-9, 2e-9]))[::5])
def test_handover_takes_the_widest_first_up(order):
    figures = control_post.handover_figures(handover_waves(order, order[::-1], order[1:] + order[:1]))
    assert figures["up_first_ns"] == pytest.approx(2.0, abs=0.002)
    assert figures["up_first_force_n_ns"] == pytest.approx(2.0, abs=0.002)
    assert figures["up_first_force_w_ns"] == pytest.approx(2.0, abs=0.002)


@pytest.mark.parametrize("slow", [0, 7])
def test_handover_takes_the_slowest_fall_of_narrow(slow):
    wide = [0.8e-9] * 8
    wide[slow] = 3e-9
    assert control_post.handover_figures(handover_waves([0.2e-9] * 4, wide=wide))["force_w_wide_ns"] == pytest.approx(3.0, abs=0.002)


def test_handover_counts_an_up_still_high_at_release():
    waves = handover_waves([0.2e-9] * 4)
    time = waves["time"]
    waves["v(upn1)"] = pulse(time, 30e-9, 42.5e-9 + 3e-9)  # release of instance 1 at 42.5 ns
    waves["v(upn_fw2)"] = pulse(time, 45e-9, 52e-9 + 1e-9)  # release of fw2 at 52 ns
    figures = control_post.handover_figures(waves)
    assert figures["up_first_ns"] == pytest.approx(3.0, abs=0.002)
    assert figures["up_first_force_w_ns"] == pytest.approx(1.0, abs=0.002)


def test_handover_without_release_fails():
    waves = handover_waves([0.2e-9] * 4)
    waves["v(fbrst2)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(control_post.BadWave):
        control_post.handover_figures(waves)


@pytest.mark.parametrize("group", ["_fn", "_fw"])
def test_handover_narrow_before_its_override_fails(group):
    waves = handover_waves([0.2e-9] * 4)
    time = waves["time"]
    waves[f"v(fbrst{group}1)"] = step(time, 30e-9, rising=False)
    with pytest.raises(control_post.BadWave, match="before its override"):
        control_post.handover_figures(waves)


def test_handover_override_that_never_comes_fails():
    waves = handover_waves([0.2e-9] * 4)
    waves["v(fn3)"] = np.zeros_like(waves["time"])
    with pytest.raises(control_post.BadWave):
        control_post.handover_figures(waves)


def test_handover_narrow_that_stays_on_fails():
    waves = handover_waves([0.2e-9] * 4)
    waves["v(narrow_fn0)"] = step(waves["time"], 45e-9)
    with pytest.raises(control_post.BadWave):
        control_post.handover_figures(waves)


def test_handover_not_narrow_when_forced_wide_fails():
    waves = handover_waves([0.2e-9] * 4)
    waves["v(narrow2)"] = np.zeros_like(waves["time"])
    with pytest.raises(control_post.BadWave, match="not narrow"):
        control_post.handover_figures(waves)


# RATINGS AND FILES

CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt block VDD VSS A Y
XM1 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
xi Y mid VDD VSS sg13g2_inv_1
.ends
"""
DECK = "* title\nvsup vdd 0 1.2\nxb vdd 0 a y block\n.control\nrun\n.endc\n"


def rating_folder(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    return tmp_path


def test_lv_vmax_reads_own_devices_and_kit_pins(tmp_path):
    time = timeline(1e-9)
    waves = waves_of(time, a=np.full_like(time, 0.6), y=np.full_like(time, 1.1), **{"xb.mid": pulse(time, 0.3e-9, 0.6e-9) * 1.1})
    waves["v(xb.xi.inner)"] = np.full_like(time, 5.0)  # inside the kit cell, so left to the kit
    assert control_post.lv_vmax(rating_folder(tmp_path), waves) == pytest.approx(1.32, abs=1e-6)


def test_lv_vmax_missing_node_fails(tmp_path):
    time = timeline(1e-9)
    with pytest.raises(control_post.BadWave):
        control_post.lv_vmax(rating_folder(tmp_path), waves_of(time, a=time * 0))


BRANCHED = """* title
vsup vdd 0 1.2
.param part=0
.if (part == 0)
xb vdd 0 a y block
.else
xc vdd 0 b z block
.endif
.control
run
.endc
.param part={last}
"""


@pytest.mark.parametrize("last, expected", [(1, 0.8), (0, 1.1)])
def test_lv_vmax_reads_the_branch_of_the_last_param(tmp_path, last, expected):
    rating_folder(tmp_path)
    (tmp_path / "run.sp").write_text(BRANCHED.format(last=last))
    time = timeline(1e-9)
    flat = {"a": 0.6, "y": 1.1, "xb.mid": 0.2, "b": 0.3, "z": 0.5, "xc.mid": 0.4}
    waves = waves_of(time, **{node: np.full_like(time, value) for node, value in flat.items()})
    assert control_post.lv_vmax(tmp_path, waves) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("old, new", [(".if (part == 0)", ".if (part > 0)"), (".if (part == 0)", ".if (other == 0)"),
                                      (".endif\n", ""), (".else\n", ".elseif (part == 1)\n")])
def test_lv_vmax_garbled_branch_fails(tmp_path, old, new):
    rating_folder(tmp_path)
    (tmp_path / "run.sp").write_text(BRANCHED.format(last=1).replace(old, new))
    time = timeline(1e-9)
    flat = {"a": 0.6, "y": 1.1, "xb.mid": 0.2, "b": 0.3, "z": 0.5, "xc.mid": 0.4}
    with pytest.raises(control_post.BadWave):
        control_post.lv_vmax(tmp_path, waves_of(time, **{node: np.full_like(time, value) for node, value in flat.items()}))


def write_raw(path, waves):
    names = list(waves)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.stack([waves[name] for name in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def run_main(folder, bench="pfd"):
    return subprocess.run([sys.executable, str(SCRIPTS / "control_post.py"), bench], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_main_prints_figures(tmp_path):
    waves = pfd_waves(200e-12, 180e-12, 1.2e-9)
    time = waves["time"]
    waves |= {"v(a)": np.full_like(time, 0.6), "v(y)": np.full_like(time, 1.1), "v(xb.mid)": np.full_like(time, 0.2)}
    write_raw(rating_folder(tmp_path) / "pfd.raw", waves)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["pfd_reset_ps"]) == pytest.approx(200, abs=1)
    assert float(printed["lv_vmax_v"]) == pytest.approx(1.1, abs=1e-6)


def test_main_truncated_raw_fails(tmp_path):
    write_raw(rating_folder(tmp_path) / "pfd.raw", pfd_waves(200e-12, 180e-12, 1.2e-9))
    raw = tmp_path / "pfd.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    done = run_main(tmp_path)
    assert done.returncode != 0 and "pfd_reset_ps" not in done.stdout


def test_main_missing_raw_and_unknown_bench_fail(tmp_path):
    assert run_main(rating_folder(tmp_path)).returncode != 0
    assert run_main(tmp_path, "ring").returncode != 0


def test_main_lsi_without_its_run_fails(tmp_path):
    write_raw(rating_folder(tmp_path) / "lsi.raw", lsi_free_waves(0.43e-6, 0.48e-6, 0.1))
    done = run_main(tmp_path, "lsi")
    assert done.returncode != 0 and "SIGNOFF_HELD" in done.stderr and " = " not in done.stdout
