import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import lockpoints  # noqa: E402
import spur_bench  # noqa: E402
from model import measure  # noqa: E402
from model_bench import BenchError  # noqa: E402



def ripple_record():
    """A wrdata record of 1 mV at 100 MHz and 0.4 mV at 300 MHz on 0.6 V, rising 2 mV a
    microsecond, from 220 to 300 ns in 50 ps steps, with the narrow-mode flag high."""
    t = 220e-9 + 50e-12 * np.arange(1601)
    v = 0.6 + 2e3 * (t - 220e-9) + 1e-3 * np.sin(2 * np.pi * 1e8 * t) + 4e-4 * np.cos(2 * np.pi * 3e8 * t)
    rows = "".join(f" {a:.10e}  {b:.10e}  1.2000000000e+00 \n" for a, b in zip(t, v))
    return " time              v(xdut.vctrl)     v(narrow)        \n" + rows


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "spur_case.dat"
    path.write_text(ripple_record())
    return path


# RIPPLE
def test_ripple_known_sine():
    t = np.arange(0, 40e-9, 20e-12)
    v = 0.6 + 2e-3 * np.sin(2 * np.pi * 1e8 * t + 0.3) + 0.5e-3 * np.sin(2 * np.pi * 2e8 * t)
    found = spur_bench.ripple(t, v, 10e-9, 3, 4) * 1e6
    assert found[0] == pytest.approx(2000.0, abs=5.0)
    assert found[1] == pytest.approx(500.0, abs=5.0)
    assert found[2] < 5.0 and found[3] < 5.0


def test_ripple_takes_out_the_trend():
    t = np.arange(0, 40e-9, 20e-12)
    v = 0.6 + 1e4 * t + 1e-3 * np.sin(2 * np.pi * 1e8 * t)
    found = spur_bench.ripple(t, v, 10e-9, 4, 3) * 1e6
    assert found[0] == pytest.approx(1000.0, abs=5.0)
    assert found[1] < 5.0 and found[2] < 5.0


def test_ripple_reads_the_last_periods():
    t = np.arange(0, 60e-9, 20e-12)
    v = np.where(t < 30e-9, 5e-3, 1e-3) * np.sin(2 * np.pi * 1e8 * t)
    assert spur_bench.ripple(t, v, 10e-9, 2, 1)[0] * 1e6 == pytest.approx(1000.0, abs=5.0)


@pytest.mark.parametrize("t, v", [
    (np.arange(0, 30e-9, 20e-12), np.zeros(1500)),
    (np.array([0.0]), np.array([0.6])),
    (np.arange(0, 60e-9, 20e-12)[::-1], np.zeros(3000)),
])
def test_ripple_short_or_garbled_record_fails(t, v):
    with pytest.raises(measure.MeasureError):
        spur_bench.ripple(t, v, 10e-9, 4, 3)


# SIDEBANDS
def test_sideband_known_answer():
    # 1 GHz/V and 1 mV at 100 MHz: 5e-3, or -46.02 dBc
    found = spur_bench.sidebands_dbc([1e-3, 1e-3], 1e9, 100e6)
    assert found[0] * 100 == pytest.approx(-4602.06, abs=0.01)
    assert found[1] * 100 == pytest.approx(-5204.12, abs=0.01)


def test_sideband_follows_gain_and_rate():
    base = spur_bench.sidebands_dbc([1e-3], 1e9, 100e6)[0]
    assert (spur_bench.sidebands_dbc([1e-3], 2e9, 100e6)[0] - base) * 100 == pytest.approx(602.06, abs=0.01)
    assert (spur_bench.sidebands_dbc([1e-3], 1e9, 200e6)[0] - base) * 100 == pytest.approx(-602.06, abs=0.01)
    assert (spur_bench.sidebands_dbc([2e-3], 1e9, 100e6)[0] - base) * 100 == pytest.approx(602.06, abs=0.01)


@pytest.mark.parametrize("amplitudes, kvco", [([1e-3], 0.0), ([1e-3], -1e9), ([-1e-3], 1e9)])
def test_sideband_bad_input_fails(amplitudes, kvco):
    with pytest.raises(measure.MeasureError):
        spur_bench.sidebands_dbc(amplitudes, kvco, 100e6)


# RECORDS
def test_point_sidebands_from_the_case(case):
    last, earlier = spur_bench.point_sidebands(case, 1e9, 1.2)
    assert last[0] * 100 == pytest.approx(-4602.06, abs=2.0)
    assert last[2] * 100 == pytest.approx(-4602.06 + 2000 * np.log10(0.4 / 3), abs=2.0)
    assert last[1] < -80 and last[3] < -80 and last[4] < -80
    assert earlier[0] * 100 == pytest.approx(-4602.06, abs=2.0)
    assert spur_bench.unsettled({0: (last, earlier)}) == []


def edited(tmp_path, text):
    path = tmp_path / "spur_0.dat"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("v(xdut.vctrl)", "v(vctrl)"),
    lambda text: text.replace("6.0", "6.x", 1),
    lambda text: "\n".join(text.splitlines()[:400]) + "\n",
    lambda text: text.replace("1.2000000000e+00", "0.0000000000e+00", 3),
])
def test_point_sidebands_missing_or_garbled_fails(tmp_path, change):
    with pytest.raises(BenchError):
        spur_bench.point_sidebands(edited(tmp_path, change(ripple_record())), 1e9, 1.2)


def test_point_sidebands_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        spur_bench.point_sidebands(tmp_path / "spur_9.dat", 1e9, 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_unsettled_reads_the_strongest_sideband(order):
    # the worst is -60 dBc, so 1 dB there is 1.22e-4 (+1.1 dB is 1.35e-4, -1.3 dB 1.39e-4)
    last = np.array([-70.0, -60.0, -80.0])[::order]
    assert spur_bench.unsettled({0: (last, last + np.array([5.0, 0.9, 3.0])[::order])}) == []
    assert spur_bench.unsettled({0: (last, last - np.array([5.0, 0.9, 3.0])[::order])}) == []
    assert spur_bench.unsettled({0: (last, last + np.array([0.0, 1.1, 0.0])[::order])}) == [0]
    assert spur_bench.unsettled({0: (last, last - np.array([0.0, 1.3, 0.0])[::order])}) == [0]


@pytest.mark.parametrize("order", [1, -1])
def test_unsettled_scales_to_the_worst_point(order):
    # -80 dBc moving by 6 dB is 1e-4, under 1.22e-4; by 8 dB it is 1.51e-4
    strong = (np.array([-60.0]), np.array([-60.2]))
    calm = (np.array([-80.0]), np.array([-86.0]))
    loud = (np.array([-80.0]), np.array([-72.0]))
    assert spur_bench.unsettled(dict([(0, strong), (1, calm)][::order])) == []
    assert spur_bench.unsettled(dict([(0, strong), (1, loud)][::order])) == [1]


# FIGURES
def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst(order):
    points = [lockpoints.LockPoint(-40.0, 24, 3, 0.69, "", 1.1e9), lockpoints.LockPoint(125.0, 32, 7, 0.9712, "", 0.8e9)]
    sidebands = [np.array([-82.0, -79.5, -90.0]), np.array([-75.25, -88.0, -91.0])]
    points, sidebands = points[::order], sidebands[::order]
    found = figures(spur_bench.report(points, dict(enumerate(sidebands))))
    assert found["spur_dbc"] == -75.25
    assert found["spur_n24_cold_dbc"] == -79.5 and found["spur_n24_cold_harmonic"] == 2
    assert found["spur_n32_hot_dbc"] == -75.25 and found["spur_n32_hot_harmonic"] == 1
    assert found["kvco_n24_cold_mhz_per_v"] == 1100.0 and found["vctrl_n32_hot_v"] == 0.9712


# DECKS
def test_deck_runs_each_point_with_its_load():
    context = dict(header="h.spice", netlist="n.spice")
    text = spur_bench.spur_deck(context, "h_cold.spice", "top.spice", [(0, 0.69, 0.31e-12), (3, 0.9712, 0.35e-12)],
                                1.0443)
    assert text.index('.include "n.spice"') < text.index('.include "top.spice"')
    assert text.index("alterparam vset=0.6900") < text.index("wrdata spur_0.dat") < text.index("alterparam vset=0.9712")
    assert "alterparam cring=3.5000e-13" in text and text.count("reset\n") == 2 and "vbg=1.044300" in text
    assert "5.0000e-11*(v(xdut.xlf.nz) - {vset}) + 1.5000e-12*(v(xdut.vctrl) - {vset})" in text
    assert "I = v(hold_g) * (v(xdut.vctrl) - {vset})" in text and "I = v(hold_g) * (v(xdut.xlf.nz) - {vset})" in text


def test_top_drops_the_oscillator_and_keeps_the_narrow_path():
    text = spur_bench.top_text()
    for name in spur_bench.DROPPED:
        assert f"\n{name} " not in text
    for name in ("xpfdn", "xcpn", "xlf", "xmode", "xref2", "xref4", "xfb2", "xbias"):
        assert f"\n{name} " in text
    assert "Cstand_ring VCTRL VSS {cring}" in text and "Vstand_vbg VBG VSS {vbg}" in text and "Cw_ring_p" not in text
