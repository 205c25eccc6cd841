"""Sampled loop model of Mostrel at one corner, fed by block runs made here (command bench `model`)."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import loop, measure  # noqa: E402
from model.params import LoopParams, RingCurve, save_params  # noqa: E402
from model.relock import relock_time  # noqa: E402
import ring_post  # noqa: E402

CHANNELS = (24, 28, 32)
BANDS = 8
COLD_C, HOT_C = -40.0, 125.0
BW_WINDOW_MHZ = (2.5, 5.5)
JOBS = (2, 3)  # block runs at a time: the first on a busy machine, up to the second where cores stand idle
RJ_CORNERS = ("slow",)  # the specification sets random jitter at the slow corner

# RING STAIRCASE
RING_START = 4e-9
RING_HOLD = 3e-9
RING_WINDOW = 2e-9
RING_LEVELS = [0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1]
PUSH_BAND = 4

# SETTLED RING
# A tran starts with the ring balanced and still. Its cascode base line (2.4 pF) and thermal
# nodes then take tens of ns to reach the running state, and a VCTRL step moves the base line
# again, so the lock bands at the corner's own temperature are read once more, each level from
# its own operating point after RING_LEAD. The staircase tables stay for the other bands and the
# two temperature ends.
RING_LEAD = 20e-9
RING_SETTLED_WINDOW = 2.5e-9
RING_STEP_AT = 60e-9  # 25 mV VCTRL step, after the start has settled
RING_STEP_SPAN = 201e-9
GMIN_RETRIES = [1e-11, 1e-10]
# Each ngspice run is guarded against a hang only. Under a full CI load a run takes several times
# its time alone, so the guard is the longest bench's own time-out and that time-out decides.
RUN_GUARD_S = 5400

# The ring's operating point can stall in its reference HBT, and which bands and temperatures
# fail moves with gmin and with the starting VCTRL (at tt, bands 1 and 2 at 27 C failed at both
# gmin 1e-12 and 1e-10 from 0.6 V). A failed deck is run again from these (VCTRL, gmin) pairs in
# turn; VCTRL reaches the first step before anything is measured.
RING_RETRIES = [(0.3, None), (0.9, None), (0.6, 1e-11), (0.3, 1e-11), (0.6, 1e-10), (0.9, 1e-10)]
PUSH_VREG = (2.45, 2.55)

# PUMP SWEEP
PUMP_POINTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]

# NARROW CHARGE AT LOCK
# Each lock VCTRL costs narrow-path runs of 2.7 minutes at tt and 5 at slow, so only the 3.2 GHz
# channel's is measured and the model scales its table by the pump sweep's current elsewhere.
NARROW_CHANNEL = 32

# PUMP CHARGE PER COMPARISON
# The charge grows more slowly than the error, so the table spans the loop's errors and its
# smallest step gives the small-signal gain.
CHARGE_ERRORS = {"narrow": [-500e-12, -200e-12, -50e-12, 0.0, 50e-12, 200e-12, 500e-12],
                 "wide": [-2000e-12, -500e-12, -150e-12, 0.0, 150e-12, 500e-12, 2000e-12]}
CHARGE_PERIOD = {"narrow": 10e-9, "wide": 5e-9}
CHARGE_EDGE = 3  # the comparison integrated, after the PFDs have settled
CHARGE_START = 3e-9  # after the earliest feedback edge, 2 ns ahead

# INDICATOR
LSI_CLEAR = 30e-9
LSI_ERROR = 250e-12
LSI_STOP = 0.95e-6
WIDE_PERIOD = 5e-9

# REGULATOR
LDO_STEP = 0.2e-6
LDO_STOP = 1.5e-6

# Bias currents stand for the bias block's copies, VBG over rppd, so they follow the corner's rppd
BIAS = "{20u*260/rsh_rppd}"


class BenchError(RuntimeError):
    pass


# DECKS
def deck(title, context, body, header=None):
    return f"""* {title}
.include "{header or context['header']}"
.include "{context['netlist']}"

{body}
.options method=trap
.end
"""


def band_bits(band, high="{vdd}"):
    return [high if (band >> bit) & 1 else "0" for bit in range(3)]


def staircase(levels, start, hold, first=0.6):
    points = [f"0 {first}"]
    for k, level in enumerate(levels):
        at = start + k * hold
        points.append(f"{at - 100e-12:.4e} {points[-1].split()[-1]} {at:.4e} {level}")
    return "PWL(" + " ".join(points) + ")"


def ring_deck(context, band, header, data, push, first=0.6, gmin=None):
    """The ring with its real loads (cml_div2 into cml2cmos, and cml_buf into 100 fF), VCTRL
    stepped through RING_LEVELS in one transient.

    The divide-by-6/7/8 behind cml2cmos is 12 fF for its clock gates. At slow, 125 C and band 7
    the seven frequencies agreed to five digits with and without the divider in place, which took
    a third of the run's time, and its dynamic nodes have no operating point of their own."""
    levels = list(RING_LEVELS)
    vreg_wave = "2.5"
    stop = RING_START + len(levels) * RING_HOLD
    if push:
        levels += [0.6, 0.6]
        start = RING_START + len(RING_LEVELS) * RING_HOLD
        vreg_wave = (f"PWL(0 2.5 {start - 100e-12:.4e} 2.5 {start:.4e} {PUSH_VREG[0]} "
                     f"{start + RING_HOLD - 100e-12:.4e} {PUSH_VREG[0]} {start + RING_HOLD:.4e} {PUSH_VREG[1]})")
        stop = RING_START + len(levels) * RING_HOLD
    body = ring_body(band, staircase(levels, RING_START, RING_HOLD, first), vreg_wave) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p {stop:.4e} 0 5p
let d = v(ringp) - v(ringn)
wrdata {data} d
.endc"""
    ends = [RING_START + (k + 1) * RING_HOLD for k in range(len(levels))]
    text = deck(f"Ring tuning staircase, band {band}", context, body, header)
    if gmin is not None:
        text = text.replace(".options method=trap\n", f".options method=trap gmin={gmin}\n")
    return text, ends


def ring_body(band, vctrl_source, vreg="2.5"):
    b0, b1, b2 = band_bits(band)
    return f"""* SUPPLIES AND BIAS
Vreg vreg 0 {vreg}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl_source}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Iring 0 ib_ring {BIAS}
Idiv 0 ib_div {BIAS}
Ibuf 0 ib_buf {BIAS}
Ic2c 0 ib_c2c {BIAS}

* RING AND ITS LOADS
xring vreg 0 vctrl b0 b1 b2 ib_ring ringp ringn ring
xdiv vreg 0 ib_div ringp ringn divp divn cml_div2
xc2c vreg vdd 0 ib_c2c divp divn fb1600 cml2cmos
Cdiv8 fb1600 0 12f $ the divide-by-6/7/8's clock gates
xbuf vreg 0 ib_buf ringp ringn bufp bufn cml_buf
Cw_ringp ringp 0 8f $ 80 um Metal3, as at the top level
Cw_ringn ringn 0 8f
Cbufp bufp 0 100f
Cbufn bufn 0 100f
Ikick ringp 0 pulse(0 1m 0.1n 20p 20p 100p)
"""


def with_gmin(text, gmin):
    if gmin is None:
        return text
    return text.replace(".options method=trap\n", f".options method=trap gmin={gmin}\n")


# HBTs whose thermal nodes are held at the start of a settled level, by instance and source prefix
HELD_HBTS = {
    "xring": ("hr", "xqref xqcopy xqstack xq0p xq0n xqd0p xqd0n xql0p xql0n xqls0 xqc00 xqc01 xqc02 xqc03 xqc04 "
                    "xqc05 xqc06 xqc07 xq1p xq1n xqd1p xqd1n xql1p xql1n xqls1 xqc10 xqc11 xqc12 xqc13 xqc14 xqc15 "
                    "xqc16 xqc17 xq2p xq2n xqd2p xqd2n xql2p xql2n xqls2 xqc20 xqc21 xqc22 xqc23 xqc24 xqc25 xqc26 "
                    "xqc27"),
    "xdiv": ("hd", "xqref xqcopy xqbias xqfp xqfn xqfsp xqfsn xqmdp xqmdn xqmhp xqmhn xqmcp xqmcn xqsdp xqsdn xqshp "
                   "xqshn xqscp xqscn"),
    "xbuf": ("hb", "xqref xqcopy xqbias xqp xqn xqt"),
    "xc2c": ("hc", "xqd xqsp xqsn"),
}
HELD_STOP = 7e-9  # a held level runs this long, and is read over its last RING_SETTLED_WINDOW


def held_nodes():
    """(source name, node) of every node held at the start of a settled level."""
    nodes = [("vh_stack", "xring.stack")]
    for instance, (prefix, names) in HELD_HBTS.items():
        nodes += [(f"v{prefix}_{name}", f"{instance}.{name}.t") for name in names.split()]
    return nodes


def settled_deck(context, band, header, data, gmin=None):
    """The ring with its staircase deck's loads, every level read after the ring has settled.

    The first level starts still and is read after RING_LEAD. Each later level starts from the
    still operating point at its own VCTRL, with the cascode base line and the HBT thermal nodes
    pulled over the first 0.3 ns to the running values of the level before, each moved by the
    step of its still operating point between the two levels, and let go at 1.5 ns. The hold is
    off through the operating point, which it often stopped from converging."""
    nodes = held_nodes()
    holds = ["* START STATE", "Ven en 0 0", "Vrelease release 0 pwl(0 0 0.3n 1 1.5n 1 1.6n 0)",
             "Bhold hold 0 v = v(en) * v(release)"]
    for source, node in nodes:
        net = source[1:]
        holds += [f"B{net} {node} 0 i = v(hold) * (v({node}) - v({net}))", f"{source} {net} 0 0"]
    runs = []
    for k, level in enumerate(RING_LEVELS):
        runs += [f"alter vctrl dc = {level}", "alter ven dc = 0", "op"]
        for source, node in nodes:
            # dc carries the offset from the still point, acmag the still point itself
            runs += [f"let y = @{source}[dc] + v({node})", f"alter {source} dc = $&y",
                     f"let y = v({node})", f"alter {source} acmag = $&y"]
        if k == 0:
            runs.append(f"tran 5p {RING_LEAD + RING_SETTLED_WINDOW:.4e} {RING_LEAD:.4e} 5p")
        else:
            runs += ["alter ven dc = 1", f"tran 5p {HELD_STOP:.4e} {HELD_STOP - RING_SETTLED_WINDOW:.4e} 5p"]
        runs += ["let d = v(ringp) - v(ringn)", f"let levelcol = 0 * time + {level}", f"wrdata {data} levelcol d"]
        if k == 0:
            runs.append("set appendwrite")
        if k < len(RING_LEVELS) - 1:
            runs += ["let n = length(time)",
                     "let weight = (time[1,n-1] - time[0,n-2]) * (time[1,n-1] gt (time[n-1] - 1n))"]
            for source, node in nodes:
                runs += [f"let y = v({node})", f"let y = mean(weight * y[1,n-1]) / mean(weight) - @{source}[acmag]",
                         f"alter {source} dc = $&y"]
    body = ring_body(band, "0.6") + "\n".join(holds) + f"""

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
{chr(10).join(runs)}
.endc"""
    return with_gmin(deck(f"Settled ring levels, band {band}", context, body, header), gmin)


def ring_blocks(path):
    try:
        return ring_post.read_blocks(str(path), 3)
    except ring_post.BenchError as error:
        raise BenchError(str(error)) from None


def settled_result(path, band):
    blocks = ring_blocks(path)
    levels = [round(float(block[0, 1]), 3) for block in blocks]
    if levels != [round(level, 3) for level in RING_LEVELS]:
        raise BenchError(f"{path.name}: levels {levels}, not {RING_LEVELS}")
    try:
        return np.array([ring_post.frequency(block[:, 0], block[:, 2], cycles=2) for block in blocks])
    except ring_post.BenchError as error:
        raise BenchError(f"{path.name}: band {band}: {error}") from None


def ring_step_deck(context, band, vctrl, header, data, gmin=None):
    """The ring with its staircase deck's loads, VCTRL stepped by 25 mV once the start has settled."""
    wave = (f"PWL(0 {vctrl:.4f} {RING_STEP_AT:.4e} {vctrl:.4f} {RING_STEP_AT + 100e-12:.4e} "
            f"{vctrl + ring_post.STEP_V:.4f})")
    body = ring_body(band, wave) + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 5p {RING_STEP_AT + RING_STEP_SPAN:.4e} {RING_STEP_AT - 25e-9:.4e} 5p
let d = v(ringp) - v(ringn)
wrdata {data} v(vctrl) d
.endc"""
    return with_gmin(deck(f"Ring VCTRL step, band {band}", context, body, header), gmin)


def ring_step_result(path):
    """The slow part's share of a VCTRL step (a fraction), its time constant and the settling time."""
    blocks = ring_blocks(path)
    if len(blocks) != 1:
        raise BenchError(f"{path.name}: {len(blocks)} step runs, not one")
    time_s, vctrl, signal = blocks[0][:, 0], blocks[0][:, 1], blocks[0][:, 2]
    try:
        settle, slow_pct = ring_post.step_response(time_s, vctrl, signal)
        tau = ring_post.slow_time_constant(time_s, vctrl, signal)
    except ring_post.BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None
    return slow_pct / 100, tau, settle


def lock_bands(table):
    return {n: loop.channel(table, n)[:2] for n in CHANNELS}


PUMP_SWEEP_POINTS = 61  # OUT from 0 to 1.2 V in 20 mV steps


def pump_deck(context, data):
    """Pump currents against OUT from dc sweeps, each pump loaded by the filter."""
    pumps = []
    for cell, mode in (("cp_narrow", "n"), ("cp_wide", "w")):
        for side in ("up", "dn"):
            name = f"{mode}{side}"
            up, dn = ("{vdd}", "0") if side == "up" else ("0", "{vdd}")
            pumps.append(f"""I{name} 0 ib_{name} {BIAS}
V{name}_up {name}_ups 0 {up}
R{name}_up {name}_ups {name}_upi 50
V{name}_upb {name}_upbs 0 {dn}
R{name}_upb {name}_upbs {name}_upbi 50
V{name}_dn {name}_dns 0 {dn}
R{name}_dn {name}_dns {name}_dni 50
V{name}_dnb {name}_dnbs 0 {up}
R{name}_dnb {name}_dnbs {name}_dnbi 50
Vo_{name} out_{name} 0 0.6
x{name} vdd 0 ib_{name} vdd {name}_upi {name}_upbi {name}_dni {name}_dnbi out_{name} {cell}
xlf_{name} vdd vreg 0 out_{name} vmid 0 0 loop_filter""")
    sweeps = "\n".join(f"dc vo_{name} 0 1.2 0.02\nwrdata {data}_{name}.dat i(vo_{name})"
                        for name in ("nup", "ndn", "wup", "wdn"))
    body = f"""* SUPPLIES
Vdd vdd 0 {{vdd}}
Vreg vreg 0 2.5
Vmid vmid 0 0.6

* PUMPS
{chr(10).join(pumps)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{sweeps}
.endc"""
    return deck("Pump currents against VCTRL", context, body)


def charge_deck(context, mode):
    """Net charge of one comparison into VCTRL held at 0.6 V, at each error of CHARGE_ERRORS, for
    the PFD and pump pair of `mode` at its own reference rate. Written to charge_MODE.dat, with the
    UP output of the pair without error in charge_MODE_up.dat."""
    cell = {"narrow": "cp_narrow", "wide": "cp_wide"}[mode]
    data = f"charge_{mode}.dat"
    period = CHARGE_PERIOD[mode]
    high = period / 2 - 50e-12
    start = CHARGE_START + CHARGE_EDGE * period - period / 2
    cases, measures, names = [], [], []
    for index, error in enumerate(CHARGE_ERRORS[mode]):
        name = f"{mode[0]}{index}"
        names.append(name)
        cases.append(f"""Vr{name} r{name}_s 0 pulse(0 {{vdd}} {CHARGE_START:.4e} 50p 50p {high:.4e} {period:.4e})
Rr{name} r{name}_s r{name} 50
Vf{name} f{name}_s 0 pulse(0 {{vdd}} {CHARGE_START + error:.4e} 50p 50p {high:.4e} {period:.4e})
Rf{name} f{name}_s f{name} 50
I{name} 0 ib{name} {BIAS}
xpfd{name} vdd 0 r{name} f{name} 0 up{name} upb{name} dn{name} dnb{name} pfd
xcp{name} vdd 0 ib{name} vdd up{name} upb{name} dn{name} dnb{name} o{name} {cell}
Vo{name} o{name} 0 0.6""")
        measures.append(f"meas tran q_{name} integ i(vo{name}) from={start:.4e} to={start + period:.4e}")
    stop = CHARGE_START + (CHARGE_EDGE + 1) * period
    zero = f"up{mode[0]}{CHARGE_ERRORS[mode].index(0.0)}"
    body = f"""* SUPPLY
Vdd vdd 0 {{vdd}}

* PFD AND PUMP PAIRS
{chr(10).join(cases)}

* The pulses at the smallest errors are 50 ps wider than the reset pulse, so the step stays at
* 5 ps: at 20 ps the narrow pair's charge for 50 ps moved by 13%.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5p {stop:.4e} 0 5p
wrdata charge_{mode}_up.dat v({zero})
{chr(10).join(measures)}
echo "charges" > {data}
{chr(10).join(f'echo "q_{name} $&q_{name}" >> {data}' for name in names)}
.endc"""
    return deck(f"Pump charge per comparison, {mode}", context, body)


def filter_deck(context, data):
    """The filter's admittance at VCTRL 0.6 V in narrow and wide mode."""
    body = f"""* SUPPLIES
Vdd vdd 0 {{vdd}}
Vreg vreg 0 2.5
Vmid vmid 0 0.6

* FILTER
Vf vf 0 dc 0.6 ac 1
Vnarrow wide_n 0 0
Vwide wide_w 0 {{vdd}}
xlfn vdd vreg 0 vf vmid wide_n 0 loop_filter
Vfw vfw 0 dc 0.6 ac 1
xlfw vdd vreg 0 vfw vmid wide_w 0 loop_filter

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 1k 10g
let yr = -real(i(vf))
let yi = -imag(i(vf))
let wr = -real(i(vfw))
let wi = -imag(i(vfw))
wrdata {data} yr yi wr wi
.endc"""
    return deck("Loop filter admittance", context, body)


def ring_load_deck(context, data):
    """The ring's VCTRL load by ac at 0.6 V, in the middle band."""
    b0, b1, b2 = band_bits(4)
    body = f"""* SUPPLIES AND BIAS
Vreg vreg 0 2.5
Vdd vdd 0 {{vdd}}
Vrc vctrl 0 dc 0.6 ac 1
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
Vb2 b2 0 {b2}
Iring 0 ib_ring {BIAS}
xring vreg 0 vctrl b0 b1 b2 ib_ring ringp ringn ring

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 1meg 100meg
let ci = -imag(i(vrc))
wrdata {data} ci
.endc"""
    return deck("The ring's VCTRL load", context, body)


def lsi_deck(context, data):
    """The wide PFD and the indicator, in step and with the feedback LSI_ERROR late, CLR falling
    at LSI_CLEAR; the PFD outputs are loaded by the wide pump's input gates."""
    cases = []
    for name, delay in (("q", 0.0), ("e", LSI_ERROR)):
        cases.append(f"""Vfb{name} fb{name}_s 0 pulse(0 {{vdd}} {1e-9 + delay:.4e} 50p 50p 2.45n 5n)
Rfb{name} fb{name}_s fb{name} 50
Ib{name} 0 ib{name} {BIAS}
xpfd{name} vdd 0 ref fb{name} 0 up{name} upb{name} dn{name} dnb{name} pfd
xlsi{name} vdd 0 up{name} dn{name} ib{name} clr s{name} lsi
xlu{name} lu{name} up{name} vdd vdd 0 sg13g2_nand2_2
xlub{name} lub{name} upb{name} 0 vdd 0 sg13g2_nor2_2
xld{name} ld{name} dnb{name} 0 vdd 0 sg13g2_nor2_2
xldb{name} ldb{name} dn{name} vdd vdd 0 sg13g2_nand2_2
xls{name} ls{name} vdd s{name} vdd vdd 0 sg13g2_dlhrq_1""")
    body = f"""* SUPPLY, CLEAR AND REFERENCE
Vdd vdd 0 {{vdd}}
Vclr clr_s 0 pwl(0 {{vdd}} {LSI_CLEAR:.4e} {{vdd}} {LSI_CLEAR + 50e-12:.4e} 0)
Rclr clr_s clr 50
Vref ref_s 0 pulse(0 {{vdd}} 1n 50p 50p 2.45n 5n)
Rref ref_s ref 50

* PFD AND INDICATOR
{chr(10).join(cases)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p {LSI_STOP:.4e} 0 100p
wrdata {data} v(upq) v(sq) v(se)
.endc"""
    return deck("Indicator delay and the wide PFD's reset pulse", context, body)


def ldo_deck(context, data):
    """The regulator from the bandgap, into current sinks built like the ring's tails, with one
    band's step (about 1.1 mA on 12 mA) at LDO_STEP. VMID comes from the bias block with PRESET high."""
    groups = [("a", 2, "vdd"), ("b", 6, "vdd"), ("c", 4, "vdd"), ("d", 1, "gband")]
    tails = []
    for name, units, gate in groups:
        tails.append(f"""xq{name}d vreg vreg t{name} 0 npn13G2 Nx={units}
xq{name}c t{name} stack e{name} 0 npn13G2 Nx={units}
xr{name} e{name} s{name} 0 rppd w={1.1 * units:.2f}u l=1.6u b=0
xm{name} s{name} {gate} 0 0 sg13_lv_nmos w={5 * units}u l=0.13u ng={2 * units}
Cw_t{name} t{name} 0 5f $ 50 um Metal2""")
    body = f"""* SUPPLIES
V33 vdd33 0 {{vdd33}}
Vdd vdd 0 {{vdd}}

* BANDGAP, BIAS AND REGULATOR
xbg vdd33 0 vbg bandgap
xbias vdd33 0 vbg vdd vmid ib_ring ib_div ib_buf ib_c2c ib_cpn ib_cpw ib_lsi bias
xldo vdd33 vdd 0 vbg vreg pgood_n ldo
Cw_vreg vreg 0 0.5p $ supply grid over the blocks
Rpg vdd pgood_n 100k
Rib1 ib_ring 0 10k
Rib2 ib_div 0 10k
Rib3 ib_buf 0 10k
Rib4 ib_c2c 0 10k
Rib5 ib_cpn 0 10k
Rib6 ib_cpw 0 10k
Rib7 ib_lsi 0 10k

* TAILS
Vstack stack 0 1.45 $ the ring's cascode base line
{chr(10).join(tails)}
Vband gband_s 0 pwl(0 0 {LDO_STEP:.4e} 0 {LDO_STEP + 50e-12:.4e} {{vdd}})
Rband gband_s gband 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(vmid)
tran 0.5n {LDO_STOP:.4e} 0 1n
wrdata {data} v(vreg)
.endc"""
    return deck("Regulator recovery after a band step", context, body)


# RUNS
def block_jobs(loadavg="/proc/loadavg"):
    """Block runs at a time. A fault's rerun of this bench finds the machine nearly idle, and there
    a third run shortens it; the figures do not depend on the count."""
    try:
        running = int(Path(loadavg).read_text().split()[3].split("/")[0]) - 1
    except (OSError, IndexError, ValueError):
        return JOBS[0]
    idle = len(os.sched_getaffinity(0)) - running
    return max(JOBS[0], min(JOBS[1], idle))


def temperature_header(context, temp_c):
    path = context["folder"] / f"header_{temp_c:+.0f}.spice"
    text = context["header_text"]
    if not re.search(r"(?im)^\.temp\s", text):
        raise BenchError("the corner's header has no .temp line")
    path.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {temp_c:g}", text))
    return path


def run(path, limit_s=None, variants=(), niceness=0):
    """One ngspice run; where its operating point fails, the next of `variants` (deck texts). The
    run's priority is lowered by `niceness`."""
    for attempt, text in enumerate([None, *variants]):
        if text is not None:
            path = path.with_name(f"{path.stem.split('_try')[0]}_try{attempt}.cir")
            path.write_text(text)
        try:
            return run_once(path, limit_s or RUN_GUARD_S, niceness)
        except BenchError:
            log = path.with_suffix(".log")
            if not log.exists() or "op failed" not in log.read_text():
                raise
    raise BenchError(f"no operating point for {path.name} in {len(variants) + 1} tries")


# A run fails on any of these lines. A "singular matrix" warning alone is not one: ngspice prints it
# while gmin stepping finds the operating point, and a point that stepping cannot find ends in
# "aborted" or an error; a sweep cut short is caught where its table is read.
FAILED_RUN = re.compile(r"(?im)^.*(?:\berror\b|timestep too small|aborted|solution failed).*$")


def failed_line(log):
    """The first line of an ngspice log that marks a failed run, or None."""
    found = FAILED_RUN.search(log)
    return found.group(0).strip() if found else None


def run_once(path, limit_s, niceness=0):
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=path.parent,
                              timeout=limit_s, preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took over {limit_s} s on {path.name}") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode or failed_line(log):
        raise BenchError(f"ngspice failed on {path.name}; see {path.with_suffix('.log')}")
    return log, time.time() - started


def read_columns(path, names):
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def measure_ring(context, temps):
    jobs = []
    for temp_c in temps:
        header = temperature_header(context, temp_c)
        for band in range(BANDS):
            push = band == PUSH_BAND and temp_c == context["temp"]
            data = f"ring_{temp_c:+.0f}_{band}.dat"
            text, ends = ring_deck(context, band, header, data, push)
            path = context["folder"] / f"ring_{temp_c:+.0f}_{band}.cir"
            path.write_text(text)
            variants = [ring_deck(context, band, header, data, push, first, gmin)[0] for first, gmin in RING_RETRIES]
            jobs.append((temp_c, band, push, path, data, ends, variants))
    return jobs


def ring_result(context, job):
    temp_c, band, push, path, data, ends, _ = job
    columns = read_columns(context["folder"] / data, ["d"])
    try:
        frequencies = measure.staircase_frequencies(columns["scale"], columns["d"], ends, RING_WINDOW)
    except measure.MeasureError as error:
        raise BenchError(f"{path.name}: {error}") from None
    table = frequencies[:len(RING_LEVELS)]
    pushing = None
    if push:
        low, high = frequencies[len(RING_LEVELS):]
        pushing = (high - low) / (PUSH_VREG[1] - PUSH_VREG[0])
    return temp_c, band, table, pushing


def pump_results(folder):
    pumps = {}
    for name in ("nup", "ndn", "wup", "wdn"):
        columns = read_columns(folder / f"pumps_{name}.dat", [f"i(vo_{name})"])
        sweep = np.asarray(columns["scale"])
        if len(sweep) != PUMP_SWEEP_POINTS or abs(sweep[0]) > 1e-6 or abs(sweep[-1] - 1.2) > 1e-6:
            raise BenchError(f"pumps_{name}.dat: the sweep of OUT from 0 to 1.2 V has {len(sweep)} points, "
                             f"not {PUMP_SWEEP_POINTS}")
        pumps[name] = (columns["scale"], columns[f"i(vo_{name})"])
    return pumps


def filter_results(folder):
    columns = read_columns(folder / "filter.dat", ["yr", "yi", "wr", "wi"])
    return {"narrow": (columns["scale"], columns["yr"] + 1j * columns["yi"]),
            "wide": (columns["scale"], columns["wr"] + 1j * columns["wi"])}


def charge_results(folder, modes=tuple(CHARGE_ERRORS)):
    """Net charge of one comparison at each error of CHARGE_ERRORS, by mode. Charge into VCTRL
    reads positive on the holding source, so it must rise with the error."""
    tables = {}
    for mode in modes:
        errors = CHARGE_ERRORS[mode]
        path = folder / f"charge_{mode}.dat"
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error}") from None
        found = dict(re.findall(r"(?m)^(q_[nw]\d)\s+(\S+)\s*$", text))
        try:
            charges = np.array([float(found[f"q_{mode[0]}{index}"]) for index in range(len(errors))])
        except (KeyError, ValueError):
            raise BenchError(f"{path}: the {mode} charges were not all measured") from None
        if np.any(np.diff(charges) <= 0):
            raise BenchError(f"{path}: the {mode} pump's charge does not rise with the error")
        tables[mode] = (np.array(errors), charges)
    return tables


def charge_reset(folder, mode):
    """The PFD's reset pulse, the median width of UP in the charge deck's pair without error, where
    the PFD drives its own pump."""
    columns = read_columns(folder / f"charge_{mode}_up.dat", [f"v(up{mode[0]}{CHARGE_ERRORS[mode].index(0.0)})"])
    value = columns[f"v(up{mode[0]}{CHARGE_ERRORS[mode].index(0.0)})"]
    try:
        return measure.pulse_width(columns["scale"], value, 0.5 * float(np.max(value)), CHARGE_START - 1e-9)
    except measure.MeasureError as error:
        raise BenchError(f"charge_{mode}_up.dat: {error}") from None


def small_signal(table):
    """Up and down charge per second of error over the table's steps either side of the point
    nearest zero."""
    errors, charges = (np.asarray(x, float) for x in table)
    zero = int(np.argmin(np.abs(errors)))
    if not 0 < zero < errors.size - 1:
        raise BenchError(f"the charge table has no point either side of {errors[zero] * 1e12:.0f} ps")
    up = (charges[zero + 1] - charges[zero]) / (errors[zero + 1] - errors[zero])
    down = (charges[zero] - charges[zero - 1]) / (errors[zero] - errors[zero - 1])
    return up, down


def small_results(folder):
    columns = read_columns(folder / "ring_load.dat", ["ci"])
    nearest = int(np.argmin(np.abs(columns["scale"] - 10e6)))
    return (pump_results(folder), filter_results(folder), float(columns["ci"][nearest]), float(columns["scale"][nearest]),
            charge_results(folder, ("wide",)))


def narrow_charge_run(pool, context, header, locks):
    """The narrow path's charge tables at the lock points `locks`, as a future of (tables, ring
    loads, seconds)."""
    import narrow_charge

    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", context["header_text"])
    if not found:
        raise BenchError("the corner's header sets no vdd")
    return pool.submit(narrow_charge.measure_tables, context, header, locks, float(found.group(1)))


def lsi_results(folder):
    columns = read_columns(folder / "lsi.dat", ["v(upq)", "v(sq)", "v(se)"])
    time_s, level = columns["scale"], 0.5 * float(np.max(columns["v(upq)"]))
    reset = measure.pulse_width(time_s, columns["v(upq)"], level, LSI_CLEAR)
    quiet = measure.first_rise(time_s, columns["v(sq)"], level, LSI_CLEAR) - LSI_CLEAR
    late = measure.first_rise(time_s, columns["v(se)"], level, LSI_CLEAR) - LSI_CLEAR
    threshold = measure.indicator_threshold(WIDE_PERIOD, reset, LSI_ERROR, quiet, late)
    return reset, quiet, late, threshold


def ldo_results(folder, log):
    columns = read_columns(folder / "ldo.dat", ["v(vreg)"])
    dip, recovery = measure.recovery(columns["scale"], columns["v(vreg)"], LDO_STEP)
    found = re.search(r"(?im)^v\(vmid\)\s*=\s*(\S+)", log)
    if not found:
        raise BenchError("the ldo run printed no VMID")
    return dip, recovery, float(found.group(1))


class RingTable:
    """The ring's table at the corner's own temperature with VMID, which is all that the band
    search and the lock point read, so that the noise runs can start before the other block
    runs have finished."""

    def __init__(self, vctrl, table, vmid_v, ref_hz=100e6):
        self.ring_vctrl_v, self.ring_hz = np.asarray(vctrl, float), np.asarray(table, float)
        self.vmid_v, self.ref_hz, self.bands = vmid_v, ref_hz, self.ring_hz.shape[0]

    def ring(self, band, which="nominal"):
        if which != "nominal":
            raise BenchError(f"only the corner's own ring table is known here, not the {which} one")
        return RingCurve(self.ring_vctrl_v, self.ring_hz[int(band)])


def nominal_table(ring, temp_c):
    """Bands x RING_LEVELS at one temperature from ring_result tuples."""
    rows = {band: table for found_c, band, table, _ in ring if found_c == temp_c}
    if sorted(rows) != list(range(BANDS)):
        raise BenchError(f"the ring at {temp_c:g} C was measured in bands {sorted(rows)}, not in all {BANDS}")
    return np.array([rows[band] for band in range(BANDS)])


# MODEL FIGURES
def pump_and_filter(pumps, admittance, charges):
    """LoopParams fields from the pump sweeps, each scaled to the small-signal charge per second
    of error of the charge tables, the charge tables and the filter's admittance. `charges` maps
    the wide mode to its table at 0.6 V and the narrow mode to a list of (VCTRL, table), one for
    each lock VCTRL. Between the narrow tables' VCTRLs the scale is taken linearly."""
    currents = {name: measure.pump_points(v, i, PUMP_POINTS) for name, (v, i) in pumps.items()}
    middle = PUMP_POINTS.index(0.6)
    for side, gain in zip(("up", "dn"), small_signal(charges["wide"])):
        currents[f"w{side}"] = np.asarray(currents[f"w{side}"]) * gain / currents[f"w{side}"][middle]
    narrow = sorted(charges["narrow"], key=lambda row: row[0])
    there = [vctrl for vctrl, _ in narrow]
    if np.any(np.diff(there) <= 0):
        raise BenchError(f"the narrow charge tables' VCTRLs {there} are not distinct")
    gains = [small_signal(table) for _, table in narrow]
    for index, side in enumerate(("up", "dn")):
        name = f"n{side}"
        sweep = pumps[name]
        scale = [gain[index] / measure.pump_points(*sweep, [vctrl])[0] for vctrl, gain in zip(there, gains)]
        currents[name] = np.asarray(currents[name]) * np.interp(PUMP_POINTS, there, scale)
    high = min(measure.compliance(*pumps["nup"], 0.6, True), measure.compliance(*pumps["wup"], 0.6, True))
    low = max(measure.compliance(*pumps["ndn"], 0.6, False), measure.compliance(*pumps["wdn"], 0.6, False))

    cp, rz, cz = measure.fit_filter(*admittance["narrow"])
    _, r_wide, _ = measure.fit_filter(*admittance["wide"])
    rs = 1 / (1 / r_wide - 1 / rz)
    return dict(vctrl_points_v=PUMP_POINTS,
                icp_narrow_up_a=currents["nup"], icp_narrow_dn_a=currents["ndn"],
                icp_wide_up_a=currents["wup"], icp_wide_dn_a=currents["wdn"],
                rz_ohm=rz, rs_ohm=rs, rs_switch_ohm=0.0, cz_f=cz, cp_f=cp,
                vctrl_low_v=low, vctrl_high_v=high,
                charge_narrow_vctrl_v=np.array(there),
                charge_narrow_error_s=np.array([table[0] for _, table in narrow]),
                charge_narrow_c=np.array([table[1] for _, table in narrow]),
                charge_wide_error_s=charges["wide"][0], charge_wide_c=charges["wide"][1])


def with_settled(table, settled):
    table = np.array(table, float)
    for band, row in settled.items():
        table[band] = row
    return table


def build_params(context, ring, small, lsi, ldo, settled, step):
    pumps, admittance, ring_imag, ring_f, charges = small
    reset, lsi_quiet, _, threshold = lsi
    dip, recovery, vmid = ldo

    tables = {temp_c: np.zeros((BANDS, len(RING_LEVELS))) for temp_c in {t for t, *_ in ring}}
    pushing = None
    for temp_c, band, table, push in ring:
        tables[temp_c][band] = table
        pushing = push if push is not None else pushing
    share, tau, _ = step
    return LoopParams(
        corner=context["corner"], ref_hz=100e6,
        **pump_and_filter(pumps, admittance, charges),
        pfd_reset_s=reset,
        c_ring_f=measure.gate_capacitance(ring_f, ring_imag),
        vmid_v=vmid, preset_tau_s=30e-9,
        temp_c=context["temp"], temp_cold_c=COLD_C, temp_hot_c=HOT_C,
        ring_vctrl_v=RING_LEVELS, ring_hz=with_settled(tables[context["temp"]], settled),
        ring_hz_cold=tables[COLD_C], ring_hz_hot=tables[HOT_C],
        pushing_hz_per_v=pushing, ring_slow_share=share, ring_slow_tau_s=tau,
        lsi_delay_s=lsi_quiet, lsi_threshold_s=threshold, ldo_recovery_s=recovery, ldo_dip_v=dip,
        source=f"model bench at {context['corner']}: pumps, filter, ring load, indicator, regulator and ring "
               f"at {context['temp']:g}, {COLD_C:g} and {HOT_C:g} C, bands {sorted(settled)} settled at "
               f"{context['temp']:g} C")


def noise_decks(noise_model, ring_only, context):
    """The noise estimate's ngspice runs at the band and VCTRL that the ring table gives."""
    setup = noise_model.prepare(ring_only, header=context["header"], netlist=context["netlist"],
                                workdir=context["folder"] / "noise")
    setup["vctrl_searched"] = setup["vctrl"]
    noise_model.run_decks(setup, context["corner"])
    return setup


def narrow_lines(params):
    """The narrow path's charge tables for the record, one set of lines for each lock VCTRL."""
    lines = []
    for index, (vctrl, errors, charges) in enumerate(params.charge_tables("narrow")):
        up, down = small_signal((errors, charges))
        lines += [f"narrow_{index}_vctrl_v = {vctrl:.4f}", f"narrow_{index}_gain_up_ua = {up * 1e6:.2f}",
                  f"narrow_{index}_gain_dn_ua = {down * 1e6:.2f}"]
        for k, (error, charge) in enumerate(zip(errors, charges)):
            lines += [f"narrow_{index}_error_{k}_ps = {error * 1e12:.1f}", f"narrow_{index}_q_{k}_fc = {charge * 1e15:.3f}"]
    return lines


def loop_figures(params):
    """Lock point, bandwidths and peaking of every channel at each temperature table."""
    rows = []
    for which in ("nominal", "cold", "hot"):
        for n in CHANNELS:
            band, vctrl, gain, overflow = loop.channel(params, n, which)
            narrow, peak = loop.bandwidth(params, n=n, band=band, mode="narrow", vctrl=vctrl, table=which)
            wide, wide_peak = loop.bandwidth(params, n=n, band=band, mode="wide", vctrl=vctrl, table=which)
            rows.append(dict(table=which, n=n, band=band, vctrl=vctrl, kvco=gain, overflow=overflow,
                             narrow=narrow, peak=peak, wide=wide, wide_peak=wide_peak))
    return rows


def drift(params, calibrated, held):
    """VCTRL that holds each channel after the band search at one temperature end, on the other."""
    found = []
    for n in CHANNELS:
        band, _, _, _ = loop.channel(params, n, calibrated)
        found.append((n, band, loop.lock_point(params, n, band, held)))
    return found


def settled_shift_ppm(quick, settled):
    """Largest move of a staircase point when read settled, in ppm, with its sign."""
    moves = [1e6 * (row / quick[band] - 1) for band, row in settled.items()]
    moves = np.concatenate(moves)
    return float(moves[np.argmax(np.abs(moves))])


def report(params, rows, relock, first, cold_to_hot, hot_to_cold):
    lines = []
    for row in rows:
        lines.append(f"bw_narrow_mhz = {row['narrow'] / 1e6:.4f}")
    narrow = [row["narrow"] / 1e6 for row in rows]
    lines.append(f"bw_narrow_min_mhz = {min(narrow):.4f}")
    lines.append(f"bw_narrow_max_mhz = {max(narrow):.4f}")
    lines.append(f"bw_narrow_worst_mhz = {measure.farthest_from_window(narrow, *BW_WINDOW_MHZ):.4f}")
    for row in rows:
        lines.append(f"peaking_narrow_db = {max(row['peak'], 0.0):.4f}")
    for row in rows:
        lines.append(f"bw_ratio = {row['wide'] / row['narrow']:.4f}")
    for row in rows:
        lines.append(f"bw_wide_mhz = {row['wide'] / 1e6:.4f}")
    for row in rows:
        if row["table"] == "nominal":
            n = row["n"]
            lines.append(f"band_n{n} = {row['band']}")
            lines.append(f"vctrl_n{n}_v = {row['vctrl']:.4f}")
            lines.append(f"kvco_n{n}_mhz_per_v = {row['kvco'] / 1e6:.2f}")
            lines.append(f"kvco_f_n{n}_per_v = {row['kvco'] / (n * params.ref_hz):.4f}")
    for _, _, v in cold_to_hot:
        lines.append(f"vctrl_drift_cold_to_hot_v = {v:.4f}")
    for _, _, v in hot_to_cold:
        lines.append(f"vctrl_drift_hot_to_cold_v = {v:.4f}")
    lines.append(f"relock_us = {relock:.4f}")
    lines.append(f"first_lock_us = {first:.4f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-params", type=Path, help="also write the measured parameters here")
    args = parser.parse_args()

    try:
        context = dict(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                       folder=Path(os.environ["SIGNOFF_DIR"]), corner=os.environ["SIGNOFF_CORNER"])
        context["header_text"] = context["header"].read_text()
        context["netlist"].read_text()
        temp = re.search(r"(?im)^\.temp\s+(\S+)", context["header_text"])
        context["temp"] = float(temp.group(1)) if temp else float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, OSError) as error:
        sys.exit(f"model bench: no signoff context ({error})")
    folder = context["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        from model import noise as noise_model
    except ImportError:
        noise_model = None

    try:
        # DECKS
        small = [folder / "pumps.cir", folder / "filter.cir", folder / "ring_load.cir", folder / "charge_wide.cir"]
        small[0].write_text(pump_deck(context, "pumps"))
        small[1].write_text(filter_deck(context, "filter.dat"))
        small[2].write_text(ring_load_deck(context, "ring_load.dat"))
        small[3].write_text(charge_deck(context, "wide"))
        lsi = folder / "lsi.cir"
        lsi.write_text(lsi_deck(context, "lsi.dat"))
        ldo = folder / "ldo.cir"
        ldo.write_text(ldo_deck(context, "ldo.dat"))
        temps = sorted({context["temp"], COLD_C, HOT_C})
        ring_jobs = measure_ring(context, temps)

        # RUNS
        # The regulator (for VMID) and the ring at the corner's own temperature run first. From them
        # the noise estimate knows its band and VCTRL, and at the corners that judge random jitter its
        # runs go on beside the remaining block runs.
        nominal = [job for job in ring_jobs if job[0] == context["temp"]]
        others = [job for job in ring_jobs if job[0] != context["temp"]]
        first = [(ldo, ())] + [(job[3], job[6]) for job in nominal]
        rest = [(lsi, ())] + [(path, ()) for path in small] + [(job[3], job[6]) for job in others]
        # The lock bands of the staircase table are read again from settled levels, and the ring's
        # VCTRL step runs at the 3.2 GHz lock point, ahead of the other block runs, since the noise
        # runs wait for them. A band that the settled rows move the search to is read in a second
        # round.
        with ThreadPoolExecutor(block_jobs()) as pool, ThreadPoolExecutor(1) as beside:
            runs = {path: pool.submit(run, path, variants=tries) for path, tries in first}
            for job in nominal:
                runs[job[3]].result()
            ring_first = [ring_result(context, job) for job in nominal]
            vmid = ldo_results(folder, runs[ldo].result()[0])[2]
            quick = nominal_table(ring_first, context["temp"])
            header = temperature_header(context, context["temp"])
            band, vctrl = lock_bands(RingTable(RING_LEVELS, quick, vmid))[32]
            step_path = folder / "ring_step.cir"
            step_path.write_text(ring_step_deck(context, band, vctrl, header, "ring_step.dat"))
            runs[step_path] = pool.submit(run, step_path, variants=[
                ring_step_deck(context, band, vctrl, header, "ring_step.dat", gmin) for gmin in GMIN_RETRIES])
            settled = {}
            for round_index in range(2):
                wanted = {band for band, _ in lock_bands(RingTable(RING_LEVELS, with_settled(quick, settled),
                                                                   vmid)).values()} - set(settled)
                paths = {}
                for band in sorted(wanted):
                    path = folder / f"ring_settled_{band}.cir"
                    data = f"ring_settled_{band}.dat"
                    path.write_text(settled_deck(context, band, header, data))
                    runs[path] = pool.submit(run, path, variants=[settled_deck(context, band, header, data, gmin)
                                                                  for gmin in GMIN_RETRIES])
                    paths[band] = path
                if round_index == 0:
                    runs.update({path: pool.submit(run, path, variants=tries) for path, tries in rest})
                for band, path in paths.items():
                    runs[path].result()
                    settled[band] = settled_result(folder / f"ring_settled_{band}.dat", band)
            ring_only = RingTable(RING_LEVELS, with_settled(quick, settled), vmid)
            missing = {band for band, _ in lock_bands(ring_only).values()} - set(settled)
            if missing:
                raise BenchError(f"the settled rows moved the lock to bands {sorted(missing)} twice")
            noise_runs = None
            if noise_model is not None and context["corner"] in RJ_CORNERS:
                noise_runs = beside.submit(noise_decks, noise_model, ring_only, context)

            # The narrow pump's charge per comparison comes from the narrow path at the 3.2 GHz lock
            locks = [lock_bands(ring_only)[NARROW_CHANNEL]]
            narrow_run = narrow_charge_run(pool, context, header, locks)
            done = {path: future.result() for path, future in runs.items()}
            narrow, ring_loads, narrow_s = narrow_run.result()
        cpu = sum(seconds for _, seconds in done.values()) + narrow_s
        logs = {path: log for path, (log, _) in done.items()}

        # BLOCK FIGURES
        ring = [ring_result(context, job) for job in ring_jobs]
        small_found = small_results(folder)
        lsi_found = lsi_results(folder)
        ldo_found = ldo_results(folder, logs[ldo])
        step = ring_step_result(folder / "ring_step.dat")
        small_found[4]["narrow"] = [(vctrl, table) for (_, vctrl), table in zip(locks, narrow)]
        params = build_params(context, ring, small_found, lsi_found, ldo_found, settled, step)
    except (BenchError, measure.MeasureError, ValueError) as error:
        sys.exit(f"model bench: {error}")

    header = (f"Generated by scripts/model_bench.py (bench model) at {context['corner']} from its own block runs.\n"
              f"Do not edit. model/{context['corner']}_params.toml is this file from a {context['corner']} run "
              "(make model-params).")
    save_params(params, folder / "params.toml", header=header)
    if args.write_params:
        save_params(params, args.write_params, header=header)

    # MODEL
    try:
        rows = loop_figures(params)
        relock, first = relock_time(params)
    except (loop.LoopError, RuntimeError, ValueError) as error:
        sys.exit(f"model bench: {error}")
    relock_us = relock.relock_s * 1e6
    if not math.isfinite(relock_us):
        # No lock within the plant run's 30 us, so the run's whole length stands as the figure
        relock_us = 30.0
        print("model bench: no relock within 30 us; relock_us printed as 30", file=sys.stderr)
    first_us = first.relock_s * 1e6
    lines = report(params, rows, relock_us, first_us, drift(params, "cold", "hot"), drift(params, "hot", "cold"))

    # BLOCK FIGURES FOR THE RECORD
    reset, quiet, late, threshold = lsi_found
    dip, recovery, vmid = ldo_found
    lines += [f"pfd_reset_ps = {reset * 1e12:.1f}", f"lsi_delay_us = {quiet * 1e6:.4f}",
              f"lsi_threshold_ns = {threshold * 1e9:.4f}", f"ldo_band_dip_mv = {dip * 1e3:.2f}",
              f"ldo_band_recovery_ns = {recovery * 1e9:.1f}", f"vmid_v = {vmid:.4f}",
              f"icp_narrow_ua = {params.pump('narrow', 0.6)[0] * 1e6:.2f}",
              f"icp_wide_ua = {params.pump('wide', 0.6)[0] * 1e6:.2f}",
              *narrow_lines(params),
              f"rz_kohm = {params.rz_ohm / 1e3:.3f}", f"rs_kohm = {params.rs_ohm / 1e3:.3f}",
              f"cz_pf = {params.cz_f * 1e12:.3f}", f"cp_pf = {params.cp_f * 1e12:.4f}",
              f"c_ring_pf = {params.c_ring_f * 1e12:.4f}",
              f"pushing_mhz_per_v = {params.pushing_hz_per_v / 1e6:.1f}",
              f"ring_slow_pct = {100 * params.ring_slow_share:.3f}",
              f"ring_slow_tau_ns = {params.ring_slow_tau_s * 1e9:.2f}",
              f"ring_step_settle_ns = {step[2] * 1e9:.1f}",
              f"ring_settled_shift_ppm = {settled_shift_ppm(quick, settled):.0f}",
              *[f"narrow_{index}_ring_load_ff = {value * 1e15:.1f}" for index, value in enumerate(ring_loads)],
              f"block_spice_s = {cpu:.0f}"]

    # RANDOM JITTER
    # A failed estimate leaves rj_ps out, which fails the rj row, while the bench's other figures,
    # which do not depend on it, are still printed and judged.
    if context["corner"] not in RJ_CORNERS:
        print(f"model bench: random jitter is judged at {', '.join(RJ_CORNERS)} only; rj_ps not printed at "
              f"{context['corner']}", file=sys.stderr)
    elif noise_model is None:
        print("model bench: model/noise.py is not there; rj_ps not printed", file=sys.stderr)
    else:
        try:
            if noise_runs is None:
                raise BenchError("the noise runs never started")
            setup = noise_runs.result()
            band, vctrl, _, _ = loop.channel(params, noise_model.N_CHANNEL)
            if setup["band"] != band or abs(setup["vctrl_searched"] - vctrl) > 1e-9:
                raise BenchError("the noise runs' band and VCTRL differ from the full model's")
            result = noise_model.analyse(params, setup, context["corner"])
            lines.append(f"rj_ps = {result['rj_ps']:.4f}")
            for name, value in result["by_source"].items():
                lines.append(f"rj_source_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_ps = {value:.4f}")
            noise_model.plot_phase_noise(result, context["folder"] / "phase_noise.png",
                                         f"Phase noise by source at {context['corner']}: estimate from the "
                                         "schematic and the model")
        except Exception as error:  # the estimate's own runs; any failure voids rj_ps
            print(f"model bench: random-jitter estimate failed, rj_ps not printed: {error}", file=sys.stderr)
    lines.append(f"bench_wall_s = {time.time() - started:.0f}")

    print("\n".join(lines))


if __name__ == "__main__":
    # narrow_charge imports this file by name, and must get the same BenchError
    sys.modules.setdefault("model_bench", sys.modules[__name__])
    main()
