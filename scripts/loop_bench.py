"""Closed-loop lock run of the whole transistor PLL at one corner (command bench `loop`)."""

import os
import re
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
STEP = "10p"
DIVIDER_START = 10e-9
PRESET_END = 12e-9
SLICE_START = 15e-9
SLICE_END = 45e-9
CHUNK = 50e-9
FIRST_CHECK = 400e-9
LONGEST = 3.0e-6
REF_DIVIDER_DELAY = 80e-12
NEVER = 1.0

# Preset band for 3.2 GHz at each corner, from the ring bench's tuning curves. It stands in for
# the logic's band search, which is not in this run.
BANDS = {"tt": 5, "slow": 7, "fast": 2}

WATCHED = ["v(cfg_clk)", "v(fb100)", "v(narrow)", "v(clk_out_p)", "v(clk_out_n)", "v(xdut.vctrl)", "v(vdd33)", "v(vdd12)",
           "v33#branch", "v12#branch", "v(xdut.ref200)", "v(fb200)"]
PORTS = ["vdd33", "vdd12", "0", "ref_clk", "clk_out_p", "clk_out_n", "cfg_clk", "sel0", "sel1", "b0", "b1", "b2", "divrst",
         "wpfd_rst", "preset", "clr", "force_w", "force_n", "pgood_n", "narrow", "fb200", "fb100"]


KIT_CELL = re.compile(r"sg13g2_\w+$", re.I)


class BenchError(RuntimeError):
    pass


def pwl_release(time_s, vdd):
    """A logic level held high until time_s, then low with a 50 ps edge."""
    return f"[ 0 {vdd} {time_s:.6e} {vdd} {time_s + 50e-12:.6e} 0 ]"


def deck(root, header, netlist, corner, band, saves, initial):
    bits = [(band >> k) & 1 for k in range(3)]
    return f"""* Mostrel loop bench, {corner}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/mostrel.spice"

* SUPPLIES
* The whole netlist's operating point does not converge from scratch. Each group of blocks is
* solved on its own first, and the operating point here starts from their node voltages (.ic).
V33 vdd33 0 {{vdd33}}
V12 vdd12 0 {{vdd}}

* REFERENCE, 400 MHz through 50 ohm, started once the feedback phase is known
Vref ref_src 0 PULSE(0 {{vdd}} {NEVER} 50p 50p 1.2n 2.5n)
Rref ref_src ref_clk 50

* PRESET CODES, N = 32
* VCTRL starts at VMID through the preset switch, and the divide-by-6/7/8 starts in reset, as
* the logic leaves them after the band search.
Vsel0 sel0 0 0
Vsel1 sel1 0 {{vdd}}
Vb0 b0 0 {{{bits[0]}*vdd}}
Vb1 b1 0 {{{bits[1]}*vdd}}
Vb2 b2 0 {{{bits[2]}*vdd}}
Vdivrst divrst_src 0 PWL(0 {{vdd}} {DIVIDER_START:.4e} {{vdd}} {DIVIDER_START + 50e-12:.6e} 0)
Rdivrst divrst_src divrst 50
Vpreset preset_src 0 PWL(0 {{vdd}} {PRESET_END:.4e} {{vdd}} {PRESET_END + 50e-12:.6e} 0)
Rpreset preset_src preset 50
Vfw force_w 0 0
Vfn force_n 0 0

* RELEASE
* The wide PFD, the indicator and the mode latch start together, on a time set during the run.
Vwrst wrst_src 0 PWL(0 {{vdd}} {NEVER} {{vdd}} {NEVER + 1e-9} 0)
Rwrst wrst_src wpfd_rst 50
Vclr clr_src 0 PWL(0 {{vdd}} {NEVER} {{vdd}} {NEVER + 1e-9} 0)
Rclr clr_src clr 50

xdut vdd33 vdd12 0 ref_clk clk_out_p clk_out_n cfg_clk sel0 sel1 b0 b1 b2 divrst wpfd_rst preset clr
+ force_w force_n pgood_n narrow fb200 fb100 mostrel

* LOADS
Cop clk_out_p 0 100f
Con clk_out_n 0 100f
Cpg pgood_n 0 5f

.options method=trap
{".save " + " ".join(saves) if saves else ""}
{initial}
.end
"""


# Blocks whose operating point is solved on its own, with sources standing in for the nets that
# other groups drive, and the net names that each group owns.
SUPPLY_STAND_INS = "Vstand_vreg VREG VSS 2.5\nVstand_vmid VMID VSS 0.6\n"
GROUPS = {
    "supply": (["xbg", "xbias", "xldo"], "", ["vbg", "vmid", "vreg", "pgood_n", "ib_ring", "ib_div", "ib_buf", "ib_c2c",
                                               "ib_cpn", "ib_cpw", "ib_lsi"]),
    "oscillator": (["xring", "xbuf", "xdiv2"], SUPPLY_STAND_INS + "Vstand_vctrl VCTRL VSS 0.6\nIstand_ring VSS IB_RING 20u\n"
                   "Istand_div VSS IB_DIV 20u\nIstand_buf VSS IB_BUF 20u\n", ["ring_p", "ring_n", "div_p", "div_n"]),
    "dividers": (["xc2c", "xdiv8", "xfb2", "xref2", "xref4"], SUPPLY_STAND_INS + "Istand_c2c VSS IB_C2C 20u\n"
                 "Vstand_fbrst FBRST VSS {vdd}\n", ["ref200", "cfg_clk", "fb1600", "fb200", "fb100"]),
    "pumps": (["xcpw", "xcpn", "xlf"], SUPPLY_STAND_INS + "Istand_cpn VSS IB_CPN 20u\nIstand_cpw VSS IB_CPW 20u\n"
              "Vstand_wide WIDE VSS {vdd}\nVstand_narrow NARROW VSS 0\nVstand_upw UPW VSS 0\nVstand_upwb UPWB VSS {vdd}\n"
              "Vstand_dnw DNW VSS 0\nVstand_dnwb DNWB VSS {vdd}\nVstand_upn UPN VSS 0\nVstand_upnb UPNB VSS {vdd}\n"
              "Vstand_dnn DNN VSS 0\nVstand_dnnb DNNB VSS {vdd}\n", ["vctrl"]),
    # The PFDs and mode_ctl take their inputs from the other groups' values.
    "pfds": (["xpfdw", "xpfdn"], "", ["upw", "upwb", "dnw", "dnwb", "upn", "upnb", "dnn", "dnnb"]),
    "indicator": (["xlsi"], "Istand_lsi VSS IB_LSI 20u\nVstand_upw UPW VSS 0\nVstand_dnw DNW VSS 0\n", ["s"]),
    "mode": (["xmode"], "", ["narrow", "wide", "fbrst"]),
}


def owned(group, node):
    """Whether a node's operating point is taken from this group's own run."""
    names, _, nets = GROUPS[group]
    if not node.startswith("xdut."):
        return False
    inner = node[len("xdut."):]
    return inner.split(".")[0] in names if "." in inner else inner in nets


def group_top(root, names, stand_ins):
    """The top level with only some blocks, and stand-ins for what they need from the others."""
    kept = []
    for line in (root / "spice/mostrel.spice").read_text().split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and words[0].lower() not in names:
            continue
        kept.append(stand_ins + line if line.lower().startswith(".ends") else line)
    return "\n".join(kept)


def initial_conditions(root, folder, header, netlist, corner, band):
    """.ic lines from each group's own operating point."""
    lines = []
    for group, (names, stand_ins, _) in GROUPS.items():
        top = folder / f"top_{group}.spice"
        top.write_text(group_top(root, names, stand_ins))
        text = deck(root, header, netlist, corner, band, [], "").replace(f'"{root}/spice/mostrel.spice"', f'"{top}"')
        nodes = folder / f"op_{group}.txt"
        path = folder / f"op_{group}.cir"
        # The kit-cell groups converge with some settings and not others, and these runs only give
        # starting values, so each setting is tried in turn.
        for attempt, options in enumerate(["", ".options gmin=1e-10", ".options rshunt=1e9"]):
            nodes.unlink(missing_ok=True)
            path.write_text(text.replace("\n.end\n", f"\n{options}\n.control\nop\nwrnodev {nodes}\n.endc\n.end\n"))
            done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=1800)
            path.with_suffix(f".{attempt}.log").write_text(done.stdout + done.stderr)
            found = re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)", nodes.read_text()) if nodes.exists() else []
            if not (done.returncode or not found or re.search(r"(?im)^error|dc solution failed", done.stdout + done.stderr) or any(
                    "nan" in value.lower() for _, value in found)):
                break
        else:
            raise BenchError(f"the {group} group's operating point did not converge; see {path.with_suffix('.*.log')}")
        lines += [f".ic v({node}) = {value}" for node, value in found if owned(group, node)]
    if not lines:
        raise BenchError("no initial conditions came from the groups")
    return "\n".join(lines)


class Session:
    """ngspice in pipe mode, so that the transient can stop, be measured, be changed and resume."""

    def __init__(self, path):
        self.log_path = path.with_suffix(".log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True, cwd=path.parent)
        self.count = 0
        self.seen = 0

    def __enter__(self):
        return self

    def __exit__(self, *_):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def send(self, commands, limit_s):
        self.count += 1
        marker = f"bench_marker_{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        start = time.time()
        while True:
            with open(self.log_path, "rb") as handle:
                handle.seek(self.seen)
                raw = handle.read()
            text = raw.decode(errors="replace")
            if re.search(rf"(?m)^{marker}\s*$", text):
                break
            if "Run Spice anyway" in text:
                raise BenchError(f"ngspice could not expand the netlist; see {self.log_path}")
            if self.process.poll() is not None:
                raise BenchError(f"ngspice ended early; see {self.log_path}")
            if time.time() - start > limit_s:
                raise BenchError(f"ngspice took over {limit_s:.0f} s; see {self.log_path}")
            time.sleep(0.5)
        self.seen += len(raw)
        if errors := re.findall(r"(?im)^.*(?:\berror\b|timestep too small|singular matrix|aborted).*$", text):
            raise BenchError(f"ngspice: {errors[0].strip()}; see {self.log_path}")
        return text

    def run_to(self, stop, first=False):
        if first:
            return self.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=10", f"stop when time > {stop:.6e}",
                              f"tran {STEP} {LONGEST:.6e}"], 3600)
        return self.send(["delete all", f"stop when time > {stop:.6e}", "resume"], 3600)

    def cpu_s(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def quit(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=120)


def main():
    root = Path.cwd().resolve()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = BANDS[corner]

    # device ratings over the whole run, start-up included
    text = Path(netlist).read_text() + "\n" + (root / "spice/mostrel.spice").read_text()
    # Kit standard cells are rated by the kit and are not opened.
    found = netflat.devices(netflat.parse(text), "mostrel", "xdut", PORTS, closed=KIT_CELL)
    rating_lines, rating_nodes, lv_count, hbt_count = netflat.rating_measures(found)
    saves = sorted({*(name for name in WATCHED if name.startswith("v(")), *(f"v({node})" for node in rating_nodes),
                    *(name for name in WATCHED if "#" in name)})

    initial = initial_conditions(root, folder, header, netlist, corner, band)
    # VCTRL and Cz start at VMID, and the ring gets a kick so that it starts at once.
    initial = re.sub(r"(?m)^\.ic v\(xdut\.ring_p\) = (\S+)", lambda m: f".ic v(xdut.ring_p) = {float(m[1]) + 0.03:.6f}", initial)
    initial += "\n.ic v(xdut.vctrl) = 0.6 v(xdut.xlf.nz) = 0.6"
    path = folder / "loop.cir"
    path.write_text(deck(root, header, netlist, corner, band, saves, initial))
    data_path = folder / "loop.dat"
    with Session(path) as session:

        # power-up and the timing slice
        session.run_to(SLICE_START, first=True)
        cpu_start = session.cpu_s()
        session.send([f"wrdata {data_path} v(fb200)"], 600)
        rows_start = lockmeas.read_wrdata(data_path, ["v(fb200)"])["time"].size
        session.run_to(SLICE_END)
        slice_cpu = session.cpu_s() - cpu_start
        session.send([f"wrdata {data_path} v(fb200) v(xdut.ref200)"], 600)
        data = lockmeas.read_wrdata(data_path, ["v(fb200)", "v(xdut.ref200)"])
        slice_rate = (data["time"].size - rows_start) / max(slice_cpu, 1e-3)

        # the reference starts so that its 200 MHz edge leads a feedback edge by 1 ns
        fb_edges = lockmeas.crossings(data["time"], data["v(fb200)"], vdd / 2)
        fb_edges = fb_edges[fb_edges > SLICE_START]
        if fb_edges.size < 3:
            raise BenchError(f"the feedback divider gave {fb_edges.size} edges in the slice")
        period = float(np.mean(np.diff(fb_edges)))
        count = int(np.ceil((SLICE_END + 15e-9 - fb_edges[-1]) / period))
        target = fb_edges[-1] + count * period
        ref200_high = data["v(xdut.ref200)"][-1] > vdd / 2
        first_rise = target - WIDE_ERROR - REF_DIVIDER_DELAY - 2.5e-9 * ref200_high
        start = first_rise - 5e-9 * np.floor((first_rise - SLICE_END - 1e-9) / 5e-9)
        release = target - WIDE_ERROR - 2e-9
        session.send([f"alter @vref[pulse] = [ 0 {vdd} {start:.6e} 50p 50p 1.2n 2.5n ]",
                      f"alter @vwrst[pwl] = {pwl_release(release, vdd)}", f"alter @vclr[pwl] = {pwl_release(release, vdd)}"], 600)

        # the lock run, in chunks, until the last ten reference cycles hold
        stop = release + FIRST_CHECK
        session.run_to(stop)
        while True:
            session.send([f"wrdata {data_path} " + " ".join(WATCHED)], 600)
            data = lockmeas.read_wrdata(data_path, WATCHED)
            figures = measure(data, vdd)
            if figures["locked"] or stop >= LONGEST - 1e-12:
                break
            stop = min(stop + CHUNK, LONGEST)
            session.run_to(stop)
        cpu = session.cpu_s()
        log = session.send(rating_lines or ["echo no devices"], 1800)
        session.quit()
    lv_max, vce_max = netflat.read_ratings(log, lv_count, hbt_count)

    ref_edges = lockmeas.crossings(data["time"], data["v(xdut.ref200)"], vdd / 2)
    fb_edges = lockmeas.crossings(data["time"], data["v(fb200)"], vdd / 2)
    first = ref_edges[ref_edges > release][0]
    opening = lockmeas.phase_errors([first], fb_edges)[0]
    np.savez_compressed(folder / "lock_transient.npz", time=data["time"], vctrl=data["v(xdut.vctrl)"],
                        narrow=data["v(narrow)"], ref=data["v(cfg_clk)"], fb=data["v(fb100)"], release=release)

    print(f"slice_steps_per_s = {slice_rate:.1f}")
    print(f"wide_error_ns = {abs(opening) * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"run_us = {(data['time'][-1] - release) * 1e6:.4f}")
    if lv_max is not None:
        print(f"lv_vmax_v = {lv_max:.4f}")
    if vce_max is not None:
        print(f"hbt_vce_max_v = {vce_max:.4f}")
    if figures["narrow_s"] is None:
        raise BenchError("the loop never moved to narrow mode")
    print(f"narrow_start_us = {(figures['narrow_s'] - release) * 1e6:.4f}")
    if not np.isfinite(figures["lock_deg"]):
        raise BenchError("narrow mode began, but the last ten reference cycles could not be measured")
    print(f"lock_deg = {figures['lock_deg']:.4f}")
    print(f"lock_ppm = {figures['lock_ppm']:.4g}")
    print(f"power_mw = {figures['power_mw']:.3f}")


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
    except (BenchError, lockmeas.MeasureError, netflat.NetlistError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
