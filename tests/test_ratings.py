import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import ratings  # noqa: E402
import spice_raw  # noqa: E402

CELL = """
.subckt follower VREG VSS IN OUT
XQ1 VREG IN OUT VSS npn13G2 Nx=1
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""

DECK = """title
V1 vreg 0 2.5
X1 vreg 0 a y follower
X2 vreg 0 b z follower
Xkit q qn y 0 vdd vdd 0 sg13g2_dfrbp_1
.control
tran 1p 1n
.endc
"""


def write_raw(path, names, rows, binary=True):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    else:
        lines = []
        for index, row in enumerate(rows):
            lines.append(f"{index}\t{row[0]}")
            lines += [f"\t{value}" for value in row[1:]]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n")


NAMES = ["time", "v(vreg)", "v(a)", "v(y)", "v(b)", "v(z)"]
ROWS = [
    [0.0, 2.5, 0.0, 0.0, 0.0, 0.0],
    [1e-9, 2.5, 1.0, 0.2, 2.4, 1.6],
    [2e-9, 2.5, 1.3, 0.5, 2.0, 1.2],
]


@pytest.mark.parametrize("binary", [True, False])
def test_raw_reader_both_formats(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, NAMES, ROWS, binary)
    vectors = spice_raw.read_raw(str(path))
    assert list(vectors["v(z)"]) == [0.0, 1.6, 1.2]
    assert list(spice_raw.node_voltage(vectors, "0")) == [0.0, 0.0, 0.0]
    assert spice_raw.node_voltage(vectors, "Y")[2] == 0.5


def test_known_worst_devices_in_both_orders(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, NAMES, ROWS)
    vectors = spice_raw.read_raw(str(path))
    found = ratings.deck_devices(DECK, [CELL])
    assert [entry[1] for entry in found] == ["x1.xq1", "x1.xm1", "x2.xq1", "x2.xm1"]
    (lv, lv_path), (vce, vce_path) = ratings.worst_ratings(found, vectors)
    # x2.xm1: drain z = 1.6 against source 0; x1.xq1: 2.5 - 0 at the start
    assert lv == pytest.approx(2.4) and lv_path == "x2.xm1"
    assert vce == pytest.approx(2.5) and vce_path in ("x1.xq1", "x2.xq1")
    (lv, _), (vce, vce_path) = ratings.worst_ratings(found[::-1], vectors, start=0.5e-9)
    assert lv == pytest.approx(2.4)
    assert vce == pytest.approx(2.3) and vce_path == "x1.xq1"


FLOATING = """
.subckt floating D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u
.ends
"""

FLOATING_DECK = """title
X1 d1 g1 s1 b1 floating
X2 d2 g2 s2 b2 floating
.control
tran 1p 1n
.endc
"""


def floating_vectors():
    """x1's terminals ride a 0 to 2 V ramp together, its drain 0.1 V above the rest. x2 holds 0.9 V
    from drain to the rest."""
    time = np.linspace(0, 10e-9, 11)
    ramp = time / 10e-9 * 2.0
    vectors = {"time": time, "v(d1)": ramp + 0.1, "v(g1)": ramp, "v(s1)": ramp, "v(b1)": ramp,
               "v(d2)": np.full(time.size, 0.9)}
    vectors.update({f"v({node}2)": np.zeros(time.size) for node in "gsb"})
    return vectors


def test_lv_rating_is_the_spread_at_each_instant():
    found = ratings.deck_devices(FLOATING_DECK, [FLOATING])
    for order in (found, found[::-1]):
        (lv, lv_path), (vce, _) = ratings.worst_ratings(order, floating_vectors())
        assert (lv, lv_path) == (pytest.approx(0.9), "x2.xm1")
        assert vce is None
    quiet = floating_vectors()
    quiet["v(d2)"] = np.full(11, 0.05)
    (lv, lv_path), _ = ratings.worst_ratings(found, quiet)
    assert (lv, lv_path) == (pytest.approx(0.1), "x1.xm1")


def test_worst_ratings_need_samples_after_the_start():
    with pytest.raises(ValueError):
        ratings.worst_ratings(ratings.deck_devices(FLOATING_DECK, [FLOATING]), floating_vectors(), start=11e-9)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(ValueError):
        ratings.deck_devices("title\nV1 a 0 1\n", [CELL])
    path = tmp_path / "cut.raw"
    write_raw(path, NAMES, ROWS)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 3", b"No. Points: x"))
    with pytest.raises(ValueError):
        spice_raw.read_raw(str(path))
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(ValueError):
        spice_raw.read_raw(str(empty))
    write_raw(path, NAMES[:-1], [row[:-1] for row in ROWS])
    vectors = spice_raw.read_raw(str(path))
    with pytest.raises(KeyError):
        ratings.worst_ratings(ratings.deck_devices(DECK, [CELL]), vectors)


@pytest.mark.parametrize("script", ["tspc_post.py", "div_fmax_post.py", "cml2cmos_post.py", "chain_post.py"])
def test_post_scripts_fail_without_their_run(tmp_path, script):
    result = subprocess.run([sys.executable, str(SCRIPTS / script)], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_only_filter_and_no_device_fails():
    assert len(ratings.deck_devices(DECK, [CELL], only=["follower"])) == 4
    with pytest.raises(ValueError):
        ratings.deck_devices(DECK, [CELL], only=["other"])
