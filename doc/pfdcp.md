# Static phase error bench

The pfdcp bench (`scripts/pfdcp_bench.py`, a command bench) closes the narrow PFD and cp_narrow
around an ideal voltage-controlled delay at every VCTRL where the loop can lock at the corner,
and reads the static phase error there. Its rows are static_phase_error (ten mismatch samples at
tt) and static_phase_error_corners, both on pfdcp.spe_ps, and pfdcp_lv_rating on pfdcp.lv_vmax_v.

## Lock points

The bench finds the lock points itself, from the ring's own tuning at the corner's process and
supply, at both ends of the junction range (-40 and 125 C). `scripts/lockpoints.py` does this,
and the spur bench will call the same module.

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
run lasts 151 ns at a 20 ps step, and the error is the mean of reference edges 10 to 15. The
points are split over two decks that run side by side. Their netlists are the same, so they hold
the same mismatch: at tt with seed 3 both orders of two points gave 52.82 and 50.58 ps and the
same lv figures (hand runs of the bench's decks, schematic).

The bench prints the largest magnitude as spe_ps, and for the record the band, VCTRL and error of
each channel and temperature (`spe_n32_hot_ps` and so on), the error at both window ends, the
bands run at each temperature and its own CPU time (bench_cpu_s).

At 0.3 V and slow the error still moves by 0.2 to 0.5 ps a cycle over edges 10 to 15, so the mean
reads about 1 ps under the settled value there. The former deck had the same length.

## Results

Each figure below is from `signoff sim signoff/mostrel.toml pfdcp --corner CORNER --samples 0 -j 1`
on the schematic, with the pump of this change. VCTRL is in volts and the error in ps, positive
when the feedback lags.

| Corner | Channel | -40 C band | -40 C VCTRL | -40 C error | 125 C band | 125 C VCTRL | 125 C error |
|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 1 | 0.7173 | 5.28 | 1 | 0.7293 | 5.00 |
| tt | 2.8 GHz | 3 | 0.6070 | 5.06 | 3 | 0.6296 | 5.53 |
| tt | 3.2 GHz | 5 | 0.5896 | 5.30 | 5 | 0.6053 | 5.05 |
| slow | 2.4 GHz | 3 | 0.6909 | 13.78 | 3 | 0.7252 | 0.48 |
| slow | 2.8 GHz | 6 | 0.5902 | 2.40 | 7 | 0.5243 | -1.51 |
| slow | 3.2 GHz | 7 (top) | 0.9282 | 13.82 | 7 (top) | 0.9265 | 12.55 |
| fast | 2.4 GHz | 0 | 0.5191 | 5.81 | 0 | 0.4572 | 8.84 |
| fast | 2.8 GHz | 1 | 0.6013 | 10.33 | 1 | 0.5898 | 4.76 |
| fast | 3.2 GHz | 2 | 0.6074 | 6.38 | 2 | 0.6220 | 5.50 |

| Corner | Error at 0.3 V | Error at 0.9 V | spe_ps | lv_vmax_v | bench_cpu_s |
|---|---|---|---|---|---|
| tt | 16.75 | 8.98 | 16.75 | 1.2535 | 235 |
| slow | 16.49 | 0.45 | 16.49 | 1.1923 | 265 |
| fast | 10.21 | 4.00 | 10.33 | 1.3162 | 223 |

At slow the 3.2 GHz channel searches up to band 7 and still counts low, so it locks above the
window (FL-3 of the design review). In the loop bench's settling run the same channel holds at
0.9727 V, where the ring stand-in is fitted in the whole netlist. The pump must therefore hold
its up current to at least 1.0 V at slow (Design failures, Pumps and loop filter).

## CPU time

A run of the bench takes 223 to 265 CPU seconds (bench_cpu_s above): ten or eleven ring runs of
about 13 s each and two static phase error decks of about 60 s each. The former three-point deck
took 43 s at slow. Over the 13 runs of CI (three corners and ten mismatch samples at tt, each of
which finds its own lock points with its own mismatch) that is about 50 to 57 CPU minutes against
the former 8 to 15.
