import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_use  # noqa: E402

TICK = os.sysconf("SC_CLK_TCK")


def stat_line(name, user_ticks, system_ticks):
    """A /proc/PID/stat line with the given CPU ticks and a name holding a space and a bracket."""
    after = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(user_ticks), str(system_ticks)]
    after += ["0"] * 6 + ["12345"] + ["0"] * 20
    return f"4242 ({name}) " + " ".join(after)


def write_samples(path, rows):
    lines = ["pid,folder,name,cpu_s"] + [f"{pid},{folder},{name},{cpu}" for pid, folder, name, cpu in rows]
    path.write_text("\n".join(lines) + "\n")


def test_stat_seconds_add_user_and_system():
    text = stat_line("ngspice (x)", 3 * TICK, TICK)
    assert cpu_use.process_cpu_s(text) == pytest.approx(4.0, abs=0)
    assert cpu_use.process_cpu_s(stat_line("python3", 0, 5 * TICK)) == pytest.approx(5.0, abs=0)


def test_garbled_stat_fails():
    with pytest.raises(cpu_use.SampleError):
        cpu_use.process_cpu_s("4242 (ngspice) S 1 2")
    with pytest.raises(cpu_use.SampleError):
        cpu_use.process_cpu_s("no brackets at all")


def test_signoff_dir_wins_over_working_folder():
    environ = b"PATH=/bin\0SIGNOFF_DIR=/w/build/signoff/x/spec/loop/tt\0HOME=/\0"
    assert cpu_use.run_folder(environ, "/w") == "/w/build/signoff/x/spec/loop/tt"
    assert cpu_use.run_folder(b"PATH=/bin\0", "/w/build/spec/ring/tt") == "/w/build/spec/ring/tt"


def test_bench_and_run_from_folder():
    assert cpu_use.bench_of("/w/build/signoff/mostrel/spec/ring/slow_temp_125") == ("ring", "slow_temp_125")
    assert cpu_use.bench_of("/w/build/signoff/mostrel/spec/loop/tt/model") == ("loop", "tt")
    assert cpu_use.bench_of("/w/build/signoff/mostrel/faults/pump_x4/run/spec/model/fast") == (
        "model (fault pump_x4)", "fast")
    assert cpu_use.bench_of("/w/build/signoff/mostrel/spec") is None
    assert cpu_use.bench_of("/w") is None


def test_table_sums_by_bench_largest_first(tmp_path):
    samples = tmp_path / "samples.csv"
    write_samples(samples, [
        (1, "/w/spec/ring/tt", "ngspice", 120.0),
        (2, "/w/spec/loop/tt", "ngspice", 600.0),
        (3, "/w/spec/ring/slow", "ngspice", 60.0),
        (4, "/w/spec/loop/tt/model", "ngspice", 300.0),
        (5, "/w", "python3", 30.0),
    ])
    text = cpu_use.table(cpu_use.read_samples(samples)).splitlines()
    assert text[2] == "| loop | 1 | 15.0 |"
    assert text[3] == "| ring | 2 | 3.0 |"
    assert text[4] == "| every bench | 3 | 18.0 |"
    assert text[5] == "| outside the benches' folders | | 0.5 |"


def test_table_order_does_not_follow_input_order(tmp_path):
    first, second = tmp_path / "a.csv", tmp_path / "b.csv"
    rows = [(1, "/w/spec/pfd/tt", "ngspice", 30.0), (2, "/w/spec/lsi/tt", "ngspice", 90.0)]
    write_samples(first, rows)
    write_samples(second, rows[::-1])
    for path in (first, second):
        lines = cpu_use.table(cpu_use.read_samples(path)).splitlines()
        assert lines[2].startswith("| lsi |") and lines[3].startswith("| pfd |")


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(cpu_use.SampleError):
        cpu_use.read_samples(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("pid,where,cpu\n1,/w,3\n")
    with pytest.raises(cpu_use.SampleError):
        cpu_use.read_samples(bad)
    write_samples(bad, [(1, "/w/spec/pfd/tt", "ngspice", "lots")])
    with pytest.raises(cpu_use.SampleError):
        cpu_use.read_samples(bad)
    assert cpu_use.main(["table", str(bad)]) == 1


def test_load_summary_peak_and_mean(tmp_path):
    path = tmp_path / "samples.csv.load"
    path.write_text("time_s,ngspice\n0.0,0\n2.0,4\n4.0,12\n6.0,2\n8.0,0\n")
    text = cpu_use.load_summary(cpu_use.read_load(path))
    assert "at most 12" in text and "6.0 on average" in text
    reverse = tmp_path / "reverse.load"
    reverse.write_text("time_s,ngspice\n0.0,2\n2.0,12\n4.0,4\n")
    assert "at most 12" in cpu_use.load_summary(cpu_use.read_load(reverse))


def test_load_without_any_run_or_garbled_fails(tmp_path):
    idle = tmp_path / "idle.load"
    idle.write_text("time_s,ngspice\n0.0,0\n2.0,0\n")
    with pytest.raises(cpu_use.SampleError):
        cpu_use.load_summary(cpu_use.read_load(idle))
    bad = tmp_path / "bad.load"
    bad.write_text("time_s,ngspice\n0.0,many\n")
    with pytest.raises(cpu_use.SampleError):
        cpu_use.read_load(bad)
    with pytest.raises(cpu_use.SampleError):
        cpu_use.read_load(tmp_path / "none.load")
