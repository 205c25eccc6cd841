"""Closed-loop lock run of the whole transistor PLL at one corner (command bench `loop`)."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeas  # noqa: E402
import netflat  # noqa: E402

REF_PERIOD = 10e-9
TARGET_HZ = 3.2e9
LOCK_DEG = 10.0
LOCK_PPM = 100.0
WIDE_ERROR = 1e-9
SLICE = 30e-9
STEP = "6p"
CHUNK = 50e-9
FIRST_CHECK = 400e-9
LONGEST = 3.0e-6

# Preset codes for the run: the band that the search picks for 3.2 GHz at each corner, and VCTRL
# near its lock value there. They stand in for the logic's band search, which is not in this run.
PRESETS = {"tt": (5, 0.60), "slow": (6, 0.60), "fast": (4, 0.60)}
WATCHED = ["ref200", "fb200", "cfg_clk", "fb100", "narrow", "s", "clk_out_p", "clk_out_n",
           "xdut.vctrl", "xdut.xlsi.va", "vdd33", "vdd12"]


class BenchError(RuntimeError):
    pass


def deck(root, header, netlist, corner, release, ref_delay, band, vctrl):
    """The bench around the top level. Only the reference delay and the release time differ between the two passes."""
    bits = [(band >> k) & 1 for k in range(3)]
    release_ns = release * 1e9
    return f"""* Mostrel loop bench, {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/mostrel.spice"

* SUPPLIES
V33 vdd33 0 {{vdd33}}
V12 vdd12 0 {{vdd}}

* REFERENCE, 400 MHz through 50 ohm
Vref ref_src 0 PULSE(0 {{vdd}} {ref_delay * 1e9:.6f}n 50p 50p 1.2n 2.5n)
Rref ref_src ref_clk 50

* PRESET CODES, N = 32
Vsel0 sel0 0 0
Vsel1 sel1 0 {{vdd}}
Vb0 b0 0 {bits[0]}*{{vdd}}
Vb1 b1 0 {bits[1]}*{{vdd}}
Vb2 b2 0 {bits[2]}*{{vdd}}
Vdivrst divrst 0 0
Vpreset preset 0 0
Vfw force_w 0 0
Vfn force_n 0 0

* RELEASE: the wide PFD, the indicator and the mode latch start together
Vwrst wrst_src 0 PWL(0 {{vdd}} {release_ns:.4f}n {{vdd}} {release_ns + 0.05:.4f}n 0)
Rwrst wrst_src wpfd_rst 50
Vclr clr_src 0 PWL(0 {{vdd}} {release_ns:.4f}n {{vdd}} {release_ns + 0.05:.4f}n 0)
Rclr clr_src clr 50

xdut vdd33 vdd12 0 ref_clk clk_out_p clk_out_n cfg_clk sel0 sel1 b0 b1 b2 divrst wpfd_rst preset clr
+ force_w force_n pgood_n narrow fb200 fb100 mostrel

* LOADS
Cop clk_out_p 0 100f
Con clk_out_n 0 100f
Cpg pgood_n 0 5f
Ccfg cfg_clk 0 5f

.ic v(xdut.vctrl)={vctrl} v(xdut.xlf.cz)={vctrl}
.options method=trap
"""


def ngspice_pipe(path, log):
    return subprocess.Popen(["ngspice", "-p", str(path)], stdin=subprocess.PIPE, stdout=log, stderr=subprocess.STDOUT,
                            text=True, cwd=path.parent)


class Session:
    """ngspice in pipe mode, so that the transient can stop, be measured and resume."""

    def __init__(self, path):
        self.log_path = path.with_suffix(".log")
        self.log = open(self.log_path, "w")
        self.process = ngspice_pipe(path, self.log)
        self.count = 0

    def send(self, commands, limit_s):
        self.count += 1
        marker = f"bench_marker_{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        start = time.time()
        while True:
            text = self.log_path.read_text(errors="replace")
            if re.search(rf"(?m)^{marker}\s*$", text):
                break
            if self.process.poll() is not None:
                raise BenchError(f"ngspice ended early; see {self.log_path}")
            if time.time() - start > limit_s:
                raise BenchError(f"ngspice took over {limit_s:.0f} s; see {self.log_path}")
            time.sleep(0.2)
        if errors := re.findall(r"(?im)^.*(?:error|timestep too small|singular matrix|aborted).*$", text):
            raise BenchError(f"ngspice: {errors[0].strip()}; see {self.log_path}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def wrdata(path, names):
    return [f"wrdata {path} " + " ".join(f"v({name})" if "." in name or name in WATCHED else name for name in names)]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    band, vctrl = PRESETS.get(corner, PRESETS["tt"])
    signals = ["ref200", "fb200", "cfg_clk", "fb100", "narrow", "clk_out_p", "clk_out_n", "xdut.vctrl", "vdd33", "vdd12"]
    currents = ["v33#branch", "v12#branch"]

    # device ratings, over the whole run
    text = Path(netlist).read_text() + "\n" + (root / "spice/mostrel.spice").read_text()
    found = netflat.devices(netflat.parse(text), "mostrel", "xdut", [
        "vdd33", "vdd12", "0", "ref_clk", "clk_out_p", "clk_out_n", "cfg_clk", "sel0", "sel1", "b0", "b1", "b2", "divrst",
        "wpfd_rst", "preset", "clr", "force_w", "force_n", "pgood_n", "narrow", "fb200", "fb100"])
    rating_lines, rating_nodes, lv_count, hbt_count = netflat.rating_measures(found)
    saves = sorted({*signals, *rating_nodes} - {"0"})

    # pass 1: the timing slice, with the wide PFD held, to find the phase of fb200
    slice_path = folder / "slice.cir"
    slice_path.write_text(deck(root, header, netlist, corner, 1.0, 0.3e-9, band, vctrl) + "\n".join(
        [".save " + " ".join(f"v({name})" for name in saves), *(f".save {name}" for name in currents)]) + "\n.end\n")
    session = Session(slice_path)
    cpu = child_cpu()
    session.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=10", f"tran {STEP} {SLICE}"], 3600)
    session.send(wrdata(folder / "slice.dat", ["ref200", "fb200"]), 600)
    session.close()
    slice_cpu = child_cpu() - cpu
    data = lockmeas.read_wrdata(folder / "slice.dat", ["v(ref200)", "v(fb200)"])
    steps = data["time"].size
    ref_edges = lockmeas.crossings(data["time"], data["v(ref200)"], vdd / 2)
    fb_edges = lockmeas.crossings(data["time"], data["v(fb200)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > 12e-9]
    ref_edges = ref_edges[ref_edges > 2e-9]
    if fb_edges.size < 2 or ref_edges.size < 2:
        raise BenchError(f"the slice shows {fb_edges.size} fb200 and {ref_edges.size} ref200 edges after start-up")
    target = fb_edges[0] + 5e-9 * np.ceil((22e-9 - fb_edges[0]) / 5e-9) - WIDE_ERROR
    shift = (target - ref_edges[0]) % 5e-9
    release = target - 2e-9

    # pass 2: the lock run, in chunks, until the last ten reference cycles hold
    run_path = folder / "loop.cir"
    run_path.write_text(deck(root, header, netlist, corner, release, 0.3e-9 + shift, band, vctrl) + "\n".join(
        [".save " + " ".join(f"v({name})" for name in saves), *(f".save {name}" for name in currents)]) + "\n.end\n")
    session = Session(run_path)
    cpu = child_cpu()
    stop = release + FIRST_CHECK
    session.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=10", f"stop when time > {stop:.6e}",
                  f"tran {STEP} {LONGEST:.6e}"], 3600)
    names = ["v(cfg_clk)", "v(fb100)", "v(narrow)", "v(clk_out_p)", "v(clk_out_n)", "v(xdut.vctrl)", "v(vdd33)", "v(vdd12)",
             "v33#branch", "v12#branch", "v(ref200)", "v(fb200)"]
    figures = None
    while True:
        session.send([f"wrdata {folder / 'loop.dat'} " + " ".join(names)], 600)
        data = lockmeas.read_wrdata(folder / "loop.dat", names)
        figures = measure(data, vdd)
        if figures["locked"] or stop >= LONGEST - 1e-12:
            break
        stop = min(stop + CHUNK, LONGEST)
        session.send(["delete all", f"stop when time > {stop:.6e}", "resume"], 3600)
    log = session.send(rating_lines or ["echo no devices"], 1800)
    session.close()
    loop_cpu = child_cpu() - cpu
    lv_max, vce_max = netflat.read_ratings(log, lv_count, hbt_count)

    print(f"slice_steps_per_s = {steps / max(slice_cpu, 1e-3):.1f}")
    print(f"wide_error_ns = {abs(WIDE_ERROR) * 1e9:.3f}")
    if figures["narrow_s"] is None:
        raise BenchError("the loop never moved to narrow mode")
    print(f"narrow_start_us = {(figures['narrow_s'] - release) * 1e6:.4f}")
    print(f"lock_deg = {figures['lock_deg']:.4f}")
    print(f"lock_ppm = {figures['lock_ppm']:.4g}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"run_us = {(data['time'][-1] - release) * 1e6:.4f}")
    print(f"cpu_s = {loop_cpu + slice_cpu:.1f}")
    if lv_max is not None:
        print(f"lv_vmax_v = {lv_max:.4f}")
    if vce_max is not None:
        print(f"hbt_vce_max_v = {vce_max:.4f}")
    np.savez_compressed(folder / "lock_transient.npz", time=data["time"], vctrl=data["v(xdut.vctrl)"], narrow=data["v(narrow)"],
                        ref=data["v(cfg_clk)"], fb=data["v(fb100)"], release=release)


def measure(data, vdd):
    """Lock figures over the last ten reference cycles, once the loop is in narrow mode."""
    t = data["time"]
    narrow = lockmeas.crossings(t, data["v(narrow)"], vdd / 2)
    result = {"narrow_s": float(narrow[0]) if narrow.size else None, "locked": False, "lock_deg": float("nan"),
              "lock_ppm": float("nan"), "power_mw": float("nan")}
    if narrow.size == 0:
        return result
    after = t >= narrow[0]
    try:
        lock = lockmeas.lock_figures(t[after], data["v(cfg_clk)"][after], data["v(fb100)"][after], data["v(clk_out_p)"][after],
                                     data["v(clk_out_n)"][after], TARGET_HZ, REF_PERIOD, level=vdd / 2)
    except lockmeas.MeasureError:
        return result
    power = lockmeas.mean_power(t, [(data["v(vdd33)"], -data["v33#branch"]), (data["v(vdd12)"], -data["v12#branch"])],
                                lock["window_start_s"], lock["window_end_s"])
    result.update(lock_deg=lock["lock_deg"], lock_ppm=lock["lock_ppm"], power_mw=power * 1e3,
                  locked=lock["lock_deg"] <= LOCK_DEG and lock["lock_ppm"] <= LOCK_PPM)
    return result


if __name__ == "__main__":
    try:
        main()
    except (BenchError, lockmeas.MeasureError, netflat.NetlistError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
