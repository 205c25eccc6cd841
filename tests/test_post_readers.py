import struct
import sys
from pathlib import Path

import numpy as np
import pytest

import rating_case

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import edges  # noqa: E402
import ring_post  # noqa: E402
import spice_raw  # noqa: E402

# EDGES

CLOCK = np.cumsum(np.linspace(1.0, 0.5, 200))


@pytest.mark.parametrize("ratio, first_wrong", [(2, 99), (8, 99), (8, 150)])
def test_first_miscount_gives_the_frequency_where_the_wrong_period_starts(ratio, first_wrong):
    # output edges just after clock edges, ratio apart, then one edge too many from first_wrong on
    right = range(first_wrong % ratio + ratio, first_wrong, ratio)
    output = CLOCK[list(right) + list(range(first_wrong, len(CLOCK), ratio + 1))] + 0.1
    expected = 1 / (CLOCK[first_wrong] - CLOCK[first_wrong - 1])
    assert edges.first_miscount(CLOCK, output, ratio) == pytest.approx(expected, rel=1e-9)


def test_wrdata_cut_inside_a_number_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.000000000e+00  1.200000000e+00\n 5.000000000e-12  1.234567890e-05\n")
    assert edges.read_wrdata(str(path), ["a"])[1]["a"][1] == 1.23456789e-05
    path.write_text(path.read_text()[:-9])
    with pytest.raises(ValueError):
        edges.read_wrdata(str(path), ["a"])


# RAW FILES

def test_ascii_raw_keeps_the_time_column(tmp_path):
    vectors = spice_raw.read_raw(str(rating_case.write_raw(tmp_path / "rating.raw")))
    assert list(vectors) == ["time", "v(vreg)", "v(a)", "v(y)", "v(z)"]
    assert vectors["time"] * 1e9 == pytest.approx([0.0, 1.0, 2.0], rel=1e-12, abs=0)
    assert list(vectors["v(a)"]) == [0.0, 0.9, 1.1]


def test_binary_raw_reads_as_the_ascii_one(tmp_path):
    from_text = spice_raw.read_raw(str(rating_case.write_raw(tmp_path / "rating.raw")))
    text = rating_case.raw_text().encode()
    header = text[:text.index(b"Values:")] + b"Binary:\n"
    rows = np.column_stack(list(from_text.values()))
    (tmp_path / "run.raw").write_bytes(header + b"".join(struct.pack("<5d", *row) for row in rows))
    from_binary = spice_raw.read_raw(str(tmp_path / "run.raw"))
    assert from_binary["time"][1] == 1e-9
    assert all(np.array_equal(from_binary[name], from_text[name]) for name in from_text)
    (tmp_path / "run.raw").write_bytes((tmp_path / "run.raw").read_bytes()[:-8])
    with pytest.raises(ValueError):
        spice_raw.read_raw(str(tmp_path / "run.raw"))


@pytest.mark.parametrize("cut", [20, 23, 60])
def test_truncated_ascii_raw_fails(tmp_path, cut):
    # 20 bytes off leaves "4." of the last value, 4.000000000000000e-01
    text = rating_case.raw_text().encode()
    (tmp_path / "run.raw").write_bytes(text[:-cut])
    with pytest.raises(ValueError):
        spice_raw.read_raw(str(tmp_path / "run.raw"))


# RING DIVIDER AND BUFFER

TIME = np.arange(3e-9, 8e-9, 4e-12)


def divider_block(band, vctrl, divided_hz, swing=0.3):
    labels = [np.full_like(TIME, value) for value in (band, vctrl, 2.5, swing)]
    return np.column_stack([TIME] + labels + [0.4 * np.sin(2 * np.pi * divided_hz * TIME + 1.1)])


@pytest.mark.parametrize("order", [1, -1])
def test_divider_error_is_the_worst_run(order):
    runs = {(2, 0.3, 2.5): 2.6e9, (3, 0.3, 2.5): 2.9e9}
    blocks = [divider_block(2, 0.3, 1.3e9 * 1.01), divider_block(3, 0.3, 1.45e9 * 0.97)]
    assert ring_post.divider_error(blocks[::order], runs) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_stopped_divider_is_a_full_error(order):
    runs = {(2, 0.3, 2.5): 2.6e9, (3, 0.3, 2.5): 2.9e9}
    stopped = divider_block(3, 0.3, 1.45e9)
    stopped[:, 5] = 0.2
    blocks = [divider_block(2, 0.3, 1.3e9), stopped]
    assert ring_post.divider_error(blocks[::order], runs) == 100.0


@pytest.mark.parametrize("order", [1, -1])
def test_buffer_swing_of_the_run_nearest_the_target(order):
    runs = {(1, 0.6, 2.5): 2.7e9, (4, 0.6, 2.5): 3.25e9, (7, 0.6, 2.5): 3.9e9, (4, 0.6, 2.45): 3.2e9}
    blocks = [divider_block(band, 0.6, 1e9, swing)
              for band, swing in [(1, 0.31), (4, 0.36), (7, 0.42)]]
    pushed = divider_block(4, 0.6, 1e9, 0.5)
    pushed[:, 3] = 2.45
    assert ring_post.buffer_swing(blocks[::order] + [pushed], runs) == pytest.approx(0.36)
