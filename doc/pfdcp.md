# Static phase error bench

The pfdcp bench (`scripts/pfdcp_bench.py`, a command bench) closes the narrow PFD and cp_narrow
around an ideal voltage-controlled delay at every VCTRL where the loop can lock at the corner,
and reads the static phase error there. Its rows are static_phase_error (ten mismatch samples at
tt) and static_phase_error_corners, both on pfdcp.spe_ps, and pfdcp_lv_rating on pfdcp.lv_vmax_v.

## Lock points

The bench finds the lock points itself, from the ring's own tuning at the corner's process and
supply, at both ends of the junction range (-40 and 125 C). `scripts/lockpoints.py` does this,
in a module of its own so that the spur bench can use it too.

- The ring is measured with the model bench's own ring deck (`measure_ring`, `ring_deck` and
  `ring_result` in `scripts/model_bench.py`, imported and not copied): VCTRL stepped through 0.3
  to 1.1 V in one transient, with cml_div2, cml2cmos and cml_buf as loads.
- A band is run only when the band search or the lock point asks for it, so five or six of the
  eight bands are run at each temperature. The two temperatures run side by side.
- The band is the one the relock search picks (`loop.channel`): the fb200 count at VCTRL 0.6 V
  over 16 reference cycles, one band at a time toward the target, then the last two bands over
  64 cycles (a count error of 0.8%).
- The lock point is the VCTRL where that band gives N x 100 MHz, on a monotone cubic through the
  measured points and extended linearly past them, so a point above 0.9 V is kept as it is.
- The bench holds every lock point of the 2.4, 2.8 and 3.2 GHz channels at both temperatures, and
  the window's ends (0.3 and 0.9 V). Points closer than 1 mV are held once.

The search counts at 0.6 V, the bias block's VMID, where the model bench uses the VMID of its own
regulator run (0.5986 to 0.6025 V over the corners in the CI run of commit 8653e37). The band can
differ only where a count sits on a boundary.

## Static phase error decks

One PFD and pump is held at each point in turn (alterparam and reset in one ngspice run), so a
mismatch sample is one pump over all its lock points. The feedback is the reference delayed by
10 ns for every volt that VCTRL sits above the point, so VCTRL stays within a few mV of it, and a
1.5 pF capacitor stands for the filter. The pump's bias is the model bench's, 20 uA scaled by the
kit's rppd sheet resistance as the bias block makes it (the former deck used a fixed 20 uA). Each
run lasts 151 ns at a 20 ps step, and the error is the mean of reference edges 10 to 15. At 10 and
5 ps the errors at fast read up to 4 ps lower, and the rating row is not converged (Device
ratings). The points are split over two decks that run side by side. Their netlists are the same, so they hold
the same mismatch: at tt with seed 3 both orders of two points gave 52.82 and 50.58 ps and the
same lv figures (hand runs of the bench's decks, schematic).

The bench prints the largest magnitude as spe_ps, and for the record the band, VCTRL and error of
each channel and temperature (`spe_n32_hot_ps` and so on), the error at both window ends, the
bands run at each temperature and its own CPU time (bench_cpu_s).

At 0.3 V and slow the error still moves by 0.2 to 0.5 ps a cycle over edges 10 to 15, so the mean
reads about 1 ps under the settled value there. The former deck measured the same edges.

## Results

Each figure below is from `signoff sim signoff/mostrel.toml pfdcp --corner CORNER -j 1` on the
schematic, with `--samples 0` at slow and fast, on the bench and pump of commit a946248. VCTRL is
in volts and the error in ps, positive when the feedback lags.

| Corner | Channel | -40 C band | -40 C VCTRL | -40 C error | 125 C band | 125 C VCTRL | 125 C error |
|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 1 | 0.7173 | 5.28 | 1 | 0.7293 | 5.00 |
| tt | 2.8 GHz | 3 | 0.6070 | 5.07 | 3 | 0.6296 | 5.53 |
| tt | 3.2 GHz | 5 | 0.5896 | 5.31 | 5 | 0.6053 | 5.05 |
| slow | 2.4 GHz | 3 | 0.6909 | 13.74 | 3 | 0.7252 | 0.50 |
| slow | 2.8 GHz | 6 | 0.5902 | 2.41 | 7 | 0.5243 | -1.49 |
| slow | 3.2 GHz | 7 (top) | 0.9282 | 13.78 | 7 (top) | 0.9265 | 12.50 |
| fast | 2.4 GHz | 0 | 0.5191 | 5.80 | 0 | 0.4572 | 8.84 |
| fast | 2.8 GHz | 1 | 0.6013 | 10.33 | 1 | 0.5898 | 4.75 |
| fast | 3.2 GHz | 2 | 0.6074 | 6.36 | 2 | 0.6220 | 5.49 |

| Corner | Error at 0.3 V | Error at 0.9 V | spe_ps | lv_vmax_v | bench_cpu_s |
|---|---|---|---|---|---|
| tt | 16.75 | 8.98 | 16.75 | 1.2535 | 201 |
| slow | 16.50 | 0.48 | 16.50 | 1.1923 | 199 |
| fast | 10.21 | 3.93 | 10.33 | 1.3162 | 202 |

static_phase_error_corners reads 16.75, 16.50 and 10.33 ps at tt, slow and fast, and
pfdcp_lv_rating 1.2535, 1.1923 and 1.3162 V (1.256, 1.193 and 1.316 V in the CI run of commit
8653e37).

At slow the 3.2 GHz channel searches up to band 7 and still counts low, so it locks above the
window (FL-3 of the design review). In the loop bench's settling run the same channel holds at
0.9727 V, from the ring fitted inside the whole netlist (CI run of commit 8653e37, Loop bench
notes). The pump must therefore hold
its up current to at least 1.0 V at slow (Design failures, Pumps and loop filter).

The mismatch run at tt (`signoff sim signoff/mostrel.toml pfdcp --corner tt -j 1`, ten samples,
schematic) gave the figures below. Each sample finds its own lock points, with the mismatch of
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

## CPU time

A run of the bench took 194 to 257 CPU seconds (bench_cpu_s above), and 589 s in the sample whose
ring needed its restarts. Each run has ten to twelve ring decks of about 13 s and two static phase
error decks of about 60 s. The former three-point deck took 43 s at slow. Over the 13 runs of CI
(three corners and ten mismatch samples at tt) the runs above add up to 54 CPU minutes, against
8 to 15 for the former bench, and the longest run took 470 s of wall time.
