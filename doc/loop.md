# Loop bench notes

The whole transistor loop takes 1.2 to 3 hours a corner at the ring's time step (timing runs of
the first loop, below), so the loop
bench (`scripts/loop_bench.py`, bench `loop`) runs the two runs that the specification allows in
its place, at tt, slow and fast. Every run goes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at
the corner it prints, and through spice/mostrel.spice. The full transistor lock is the make
target `loop-full`, outside CI.

## Runs

1. Power-up. Every bench source rises from 0 V over 2 us, with uic, for 15 us, in the whole
   netlist. The regulator must report power good by the end. ngspice writes every node voltage
   (wrnodev), and every later run solves its operating point with each node held at its power-up
   voltage (.ic without uic). The whole netlist has no operating point of its own. At slow, once
   the ring runs, an npn13G2's self-heating in cml2cmos turned NaN on grids of 3, 4 and 5 ns and
   not on 6, 8 and 10 ns, so a failed power-up is run again on a 8, 10 and then 6 ns grid, and
   at slow the first grid is 8 ns. Beside the loop's own runs, the model bench's charge, pump
   and filter decks run one after another at the same corner for the model comparison below;
   the PFD's reset pulse for the model comes from the wide charge deck.
2. Fitting run. The ring, cml_buf, cml_div2, cml2cmos, the divide-by-6/7/8 (set to 8), the three
   divide-by-2 stages, the bandgap and the bias run with VREG held at its power-up value and VCTRL
   stepped from 0.2 to 1.1 V in 6 ns steps, in the preset band for 3.2 GHz. It gives the ring's
   tuning curve, the VCTRL where it gives 3.2 GHz, the ring-to-fb200 delay, fb200's edges, the
   charge that VCTRL takes per volt (the ring's VCTRL load) and the current that the oscillator
   blocks draw from VREG.
3. Settling run. The ring and the dividers up to fb200 become one XSPICE d_osc, driven by VCTRL
   and running at fb200's frequency from the fitted table, with the fitted delay, a dac_bridge
   with fb200's measured edges, the ring's VCTRL load as a capacitor and its VREG current as a
   load. No GHz waveform is left. The bandgap, bias, regulator, reference dividers, feedback
   divide-by-2, both PFDs and pumps, the filter, the indicator and mode_ctl stay transistors. The
   run starts from the preset codes with VCTRL preset to VMID until 12 ns, sets 1 ns of error at
   the wide PFD, releases the wide PFD, releases CLR 80 ns later as the logic does, and runs
   until the indicator has
   handed the loop to narrow mode by itself and the last ten reference cycles are within 10
   degrees and 100 ppm. lock_deg, lock_ppm and narrow_start_us come from this run.
4. Probe run. 55 ns of the whole netlist, for the dividers' delays with their real loads:
   ref200's phase against REF_CLK, ref100's delay from ref200, and the delay of fb100's first
   edge after mode_ctl releases the feedback divide-by-2. It starts with the fitting run, from
   the VCTRL where earlier transistor runs of the whole netlist gave 3.2 GHz (0.584, 0.930 and
   0.608 V at tt, slow and fast, commit 3de0538), and prints the ring's frequency there
   (tr_probe_ghz).
5. Transistor run. Every block in transistors, from the power-up state with the preset released,
   started beside the fitting and probe runs. Two ideal holds (10 S each, stand-ins that are not
   part of the design) keep VCTRL and the Cz node at a set voltage, from the same starting VCTRL
   as the probe. fb200's period is taken over the last 10 ns of the first 40 ns, once the ring has
   settled from its starting state, and the hold moves by the fitting run's Kvco and is measured
   again 14 ns later, up to three times, until fb200 is within 0.02% of 200 MHz. The ring inside
   the whole netlist runs up to 0.9% off the fitting run's curve, so VCTRL is set where the ring
   in this run gives 3.2 GHz (tr_vctrl_v, tr_found_ghz, tr_hold_moves). The holds let go over the
   last nanosecond before FORCE_N and carry no current afterwards. fb200's phase and period come
   from the last window. The reference then starts so that ref200 rises
   ahead of fb200 by as much as makes ref100 lead the first fb100 edge by 200 ps. FORCE_N is
   asserted 15 ns later, once the reference dividers' early first edges are past, and mode_ctl
   takes it through its aligned path, so narrow mode begins on a falling ref200 edge while
   ref100 is low, as after a handover by the indicator.
   Ten reference cycles follow, at 6.25 ps (50 steps a ring cycle at 3.2 GHz). It prints the ring
   cycles in every fb100 period (tr_count_min, tr_count_max, exactly 32 at N = 32), the movement
   of the Cz node against the opening error (tr_correction_mv, positive when the correction has
   the right sign), the largest phase error over the ten cycles (tr_lock_deg), power_mw over the
   same cycles, and lv_vmax_v and hbt_vce_max_v over the whole run.

The fitting, probe and transistor runs start together after the power-up, and the settling run
after the fit, each its own ngspice process with one thread, and the model's deck runs go on
one after another beside them. In a whole CI run on commit 0bbf9aa every core was busy, the
loop benches began about 14 minutes in, after the ring, model and pfdcp runs that the
specification's rows name first, and the bench at slow did not finish within its 50 minutes
(tt and fast did); it now has 80. The mean frequency of the settling run comes from fb200,
since it has no ring.

## Model against the runs

The bench runs the sampled loop model (Loop model) from the same opening state as each run and
prints the largest difference of the phase error, edge by edge, in % of the opening error.

- Transistor run: the narrow loop with the run's opening error over its ten reference cycles,
  from the VCTRL where the model's ring gives the frequency that the run's ring has over the
  cycle before its first narrow edge, and with the run's difference between VCTRL and the Cz
  node. The ring inside the whole netlist can sit a few MHz off the fitted curve (0.16% slow at
  slow), which the phase error then integrates.
- Settling run: once the last ten reference cycles hold, the run goes on with REF_CLK delayed by
  200 ps (altered while REF_CLK is low, so that no edge is lost or added) for 30 more reference
  cycles. The model's narrow loop starts from VCTRL and the Cz node at the first ref100 edge
  after the step, with the run's first error after the step, and both responses are taken from
  their own steady error (the run's is the mean over the ten cycles before the step, the
  model's is near zero). The difference is in % of the 200 ps step. The lock figures come from
  the ten cycles before the step.
- For the record, the bench also prints the model against the settling run's pull-in, wide from
  the release to the handover and narrow after it (model_err_acquisition_pct). At slow that
  pull-in runs VCTRL from VMID to about 0.93 V with up to 2.4 ns of wide error, a frequency
  acquisition rather than a phase step, and it stands in no row.

The model's ring is the fitting run's tuning curve in the preset band, and its VCTRL load is the
one that the fitting run measures. The pumps, the charge per comparison and the filter come from
the model bench's decks, run at the same corner beside the loop's runs. model_err_pct is the
worse of the two (model_err_transistor_pct, model_err_settle_pct).

With the pumps' DC currents the model ran 22.5% ahead of the transistor run at tt, because the
narrow PFD and pump pair delivers only about 0.75 of its DC current for each second of error at
200 ps. The model now takes the charge of one comparison against its error, measured at seven
errors, and the same data gave 6.8% against the transistor run and 5.6% against the settling
run (a rerun of the comparison on the data of a tt run of the bench, schematic, with the charge
measured at five errors).

## Figures

These come from `signoff run signoff/mostrel.toml` on commit 3de0538, on a clean clone, all
schematic. The settling run's ring and dividers are the behavioural stand-in fitted at that corner.
The lock plot doc/lock_transient_tt.png comes from the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Fit: VCTRL for 3.2 GHz in the preset band, V | 0.583 (band 5) | 0.973 (band 7) | 0.599 (band 2) |
| Fit: Kvco/f there, per volt | 0.301 | 0.207 | 0.370 |
| Fit: ring to fb200 delay, ps | 544 | 702 | 439 |
| Fit: the ring's VCTRL load, fF | 328 | 352 | 286 |
| Fit: oscillator blocks' VREG current, mA | 12.9 | 13.4 | 12.2 |
| Settling run: opening error at the wide PFD, ns | 0.983 | 0.974 | 0.990 |
| Settling run: narrow mode begins after release, us | 0.430 | 0.815 | 0.350 |
| Settling run: largest phase error, last ten cycles, deg | 0.35 | 2.56 | 0.34 |
| Settling run: frequency error, ppm | 28.1 | 34.8 | 13.4 |
| Settling run: CPU time, s | 454 | 663 | 440 |
| Settling run: steps a second in its slice | 101 | 83 | 94 |
| Probe run: ring at the fitted VCTRL, GHz | 3.1989 | 3.2282 | 3.1895 |
| Transistor run: starting VCTRL, V | 0.584 | 0.930 | 0.608 |
| Transistor run: opening error at the narrow PFD, ps | 201 | 220 | 201 |
| Transistor run: ring cycles per fb100 period | 32 to 32 | 32 to 32 | 32 to 32 |
| Transistor run: Cz movement against the error, mV | 3.04 | 2.07 | 2.35 |
| Transistor run: largest phase error, deg | 7.25 | 7.90 | 7.24 |
| Transistor run: power, mW | 48.4 | 43.7 | 49.8 |
| Transistor run: largest lv voltage, V | 1.50 | 1.41 | 1.57 |
| Transistor run: largest npn13G2 Vce, V | 1.38 | 1.40 | 1.32 |
| Transistor run: CPU time, s | 426 | 459 | 578 |

The largest phase error of the transistor run is its opening error in every case, and the
error then falls, to 45 ps at tt and 28 ps at fast. At slow, where Kvco/f is lowest, it dips
to 145 ps, climbs back to 206 ps and ends at 201 ps while Cz rises. The lv figure comes from the
TSPC dividers' dynamic nodes and is listed in signoff/pending. The whole loop bench took about
15 to 20 minutes a corner, with the three corners side by side beside the other benches. The
CPU times vary by about half between runs with the machine's load: the same netlist without the
top level's last wire loads (commit ff1b246) took 941 s for the settling run at slow.

## Full transistor lock at tt

`make loop-full` runs the whole loop in transistors at tt, from the same power-up and the same
1 ns of error at the wide PFD as the settling run, at 6.25 ps. Its last run (the command of
`make loop-full` on the netlists of commit a9c3c29, whose spice/ is that of commit 0bbf9aa,
schematic, beside a CI run on the same machine): the indicator handed the loop to narrow mode
0.505 us after the release (0.500 us in the settling run of a tt run of the loop bench), and
the last ten reference cycles ended 0.70 us after the release within 0.75 degrees and 70.7 ppm,
measured at CLK_OUT. Power over those cycles was 49.4 mW, the opening error 0.975 ns, and the
run took 5,311 s of CPU at 22.8 steps a second in its slice, with the machine fully loaded. The
plot is doc/lock_transient_full_tt.png.

The run before it, on the netlist of commit 6c1fc9a (before the top level's last wire loads, the
regulator's faster first stage and mode_ctl's aligned overrides), handed over 0.425 us after the
release and locked within 0.16 degrees and 37 ppm in 3,348 s of CPU at 51.5 steps a second.

## Timing of the full netlist

| Run | Netlist | Steps a second |
|---|---|---|
| 20 ns batch slice at tt, 6 ps step, every block in transistors | 4,152 equations, 7.4 ms of device load an iteration, 2.4 iterations a step | 46 alone, 18 to 26 beside other runs |
| settling run slice (30 ns, reference held) | behavioural ring and dividers, the rest in transistors | 83 to 101 (figures above) |
| full run slice at tt, 6.25 ps step (`make loop-full`) | every block in transistors | 51.5 (commit 6c1fc9a), 22.8 on a fully loaded machine (commit a9c3c29) |

The first row is the first loop's own timing run. At under 250 steps a second at every corner,
the two runs take the full run's place everywhere.
