# Static phase error bench

The pfdcp bench (`scripts/pfdcp_bench.py`, a command bench) holds the narrow PFD and cp_narrow in
the top level as it is wired, with VCTRL held by a source at every VCTRL where the loop can lock
at the corner and at both ends of the window, and reads the static phase error there. Its rows
are static_phase_error (ten mismatch samples at tt), static_phase_error_corners and
static_phase_error_window_low (ten mismatch samples at tt, VCTRL 0.3 V alone), on pfdcp.spe_ps and
pfdcp.spe_low_ps, and pfdcp_lv_rating on pfdcp.lv_vmax_v.

## Lock points

The bench finds the lock points itself, from the ring's own tuning at the corner's process and
supply, at both ends of the junction range (-40 and 125 C). `scripts/lockpoints.py` does this,
and its `open_bench` reads signoff's context, finds the points and logs them for this bench and
for the spur bench, which keeps the former staircase search (Reference spur bench, Lock points
and gain).

- The ring is the model bench's ring body with its loads (`ring_body` in `scripts/model_bench.py`,
  imported and not copied): cml_div2 into cml2cmos, and cml_buf into 100 fF. Each tuning run holds
  one band and one or more VCTRL steps, each read over its last 1 ns after 1.2 ns from the
  operating point or 0.7 ns after a step, and a run whose operating point fails is started again
  from the model bench's restarts, the one that last passed at that temperature first.
- The band is the one the relock search picks (`loop.band_search`, as `loop.channel` calls it):
  the fb200 count at VCTRL 0.6 V over 16 reference cycles, one band at a time toward the target,
  then the last two bands over 64 cycles (a count error of 0.8%). A band is run at 0.6 V only when
  the search first asks for it, so four or five of the eight bands are run at each temperature.
- The lock point is read between two steps of the picked band 50 mV apart, around a guess from the
  band's frequency at 0.6 V and a Kvco/f of 0.3 per volt. The VCTRL where the band gives N x 100
  MHz is on the line through the two steps, and Kvco is its slope. A point that lies more than 25
  mV outside its bracket is bracketed again around itself. A point outside the window is kept as
  it is, and past 1.2 V the bracket stays at 1.2 V and the line is extended.
- The two temperatures run side by side.
- The bench holds every lock point of the 2.4, 2.8 and 3.2 GHz channels at both temperatures, and
  the window's ends (0.3 and 0.9 V). Points closer than 1 mV are held once.

The former search stepped VCTRL through seven levels from 0.3 to 1.1 V in a 25 ns run of each
band, and took the lock point and Kvco from a monotone cubic through them. At tt the bracket
moved the lock points by 0.2 to 1.1 mV and Kvco by -1.6 to +1.2% (pfdcp runs of commits 9cb70b0
and dcf637c, schematic). With the bend of band 4's former table at -40 C and tt, at its low end,
the line through a 50 mV bracket misses the curve by under 1 mV.

The search counts at 0.6 V, the bias block's VMID, where the model bench uses the VMID of its own
regulator run (0.5986 to 0.6025 V over the corners in the CI run of commit 8653e37). The band can
differ only where a count sits on a boundary.

## Static phase error decks

The deck includes the top level with the ring, its dividers down to fb200, the regulator and the
filter left out, and VCTRL held by a source. So ref100 (CFG_CLK) and fb100 reach the narrow PFD
from their own tspc_div2 cells with the top level's wire loads, UPN and DNN carry theirs,
mode_ctl drives the pump's EN and the PFD's FBRST, and the pump is biased from the bias block,
whose VBG is the bandgap's own operating point at the corner. The wide PFD, its pump and the
indicator are left out as well. In narrow mode the wide pump's switches are gated off, and its
leakage onto VCTRL (1.6 nA at slow in the cp bench) moves the error by about 0.2 ps.

- REF_CLK is 400 MHz with 40 ps edges through 50 ohm. CLR is released and FORCE_N raised at
  1.5 ns, so mode_ctl enters narrow mode at its first aligned instant (7.7 to 15.2 ns).
- fb200 comes from an ideal 200 MHz source through a kit inverter. ref200 runs in either phase of
  REF_CLK, so a latch keeps ref200's level midway between its second and third edges and fb200
  runs a REF_CLK period later where it is high. Its level at the operating point did not serve,
  because in one mismatch sample ref200 skipped the first edge.
- Up to 40.75 ns a servo moves fb200 by the charge that the pump puts into VCTRL, about 1 ps for
  each 70 aC, so the lag lands within a few ps of the balance. It then holds, and two segments
  of 20 ns add -15 and +15 ps. Every change falls midway between REF_CLK edges.
- In each segment the charge into VCTRL over the last whole reference cycle (3 ns before the
  ref100 edge to 7 ns after it) is read with the lag of fb100 behind ref100 at the PFD's pins, at
  VDD12/2. The static phase error is the lag at which that charge is zero, on the line through
  the two segments' readings. A line that rises by under 20 uA or over 200 uA, or a balance over
  30 ps outside the two lags, fails the bench.

With the lag held, the charge per cycle settles within one cycle. At tt and 0.3 V three fixed-lag
runs of 150 ns read -0.618, +0.697 and +1.630 fC at 13.75, 30.58 and 45.17 ps from their third
cycle to their last, and the balance on the first two, 21.66 ps, is the one that the segments
gave (22.0 ps) within 0.4 ps (hand runs, schematic, the pump before its present delay on DN).
At a 10 ps step the same point read 1.9 ps lower, so the figure is not converged in the step
(pending key pfdcp-step).

One netlist holds every point in turn (alterparam and reset in one ngspice run), so a mismatch
sample is one PFD, pump and divider set over all its lock points. The points are split over two
decks that run side by side, with the same netlist and so the same mismatch. The bench prints
the largest magnitude as spe_ps, the magnitude at 0.3 V as spe_low_ps, and for the record the
band, VCTRL and error of each channel and temperature (`spe_n32_hot_ps` and so on), the error at
both window ends, the smallest charge gain of the points (gain_min_ua), VBG and its own CPU time
(bench_cpu_s).

## Results

Each figure below is from `signoff sim signoff/mostrel.toml pfdcp` on the schematic at commit
d21f5c3: at tt with its ten mismatch samples (`--corner tt -j 5`), and at slow and fast without
mismatch (`--corner slow --samples 0`, `--corner fast --samples 0`), beside other runs on the
machine. VCTRL is in volts and the error in ps, positive when fb100 lags ref100.

| Corner | Channel | -40 C band | -40 C VCTRL | -40 C error | 125 C band | 125 C VCTRL | 125 C error |
|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 2 | 0.5325 | 3.92 | 2 | 0.5083 | -1.33 |
| tt | 2.8 GHz | 4 | 0.4682 | 1.28 | 4 | 0.4606 | 3.64 |
| tt | 3.2 GHz | 5 | 0.5891 | 2.17 | 5 | 0.6036 | -0.81 |
| slow | 2.4 GHz | 4 | 0.5612 | -13.05 | 4 | 0.5723 | -7.16 |
| slow | 2.8 GHz | 6 | 0.4632 | -7.52 | 6 | 0.4739 | -10.58 |
| slow | 3.2 GHz | 7 (top) | 0.6637 | -12.41 | 7 (top) | 0.6379 | -10.26 |
| fast | 2.4 GHz | 0 (bottom) | 0.5054 | 7.33 | 0 (bottom) | 0.4331 | 8.28 |
| fast | 2.8 GHz | 1 | 0.6916 | 0.78 | 1 | 0.6873 | 7.69 |
| fast | 3.2 GHz | 3 | 0.5286 | 10.88 | 3 | 0.5200 | 0.61 |

| Corner | Error at 0.3 V | Error at 0.9 V | spe_ps | lv_vmax_v | gain_min_ua | bench_cpu_s |
|---|---|---|---|---|---|---|
| tt | 9.63 | -6.27 | 9.63 | 1.2234 | 66.7 | 443 |
| slow | -2.35 | -9.12 | 13.05 | 1.1625 | 61.4 | 341 |
| fast | 16.78 | -6.23 | 16.78 | 1.2834 | 73.6 | 441 |

The mismatch samples at tt, each with the lock points of its own ring:

| Sample | Lock VCTRL, V | Error at the lock points | Error at 0.3 V | Error at 0.9 V | spe_ps |
|---|---|---|---|---|---|
| 1 | 0.4783 to 0.6342 | -6.84 to -2.64 | 2.71 | -7.94 | 7.94 |
| 2 | 0.4572 to 0.7007 | -16.41 to -9.05 | -4.84 | -18.99 | 18.99 |
| 3 | 0.5145 to 0.6579 | 0.21 to 4.40 | 14.53 | 4.53 | 14.53 |
| 4 | 0.4852 to 0.6464 | -7.32 to -1.40 | 5.50 | -11.98 | 11.98 |
| 5 | 0.4509 to 0.5922 | -10.60 to -5.28 | -1.70 | -25.30 | 25.30 |
| 6 | 0.5418 to 0.6784 | -7.46 to -2.24 | 5.57 | -12.96 | 12.96 |
| 7 | 0.5482 to 0.6798 | -9.70 to -4.13 | 5.38 | -8.66 | 9.70 |
| 8 | 0.5444 to 0.6826 | -8.89 to -5.36 | 3.33 | -9.15 | 9.15 |
| 9 | 0.5163 to 0.6569 | -8.19 to -2.12 | 4.12 | -15.54 | 15.54 |
| 10 | 0.5471 to 0.6767 | -5.09 to -0.45 | 7.31 | -9.93 | 9.93 |

static_phase_error reads 25.30 ps (sample 5, at 0.9 V) and static_phase_error_window_low 14.53
ps (sample 3) against 60 ps. The mismatch samples at slow and fast are outside the rows. With
the dummy buffer at its former size and the pump otherwise as now, they read at most 56.85 and
46.46 ps, both in sample 5 at 0.9 V, where tt read 52.05 ps (the same `signoff sim` runs on the
working tree before that change, Design failures, Pumps and loop filter).

Driven as the top level drives it, the former pump read 41.8 ps at tt and 0.3 V without
mismatch (hand run of an earlier version of this deck, schematic), where the former bench's
ideal drive gave 16.98 ps.

## CPU time

A run of the bench takes 280 to 450 CPU seconds (bench_cpu_s above, beside other runs), against
about 100 for the former bench with its ideal drive. The tuning runs for the lock points take
about 45 s of it, and each point's deck about 40 to 60 s: 81 ns of the top level's narrow path at
a 20 ps step. Over CI's 13 runs the bench takes about 75 CPU minutes, against 23.1 in the CI run
of commit c6cb645.
