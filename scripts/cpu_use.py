"""CPU time of every simulation under a folder, sampled from /proc, summed by bench."""

import argparse
import csv
import os
import re
import signal
import sys
import time
from pathlib import Path

TICK_S = os.sysconf("SC_CLK_TCK")
CORES = len(os.sched_getaffinity(0))


class SampleError(RuntimeError):
    pass


# SAMPLING

def process_cpu_s(stat_text):
    """User plus system CPU seconds from the text of /proc/PID/stat."""
    try:
        fields = stat_text.rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / TICK_S
    except (IndexError, ValueError):
        raise SampleError(f"not a /proc stat line: {stat_text[:60]!r}") from None


def run_folder(environ_bytes, cwd):
    """A command bench's processes carry SIGNOFF_DIR; a deck's ngspice runs in its own folder."""
    for entry in environ_bytes.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return cwd


def snapshot(root):
    """{(pid, start tick): (folder, name, cpu s)} for the processes working under root."""
    found = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stat = Path(entry.path, "stat").read_text()
            cwd = os.readlink(Path(entry.path, "cwd"))
            environ = Path(entry.path, "environ").read_bytes()
        except OSError:
            continue
        folder = run_folder(environ, cwd)
        if not folder.startswith(root):
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        start = stat.rsplit(")", 1)[1].split()[19]
        found[(entry.name, start)] = (folder, name, process_cpu_s(stat))
    return found


def watch(root, out, interval_s, until_pid=None):
    """Samples until SIGTERM, or until until_pid ends, then writes the last figure of every process
    and, beside it, how many ngspice processes ran at each sample."""
    seen, load, stop = {}, [], []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    root, started = str(Path(root).resolve()), time.time()
    while not stop:
        now = snapshot(root)
        seen.update(now)
        load.append((time.time() - started, sum(name == "ngspice" for _, name, _ in now.values())))
        if until_pid and not Path(f"/proc/{until_pid}").exists():
            break
        time.sleep(interval_s)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "folder", "name", "cpu_s"])
        for (pid, _), (folder, name, cpu) in sorted(seen.items()):
            writer.writerow([pid, folder, name, f"{cpu:.2f}"])
    with open(f"{out}.load", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "ngspice"])
        writer.writerows((f"{at:.1f}", count) for at, count in load)


# TABLE

def bench_of(folder):
    """(bench, run) from a signoff run folder: spec/BENCH/RUN, under faults/NAME/ for a fault's run."""
    parts = Path(folder).parts
    if "spec" not in parts:
        return None
    at = len(parts) - 1 - parts[::-1].index("spec")
    if at + 1 >= len(parts):
        return None
    bench = parts[at + 1]
    run = parts[at + 2] if at + 2 < len(parts) else ""
    if "faults" in parts:
        fault = parts[parts.index("faults") + 1]
        bench = f"{bench} (fault {fault})"
    return bench, run


def read_samples(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SampleError(f"no samples: {error}") from None
    if not rows or set(rows[0]) != {"pid", "folder", "name", "cpu_s"}:
        raise SampleError(f"{path}: not a sample file")
    try:
        return [(row["folder"], row["name"], float(row["cpu_s"])) for row in rows]
    except (TypeError, ValueError):
        raise SampleError(f"{path}: a CPU figure is not a number") from None


def by_bench(samples):
    """{bench: (runs, cpu s)}, and the CPU left outside any bench's folder."""
    benches, runs, other = {}, {}, 0.0
    for folder, _, cpu in samples:
        place = bench_of(folder)
        if place is None:
            other += cpu
            continue
        benches[place[0]] = benches.get(place[0], 0.0) + cpu
        runs.setdefault(place[0], set()).add(place[1])
    return {name: (len(runs[name]), cpu) for name, cpu in benches.items()}, other


def read_load(path):
    """(time s, ngspice processes) at each sample."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SampleError(f"no process counts: {error}") from None
    try:
        return [(float(row["time_s"]), int(row["ngspice"])) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise SampleError(f"{path}: not a file of process counts") from None


def load_summary(load):
    """Peak, and mean over the samples with any ngspice running, of the ngspice processes at once."""
    busy = [count for _, count in load if count]
    if not busy:
        raise SampleError("no sample saw an ngspice process")
    over = sum(count > CORES for count in busy) / len(busy)
    return (f"ngspice processes at once: at most {max(busy)}, {sum(busy) / len(busy):.1f} on average while any ran, "
            f"more than {CORES} in {over * 100:.0f}% of those samples")


def table(samples):
    benches, other = by_bench(samples)
    lines = ["| Bench | Runs | CPU, min |", "|---|---|---|"]
    for name, (runs, cpu) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {runs} | {cpu / 60:.1f} |")
    total = sum(cpu for _, cpu in benches.values())
    lines.append(f"| every bench | {sum(runs for runs, _ in benches.values())} | {total / 60:.1f} |")
    if other:
        lines.append(f"| outside the benches' folders | | {other / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    sampling = sub.add_parser("watch")
    sampling.add_argument("root")
    sampling.add_argument("out")
    sampling.add_argument("--interval", type=float, default=2.0)
    sampling.add_argument("--until", type=int)
    summary = sub.add_parser("table")
    summary.add_argument("samples")
    args = parser.parse_args(argv)
    if args.what == "watch":
        watch(args.root, args.out, args.interval, args.until)
        return 0
    try:
        print(table(read_samples(args.samples)))
        print(load_summary(read_load(f"{args.samples}.load")))
    except SampleError as error:
        print(f"cpu_use: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
