#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURE = 27
CORNER_SECTIONS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
]
CORNER_NOTE = "tt corner (mos_tt, res_typ, cap_typ, hbt_typ) at 27 C"

# MOS sweeps: (device, sign of terminal voltages, |Vds|, lengths in um, |Vgs| top)
MOS_DEVICES = [
    ("sg13_lv_nmos", 1, 0.6, (0.13, 0.26), 1.2),
    ("sg13_lv_pmos", -1, 0.6, (0.13, 0.26), 1.2),
    ("sg13_hv_nmos", 1, 1.5, (0.45, 0.9), 3.3),
    ("sg13_hv_pmos", -1, 1.5, (0.45, 0.9), 3.3),
]
MOS_WIDTH_UM = 10.0
MOS_AC_HZ = 1e6
GM_ID_TARGETS = np.arange(5.0, 25.5, 1.0)

# HBT sweeps
HBT_NX = (1, 2, 4, 8)
HBT_VCE = 1.0
HBT_AC_HZ = 10e9
HBT_CURRENTS_PER_EMITTER_MA = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)

# Inverter delay
INV_NMOS_W_UM = 1.0
INV_PMOS_W_UM = 2.0
INV_L_UM = 0.13
INV_VDD = 1.2
INV_FANOUTS = (1, 2, 4, 8)

# CML delay
CML_VREG = 2.5
CML_SWING = 0.3
CML_TAIL_MA = (0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
CML_NX = (1, 2, 4)
RPPD_SHEET_OHM = 260.0  # cornerRES.lib res_typ
RPPD_END_OHM_UM = 35.0  # rzspec of the rppd subcircuit, one end, times width in um
RPPD_MIN_L_UM = 1.0

PERIOD_S = 1e-9
ERROR_LINE = re.compile(r"^\s*(error\b|error:|fatal)|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)


class TableError(RuntimeError):
    pass


# FIGURES FROM SIMULATED DATA

def _vectors(*arrays, minimum=2):
    converted = [np.asarray(array, dtype=float) for array in arrays]
    length = len(converted[0])
    if length < minimum:
        raise TableError(f"need at least {minimum} points, got {length}")
    for array in converted:
        if array.ndim != 1 or len(array) != length:
            raise TableError("vectors differ in length")
        if not np.all(np.isfinite(array)):
            raise TableError("vector holds a value that is not a number")
    return converted


def transit_frequency_ghz(gm, cgg):
    """fT = gm / (2 pi Cgg) in GHz, from siemens and farads."""
    gm, cgg = _vectors(np.atleast_1d(gm), np.atleast_1d(cgg), minimum=1)
    if np.any(gm <= 0) or np.any(cgg <= 0):
        raise TableError("gm and Cgg must be positive")
    return gm / (2 * math.pi * cgg) / 1e9


def hbt_transit_frequency_ghz(frequency, collector_current, base_current):
    """fT from the small-signal current gain h21 = ic / ib at one frequency, as f / Im(1 / h21).

    Im(1/h21) keeps its single-pole value from below the beta corner up to about fT / 3, so one
    spot frequency serves the whole current sweep. f * |h21| would read low near the beta corner.
    """
    collector_current = np.atleast_1d(np.asarray(collector_current, dtype=complex))
    base_current = np.atleast_1d(np.asarray(base_current, dtype=complex))
    if collector_current.shape != base_current.shape or not collector_current.size:
        raise TableError("collector and base currents differ in length")
    if not (np.all(np.isfinite(collector_current)) and np.all(np.isfinite(base_current))):
        raise TableError("current vector holds a value that is not a number")
    if np.any(collector_current == 0):
        raise TableError("collector current is zero")
    inverse = (base_current / collector_current).imag
    if frequency <= 0 or np.any(inverse <= 0):
        raise TableError("h21 lags the wrong way: check the sign of the currents")
    return frequency / inverse / 1e9


def gm_id_rows(vgs, drain_current, gm, gds, cgg, width_um, targets):
    """Rows at each target gm/ID, interpolated on the branch below the gm/ID peak.

    Every input is a magnitude (A, S, F) against |Vgs|. The branch runs down from the top of the
    sweep to the first local peak of gm/ID, so ripple from leakage deep in weak inversion never
    yields a row. Targets outside the branch are left out.
    """
    vgs, drain_current, gm, gds, cgg = _vectors(vgs, drain_current, gm, gds, cgg, minimum=3)
    if np.any(np.diff(vgs) <= 0):
        raise TableError("Vgs must rise through the sweep")
    if np.any(drain_current <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("drain current, gm, gds and Cgg must be positive")
    ratio = gm / drain_current
    peak = len(ratio) - 1
    while peak > 0 and ratio[peak - 1] > ratio[peak]:
        peak -= 1
    rows = []
    for target in targets:
        for index in range(peak, len(vgs) - 1):
            upper, lower = ratio[index], ratio[index + 1]
            if upper >= target > lower:
                share = (upper - target) / (upper - lower)

                def at(values):
                    return values[index] + share * (values[index + 1] - values[index])

                rows.append({
                    "gm_id_per_v": float(target),
                    "id_per_w_ua_um": at(drain_current) / width_um * 1e6,
                    "ft_ghz": float(transit_frequency_ghz(at(gm), at(cgg))[0]),
                    "gm_gds": at(gm) / at(gds),
                    "vgs_v": at(vgs),
                })
                break
    return rows


def peak_of(x, y):
    """(x, y) at the maximum of y, refined by a parabola in log x. The peak must lie inside the sweep."""
    x, y = _vectors(x, y, minimum=3)
    if np.any(x <= 0) or np.any(np.diff(x) <= 0):
        raise TableError("x must be positive and rising")
    index = int(np.argmax(y))
    if index == 0 or index == len(y) - 1:
        raise TableError("the peak lies at the end of the sweep")
    logs = np.log(x[index - 1:index + 2])
    values = y[index - 1:index + 2]
    curve = np.polyfit(logs, values, 2)
    if curve[0] >= 0:
        return float(x[index]), float(y[index])
    top = -curve[1] / (2 * curve[0])
    return float(math.exp(top)), float(np.polyval(curve, top))


def crossing_time(time, signal, level, rising, after=0.0):
    """First time after 'after' at which the signal crosses level in the given direction, interpolated."""
    time, signal = _vectors(time, signal)
    above = signal > level
    for index in np.nonzero(time[1:] > after)[0]:
        if above[index] != above[index + 1] and above[index + 1] == rising:
            start, stop = signal[index], signal[index + 1]
            found = time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])
            if found >= after:
                return float(found)
    raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def propagation_delays(time, stimulus, response, level_in, level_out, inverting, after=0.0):
    """(delay after a rising input, delay after a falling input), each to the next output crossing."""
    delays = []
    for rising in (True, False):
        start = crossing_time(time, stimulus, level_in, rising, after)
        stop = crossing_time(time, response, level_out, rising != inverting, start)
        delays.append(stop - start)
    return tuple(delays)


def transition_time(time, signal, low, high, rising, after=0.0):
    """Time from low to high (rising) or high to low (falling) for the first such edge after 'after'."""
    first = crossing_time(time, signal, low if rising else high, rising, after)
    return crossing_time(time, signal, high if rising else low, rising, first) - first


# NGSPICE

def header():
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    lines = [f".lib {models / name} {section}" for name, section in CORNER_SECTIONS]
    return "\n".join(lines + [f".temp {TEMPERATURE}"])


def simulate(folder, name, body, control, outputs):
    """Run one deck in folder and return the paths of its output files. Any ngspice failure raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header()}\n{body}\n.control\nset num_threads=1\nset norefvalue\n"
                    f"set wr_singlescale\n{control}\n.endc\n.end\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise TableError(f"ngspice failed on {name} (exit {done.returncode}): {'; '.join(errors[:3])}")
    paths = [folder / output for output in outputs]
    missing = [path.name for path in paths if not path.exists() or not path.stat().st_size]
    if missing:
        raise TableError(f"ngspice wrote no {', '.join(missing)} for {name}")
    return paths


def read_columns(path, rows=None):
    data = np.loadtxt(path, ndmin=2)
    if rows is not None and len(data) != rows:
        raise TableError(f"{path.name} holds {len(data)} rows, expected {rows}")
    return data


def sweep_list(values):
    return " ".join(f"{value:.4f}" for value in values)


# MOS

def mos_tables(folder):
    tables = {}
    for device, sign, vds, lengths, top in MOS_DEVICES:
        step = 0.01 if top < 2 else 0.02
        grid = np.round(np.arange(step, top + step / 2, step), 4)

        # Each length has a copy driven at the gate (gm, Cgg) and one driven at the drain (gds)
        lines = ["vg gc 0 dc 0"]
        for index, length in enumerate(lengths):
            instance = f"w={MOS_WIDTH_UM}u l={length}u ng=1"
            lines += [f"vga{index} ga{index} gc dc 0 ac 1", f"vda{index} da{index} 0 dc {sign * vds}",
                      f"xa{index} da{index} ga{index} 0 0 {device} {instance}",
                      f"vdb{index} db{index} 0 dc {sign * vds} ac 1",
                      f"xb{index} db{index} gc 0 0 {device} {instance}"]
        currents = " ".join(f"i(vda{index})" for index in range(len(lengths)))
        small = " ".join(f"i(vda{index}) i(vga{index}) i(vdb{index})" for index in range(len(lengths)))
        start, stop = sign * grid[0], sign * grid[-1]
        control = (f"dc vg {start} {stop} {sign * step}\nwrdata {device}_dc.dat {currents}\nset appendwrite\n"
                   f"foreach v {sweep_list(sign * grid)}\nalter vg dc = $v\n"
                   f"ac lin 1 {MOS_AC_HZ} {MOS_AC_HZ}\nwrdata {device}_ac.dat {small}\nend")
        dc_path, ac_path = simulate(folder, device, "\n".join(lines), control,
                                    [f"{device}_dc.dat", f"{device}_ac.dat"])
        dc = read_columns(dc_path, len(grid))
        ac = read_columns(ac_path, len(grid))
        if not np.allclose(np.abs(dc[:, 0]), grid, atol=step / 10):
            raise TableError(f"{device}: the DC sweep does not match the Vgs grid")

        rows = []
        omega = 2 * math.pi * MOS_AC_HZ
        for index, length in enumerate(lengths):
            drain_current = -sign * dc[:, 1 + index]
            column = 1 + 6 * index
            gm = -ac[:, column]
            cgg = -ac[:, column + 3] / omega
            gds = -ac[:, column + 4]
            check_gm(device, grid, drain_current, gm)
            usable = (drain_current > 0) & (gm > 0)
            found = gm_id_rows(grid[usable], drain_current[usable], gm[usable], gds[usable], cgg[usable],
                               MOS_WIDTH_UM, GM_ID_TARGETS)
            if not found:
                raise TableError(f"{device} L {length} um: no gm/ID point found")
            rows += [{"l_um": length, **row} for row in found]
        tables[device] = rows
    return tables


def check_gm(device, vgs, drain_current, gm):
    """The AC gm must match the slope of the DC sweep, which guards the signs and scale of the AC run.

    Only gm/ID of 4 to 20 is compared, because deeper in weak inversion a 20 mV step puts the
    difference quotient several percent high.
    """
    slope = np.gradient(drain_current, vgs)
    ratio = gm / drain_current
    middle = (ratio > 4) & (ratio < 20)
    if not np.any(middle):
        raise TableError(f"{device}: the sweep never reaches gm/ID between 4 and 20")
    error = np.max(np.abs(slope[middle] / gm[middle] - 1))
    if error > 0.05:
        raise TableError(f"{device}: AC gm and the DC slope differ by {error:.0%}")


# HBT

def hbt_tables(folder):
    grid = np.round(np.arange(0.60, 1.1001, 0.005), 4)
    lines = ["vb b 0 dc 0.6"]
    for nx in HBT_NX:
        lines += [f"vbb{nx} b{nx} b dc 0 ac 1", f"vc{nx} c{nx} 0 dc {HBT_VCE}", f"x{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}"]
    currents = " ".join(f"i(vc{nx}) i(vbb{nx})" for nx in HBT_NX)
    control = (f"dc vb {grid[0]} {grid[-1]} 0.005\nwrdata hbt_dc.dat {currents}\nset appendwrite\n"
               f"foreach v {sweep_list(grid)}\nalter vb dc = $v\nac lin 1 {HBT_AC_HZ} {HBT_AC_HZ}\n"
               f"wrdata hbt_ac.dat {currents}\nend")
    dc_path, ac_path = simulate(folder, "hbt", "\n".join(lines), control, ["hbt_dc.dat", "hbt_ac.dat"])
    dc = read_columns(dc_path, len(grid))
    ac = read_columns(ac_path, len(grid))

    sweep_rows, peak_rows = [], []
    for index, nx in enumerate(HBT_NX):
        collector = -dc[:, 1 + 2 * index]
        base = -dc[:, 2 + 2 * index]
        column = 1 + 4 * index
        ft = hbt_transit_frequency_ghz(HBT_AC_HZ, ac[:, column] + 1j * ac[:, column + 1],
                                       ac[:, column + 2] + 1j * ac[:, column + 3])
        usable = collector > 1e-7
        if np.any(np.diff(collector[usable]) <= 0):
            raise TableError(f"npn13G2 Nx={nx}: collector current does not rise with Vbe")
        peak_current, peak_ft = peak_of(collector[usable], ft[usable])
        logs = np.log(collector[usable])
        peak_rows.append({"nx": nx, "ic_peak_ma": peak_current * 1e3, "ft_peak_ghz": peak_ft,
                          "vbe_v": float(np.interp(math.log(peak_current), logs, grid[usable]))})
        for per_emitter in HBT_CURRENTS_PER_EMITTER_MA:
            current = per_emitter * nx * 1e-3
            if not collector[usable][0] <= current <= collector[usable][-1]:
                continue
            point = math.log(current)
            sweep_rows.append({
                "nx": nx, "ic_ma": current * 1e3,
                "vbe_v": float(np.interp(point, logs, grid[usable])),
                "ft_ghz": float(np.interp(point, logs, ft[usable])),
                "beta": float(np.interp(point, logs, collector[usable] / base[usable])),
            })
    if not sweep_rows:
        raise TableError("npn13G2: no current point inside the sweep")
    return sweep_rows, peak_rows


# DELAY

def inverter_table(folder):
    lines = [f"vdd vdd 0 dc {INV_VDD}",
             f"vin in 0 pulse(0 {INV_VDD} 0.2n 50p 50p {PERIOD_S / 2 - 50e-12} {PERIOD_S})"]
    devices = f"l={INV_L_UM}u ng=1"
    lines += [".subckt inv a y vdd",
              f"xn y a 0 0 sg13_lv_nmos w={INV_NMOS_W_UM}u {devices}",
              f"xp y a vdd vdd sg13_lv_pmos w={INV_PMOS_W_UM}u {devices}",
              ".ends"]
    vectors = []
    for fanout in INV_FANOUTS:
        # A shaping stage drives the device under test plus fanout - 1 dummies, so its input edge is realistic
        lines.append(f"xs{fanout} in a{fanout} vdd inv")
        lines.append(f"xd{fanout} a{fanout} y{fanout} vdd inv")
        lines += [f"xsd{fanout}_{copy} a{fanout} ysd{fanout}_{copy} vdd inv" for copy in range(fanout - 1)]
        lines += [f"xl{fanout}_{copy} y{fanout} yl{fanout}_{copy} vdd inv" for copy in range(fanout)]
        vectors += [f"v(a{fanout})", f"v(y{fanout})"]
    control = f"tran 0.5p {2.2 * PERIOD_S} 0 0.5p\nwrdata inverter.dat {' '.join(vectors)}"
    (path,) = simulate(folder, "inverter", "\n".join(lines), control, ["inverter.dat"])
    data = read_columns(path)
    time = data[:, 0]
    rows = []
    for index, fanout in enumerate(INV_FANOUTS):
        stimulus, response = data[:, 1 + 2 * index], data[:, 2 + 2 * index]
        half = INV_VDD / 2
        rise_delay, fall_delay = propagation_delays(time, stimulus, response, half, half, True, PERIOD_S)
        rows.append({
            "fanout": fanout,
            "tphl_ps": rise_delay * 1e12,
            "tplh_ps": fall_delay * 1e12,
            "tp_ps": (rise_delay + fall_delay) / 2 * 1e12,
            "tfall_ps": transition_time(time, response, 0.2 * INV_VDD, 0.8 * INV_VDD, False, PERIOD_S) * 1e12,
            "trise_ps": transition_time(time, response, 0.2 * INV_VDD, 0.8 * INV_VDD, True, PERIOD_S) * 1e12,
        })
    return rows


def rppd_size(resistance):
    """(w, l) in um of an rppd of the given resistance, from the sheet and contact values of res_typ."""
    width = 1.0
    length = (resistance - 2 * RPPD_END_OHM_UM / width) * (width + 0.006) / RPPD_SHEET_OHM
    if length < RPPD_MIN_L_UM:
        length = RPPD_MIN_L_UM
        width = (RPPD_SHEET_OHM * length + 2 * RPPD_END_OHM_UM) / resistance
    return round(width, 2), round(length, 2)


def cml_stages(peak_current):
    """(tail current, Nx) pairs in which the switched-on device stays at or below its peak-fT current."""
    return [(tail * 1e-3, nx) for tail in CML_TAIL_MA for nx in CML_NX if tail * 1e-3 <= nx * peak_current]


def cml_table(folder, peak_current_nx1):
    lines = [f"vreg vreg 0 dc {CML_VREG}",
             f"vip ip 0 pulse({CML_VREG - CML_SWING} {CML_VREG} 0.2n 30p 30p {PERIOD_S / 2 - 30e-12} {PERIOD_S})",
             f"vin in 0 pulse({CML_VREG} {CML_VREG - CML_SWING} 0.2n 30p 30p {PERIOD_S / 2 - 30e-12} {PERIOD_S})"]
    stages, vectors = [], []
    for index, (current, nx) in enumerate(cml_stages(peak_current_nx1)):
        width, length = rppd_size(CML_SWING / current)
        stages.append({"tail_ma": current * 1e3, "nx": nx, "rl_ohm": CML_SWING / current, "rppd_w_um": width, "rppd_l_um": length})
        lines += [f".subckt cml{index} inp inn outp outn vreg",
                  f"xq1 outn inp tail 0 npn13G2 Nx={nx}", f"xq2 outp inn tail 0 npn13G2 Nx={nx}",
                  f"xrp vreg outp 0 rppd w={width}u l={length}u", f"xrn vreg outn 0 rppd w={width}u l={length}u",
                  f"itail tail 0 dc {current}", ".ends",
                  f"xdrive{index} ip in ap{index} an{index} vreg cml{index}",
                  f"xdut{index} ap{index} an{index} bp{index} bn{index} vreg cml{index}",
                  f"xload{index} bp{index} bn{index} cp{index} cn{index} vreg cml{index}"]
        vectors += [f"v(ap{index})", f"v(an{index})", f"v(bp{index})", f"v(bn{index})"]
    control = f"tran 0.25p {2.2 * PERIOD_S} 0 0.25p\nwrdata cml.dat {' '.join(vectors)}"
    (path,) = simulate(folder, "cml", "\n".join(lines), control, ["cml.dat"])
    data = read_columns(path)
    time = data[:, 0]
    settled = time > PERIOD_S
    rows = []
    for index, stage in enumerate(stages):
        ap, an, bp, bn = (data[:, 1 + 4 * index + offset] for offset in range(4))
        rise_delay, fall_delay = propagation_delays(time, ap - an, bp - bn, 0.0, 0.0, False, PERIOD_S)
        swing = (np.max(bp[settled]) - np.min(bp[settled]) + np.max(bn[settled]) - np.min(bn[settled])) / 2
        if abs(swing / CML_SWING - 1) > 0.1:
            raise TableError(f"CML stage at {stage['tail_ma']} mA swings {swing * 1e3:.0f} mV, not {CML_SWING * 1e3:.0f}")
        rows.append({**stage, "swing_mv": swing * 1e3, "delay_ps": (rise_delay + fall_delay) / 2 * 1e12})
    return rows


# OUTPUT

def table_text(rows, columns, digits):
    if not rows:
        raise TableError(f"a table with columns {', '.join(columns)} would be empty")
    lines = [f"# Generated by scripts/kit_tables.py, {CORNER_NOTE}. Do not edit by hand.", ",".join(columns)]
    for row in rows:
        lines.append(",".join(format_value(row[column], digits.get(column, 3)) for column in columns))
    return "\n".join(lines) + "\n"


def format_value(value, digits):
    if isinstance(value, (int, np.integer)):
        return str(value)
    if not math.isfinite(value):
        raise TableError(f"value {value} is not a number")
    return f"{float(f'{value:.{digits}g}'):g}"


def main():
    parser = argparse.ArgumentParser(description="Simulate the sizing tables from the ihp-sg13g2 kit at tt and 27 C.")
    parser.add_argument("--out", type=Path, default=ROOT / "tables", help="folder for the CSV tables")
    parser.add_argument("--keep", type=Path, help="run ngspice in this folder and keep its decks and logs")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("kit_tables: PDK_ROOT is not set")
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")

    if not spiceinit.exists():
        sys.exit(f"kit_tables: {spiceinit} is missing")

    with tempfile.TemporaryDirectory(prefix="kit_tables_") as scratch:
        folder = arguments.keep or Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, folder / ".spiceinit")
        try:
            mos = mos_tables(folder)
            hbt_rows, hbt_peaks = hbt_tables(folder)
            inverter_rows = inverter_table(folder)
            single = next(row for row in hbt_peaks if row["nx"] == 1)
            cml_rows = cml_table(folder, single["ic_peak_ma"] * 1e-3)
        except TableError as error:
            sys.exit(f"kit_tables: {error}")

    # Tables are written only once every run has passed, so a failure leaves the old set whole
    tables = [(f"gmid_{device}.csv", rows, ["l_um", "gm_id_per_v", "id_per_w_ua_um", "ft_ghz", "gm_gds", "vgs_v"],
               {"vgs_v": 4}) for device, rows in mos.items()]
    tables += [("npn13G2_ft.csv", hbt_rows, ["nx", "ic_ma", "vbe_v", "ft_ghz", "beta"], {"vbe_v": 4}),
               ("npn13G2_peak.csv", hbt_peaks, ["nx", "ic_peak_ma", "ft_peak_ghz", "vbe_v"], {"vbe_v": 4}),
               ("inverter_lv_delay.csv", inverter_rows, ["fanout", "tphl_ps", "tplh_ps", "tp_ps", "tfall_ps", "trise_ps"], {}),
               ("cml_npn13G2_delay.csv", cml_rows,
                ["tail_ma", "nx", "rl_ohm", "rppd_w_um", "rppd_l_um", "swing_mv", "delay_ps"], {})]
    try:
        texts = [(name, table_text(rows, columns, digits)) for name, rows, columns, digits in tables]
    except TableError as error:
        sys.exit(f"kit_tables: {error}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts:
        (arguments.out / name).write_text(text)

if __name__ == "__main__":
    main()
