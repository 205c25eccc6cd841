# Static phase error bench

The pfdcp bench (`scripts/pfdcp_bench.py`, a command bench) closes the narrow PFD and cp_narrow
around an ideal voltage-controlled delay at every VCTRL where the loop can lock at the corner,
and reads the static phase error there. Its rows are static_phase_error (ten mismatch samples at
tt) and static_phase_error_corners, both on pfdcp.spe_ps, and pfdcp_lv_rating on pfdcp.lv_vmax_v.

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

One PFD and pump is held at each point in turn (alterparam and reset in one ngspice run), so a
mismatch sample is one pump over all its lock points. The feedback is the reference delayed by
10 ns for every volt that VCTRL sits above the point, so VCTRL stays within a few mV of it, and a
1.5 pF capacitor stands for the filter. The pump's bias is the model bench's, 20 uA scaled by the
kit's rppd sheet resistance as the bias block makes it (the former deck used a fixed 20 uA). Each
run lasts 85 ns at a 20 ps step. The error at reference edges 7, 8 and 9 is printed, and the
static phase error is the limit of that sequence (Aitken's delta-squared), since the loop leaves
a fixed share of its error, 0.6 to 0.8, from one edge to the next. A last step under 0.02 ps is
taken as settled, and a sequence whose share is negative or 0.9 and over fails the bench. At 10 and
5 ps the errors at fast read up to 4 ps lower, and the rating row is not converged (Device
ratings). The points are split over two decks that run side by side. Their netlists are the same, so they hold
the same mismatch: at tt with seed 3 both orders of two points gave 52.82 and 50.58 ps and the
same lv figures (hand runs of the bench's decks, schematic).

The bench prints the largest magnitude as spe_ps, and for the record the band, VCTRL and error of
each channel and temperature (`spe_n32_hot_ps` and so on), the error at both window ends, the
bands run at each temperature and its own CPU time (bench_cpu_s).

The former decks ran 151 ns and took the mean of edges 10 to 15, which still rose by 0.2 to 0.5
ps a cycle at 0.3 V and slow and so read about 1 ps under the settled value there. In a hand run
of the tt decks with every edge printed (commit 9cb70b0, schematic, 27 C), the limit from edges 7
to 9 came within 0.12 ps of the limit from edges 13 to 15 at all eight points, and lay 0.04 to
0.36 ps above the mean of edges 10 to 15. At 0.3 V the three read 16.98, 17.05 and 16.75 ps.

## Results

Each figure below is from `signoff sim signoff/mostrel.toml pfdcp --corner CORNER --samples 0 -j 2`
on the schematic at commit dcf637c, run alone on the machine. VCTRL is in volts and the error in
ps, positive when the feedback lags.

| Corner | Channel | -40 C band | -40 C VCTRL | -40 C error | 125 C band | 125 C VCTRL | 125 C error |
|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 2 | 0.5325 | 10.41 | 2 | 0.5083 | 5.38 |
| tt | 2.8 GHz | 4 | 0.4682 | 7.00 | 4 | 0.4606 | 10.02 |
| tt | 3.2 GHz | 5 | 0.5891 | 7.98 | 5 | 0.6036 | 5.60 |
| slow | 2.4 GHz | 4 | 0.5612 | -0.71 | 4 | 0.5723 | 3.86 |
| slow | 2.8 GHz | 6 | 0.4632 | 3.19 | 6 | 0.4739 | -1.19 |
| slow | 3.2 GHz | 7 (top) | 0.6637 | -1.40 | 7 (top) | 0.6379 | -0.90 |
| fast | 2.4 GHz | 0 (bottom) | 0.5054 | 8.67 | 0 (bottom) | 0.4331 | 9.29 |
| fast | 2.8 GHz | 1 | 0.6916 | 2.68 | 1 | 0.6873 | 8.89 |
| fast | 3.2 GHz | 3 | 0.5286 | 10.86 | 3 | 0.5200 | 2.62 |

| Corner | Error at 0.3 V | Error at 0.9 V | spe_ps | lv_vmax_v | Former spe_ps | Former lv_vmax_v |
|---|---|---|---|---|---|---|
| tt | 16.98 | 9.05 | 16.98 | 1.2535 | 16.75 | 1.2534 |
| slow | 18.94 | 12.54 | 18.94 | 1.1919 | 16.50 | 1.1923 |
| fast | 10.29 | 3.92 | 10.86 | 1.3162 | 10.79 | 1.3162 |

The former figures are those of the bench before the change, from a run of commit 9cb70b0 at tt
(run alone, as above) and from the CI run of commit 6315830 at slow and fast. The bands are the
same at every point. The lock points moved by 1.2 mV or less, except at slow, 125 C and 3.2 GHz,
where the top band's point moved from 0.6344 to 0.6379 V. static_phase_error_corners rose at
slow by 2.44 ps, all of it at the 0.3 V end. There the loop leaves 0.83 of its error from one edge
to the next, and the mean of edges 10 to 15 read the error still rising. The geometric model from
edges 7 to 9 gives that same mean (16.55 ps against 16.50), so the new figure is the settled one
that the former read short of.

At slow the 3.2 GHz channel searches up to band 7 and still counts low. In the runs of commit
a946248 it locked above the window there (FL-3 of the design review), and in the loop bench's
settling run the same channel held at 0.9727 V, from the ring fitted inside the whole netlist (CI
run of commit 8653e37, Loop bench notes). The pump must therefore hold its up current to at least
1.0 V at slow (Design failures, Pumps and loop filter).

The mismatch run at tt of the former bench (`signoff sim signoff/mostrel.toml pfdcp --corner tt -j 1`,
ten samples, schematic) gave the figures below. Each sample finds its own lock points, with the mismatch of
its own ring. The errors are in ps.

| Sample | Lock VCTRL, V | Error at the lock points | Error at 0.3 V | Error at 0.9 V | spe_ps | lv_vmax_v | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| 1 | 0.5349 to 0.7976 | 27.24 to 46.60 | 47.46 | 35.35 | 47.46 | 1.2522 | 257 |
| 2 | 0.6157 to 0.7556 | -3.98 to -1.06 | 11.98 | -5.91 | 11.98 | 1.2531 | 253 |
| 3 | 0.6105 to 0.7940 | 18.11 to 34.77 | 52.82 | 50.58 | 52.82 | 1.2546 | 242 |
| 4 | 0.6450 to 0.7942 | -6.14 to -4.96 | 9.09 | -4.22 | 9.09 | 1.2537 | 224 |
| 5 | 0.5522 to 0.7205 | 11.94 to 13.03 | 34.97 | 24.10 | 34.97 | 1.2550 | 194 |
| 6 | 0.5572 to 0.6924 | 8.19 to 9.16 | 24.02 | 23.94 | 24.02 | 1.2551 | 209 |
| 7 | 0.6406 to 0.7824 | -31.05 to -24.58 | -18.87 | -35.16 | 35.16 | 1.2537 | 589 |
| 8 | 0.6287 to 0.7633 | 6.91 to 9.11 | 20.18 | 19.33 | 20.18 | 1.2562 | 221 |
| 9 | 0.6103 to 0.7437 | -23.73 to -18.02 | -8.17 | -27.74 | 27.74 | 1.2537 | 220 |
| 10 | 0.6016 to 0.7470 | -19.58 to -15.76 | -1.61 | -23.86 | 23.86 | 1.2572 | 242 |

static_phase_error reads 52.82 ps, at the window's low end in sample 3, against 60 ps. Over the
lock points alone the worst is 46.60 ps (sample 1). The former bench read 45.8 ps in the CI run
of commit 8653e37, but it gave each of its three points a pump of its own (Design failures, Pumps
and loop filter). In sample 7 every ring deck at 125 C (bands 1 to 6) passed only at its fifth or
sixth restart, those with gmin at 1e-10, which more than doubled that run's CPU time.

A run of the new bench with two samples at commit dcf637c (`signoff sim signoff/mostrel.toml
pfdcp --corner tt --samples 2 -j 1`, schematic) read 47.55 ps in sample 1 (47.46 before) and 12.80
ps in sample 2 (11.98 before), both at a window end, and found the same bands as the former bench
in both samples.

## CPU time

Measured alone on the machine with `/usr/bin/time` around `signoff sim signoff/mostrel.toml pfdcp
--corner CORNER --samples 0 -j 2` (schematic), the bench took these CPU and wall times.

| Corner | Commit | CPU, s | Wall, s |
|---|---|---|---|
| tt, former bench | 9cb70b0 | 303 | 185 |
| tt | dcf637c | 106 | 56 |
| slow | dcf637c | 98 | 51 |
| fast | dcf637c | 106 | 55 |

In the former bench the ring decks took about 200 of the 303 s: eight or nine runs of 25 ns at a 5
ps step, about 24 s each. The tuning runs now take about 45 s over both temperatures, and the two
static phase error decks about 60 s. The two mismatch samples took 117 and 134 s (bench_cpu_s)
beside other jobs. Over the 13 runs of CI the bench should take about 25 CPU minutes, against 67 in
the CI run of commit 6315830.
