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
   at slow the first grid is 8 ns. Beside the power-up and the fit, the model bench's narrow
   charge, pump and filter decks run one after another at the same corner for the model
   comparison below. The PFD's reset pulse for the model comes from the narrow charge deck.
2. Fitting run. The ring, cml_buf, cml_div2, cml2cmos, the divide-by-6/7/8 (set to 8), the
   reference and feedback divide-by-2 stages, both PFDs, mode_ctl, the bandgap and the bias run
   with VREG held at its power-up value and VCTRL stepped from 0.2 to 1.1 V in 6 ns steps, in the
   preset band for 3.2 GHz. It gives the ring's tuning curve, the VCTRL where it gives 3.2 GHz,
   the ring-to-fb200 delay, fb200's edges, the charge that VCTRL takes per volt (the ring's VCTRL
   load) and the current that the oscillator blocks draw from VREG. The PFDs and mode_ctl are
   there as the dividers' loads. FORCE_N rises at 30 ns, so mode_ctl releases the feedback
   divide-by-2 through its aligned path as in the transistor run, and the run also gives the
   dividers' delays that the transistor run needs: ref200's phase against REF_CLK, ref100's
   delay from ref200, and the delay of fb100's first edge after the release. These took the
   place of a separate 55 ns probe run of the whole netlist, and agreed with it within 1.4 ps at
   tt (200.4, 210.9 and 188.0 ps against 199.0, 211.0 and 188.0 ps, the probe from a
   `signoff sim` run of the loop bench at tt before the change, schematic).
3. Settling run. The ring and the dividers up to fb200 become one XSPICE d_osc, driven by VCTRL
   and running at fb200's frequency, followed by a d_buffer with the fitted ring-to-fb200 delay
   and a dac_bridge with fb200's measured edges. ngspice 45's d_osc ignores its own rise_delay
   and fall_delay, hence the buffer. The d_osc table is the model's own ring curve (PCHIP through
   the fitted points) sampled every 10 mV, since d_osc interpolates linearly, so the stand-in and
   the model share one ring. The ring's VCTRL load stays as a capacitor and its VREG current as a
   load. No GHz waveform is left. The bandgap, bias, regulator, reference dividers, feedback
   divide-by-2, both PFDs and pumps, the filter, the indicator and mode_ctl stay transistors. The
   run starts from the preset codes with VCTRL preset to VMID until 12 ns, sets 1 ns of error at
   the wide PFD, releases the wide PFD, releases CLR 80 ns later as the logic does, and runs
   until the indicator has handed the loop to narrow mode by itself and the last ten reference
   cycles are within 10 degrees and 100 ppm, checked every 20 ns from 400 ns after the release.
   From that check the run holds for 1 us more (two Rz Cz of the narrow filter) before the
   reference step of the model comparison. The rows of this run are listed below. ngspice lowers
   trtol from 7 to 1 for the whole circuit once an XSPICE device is in it. The run sets trtol 1
   (`set xtrtol`) and checks that ngspice took it (Settling run's trtol, below).
4. Transistor run. Every block in transistors, from the power-up state with the preset released,
   started once the fitting run has ended. Two ideal holds (10 S each, stand-ins that are not
   part of the design) keep VCTRL and the Cz node at a set voltage, first at the fitting run's
   VCTRL for 3.2 GHz. The ring's frequency is taken over the last 4 ns of the first 30 ns, once
   the ring has settled from its starting state, and the hold moves by the fitting run's Kvco and
   is measured again 5 ns later, up to three times, until the ring is within 0.02% of 3.2 GHz. It
   does not move when the first measurement is already within that. The ring inside the whole netlist runs up
   to 0.9% off the fitting run's curve, so VCTRL is set where the ring in this run gives 3.2 GHz
   (tr_vctrl_v, tr_found_ghz, tr_hold_moves). The holds let go over the last nanosecond before
   FORCE_N and carry no current afterwards. fb200's phase and period come from the last window.
   The reference then starts so that ref200 rises ahead of fb200 by as much as makes ref100 lead
   the first fb100 edge by 200 ps, from the fitting run's delays. FORCE_N is asserted 15 ns
   later, once the reference dividers' early first edges are past, and mode_ctl takes it
   through its aligned path, so narrow mode begins on a falling ref200 edge while ref100 is low,
   as after a handover by the indicator. Ten reference cycles follow, at 6.25 ps (50 steps a
   ring cycle at 3.2 GHz). It prints the ring cycles in every fb100 period (tr_count_min,
   tr_count_max, exactly 32 at N = 32), the movement of the Cz node against the opening error
   (tr_correction_mv, positive when the correction has the right sign), the largest phase error
   over the ten cycles (tr_lock_deg), power_mw over the same cycles, and lv_vmax_v and
   hbt_vce_max_v over the whole run.

The settling run prints these figures, all at the narrow PFD (ref100 against fb100) unless
named otherwise:

| Figure | Row | What it is |
|---|---|---|
| lock_deg | lock_phase, lock_tt_phase | largest phase error of the worst ten-cycle window over the hold |
| lock_ppm | lock_freq, lock_tt_freq | mean frequency error of fb200 in the worst ten-cycle window over the hold |
| lock_mean_ps | loop_static_phase_error | mean phase error over every ref100 edge of the hold, magnitude |
| lock_mean_signed_ps | none | the same with its sign, positive while fb100 lags |
| lock_first_deg, lock_first_ppm | none | the first window that met the limits |
| lock_windows, lock_hold_us | none | windows in the hold, and the hold from the lock check to the step |
| lock_worst_deg_us, lock_worst_ppm_us | none | start of each worst window, from the release |
| settle_hold_cpu_s | none | CPU time of the hold |
| narrow_start_us | loop_handover | the indicator's handover, from the release |
| wide_error_ns | loop_wide_error | the opening error at the wide PFD (ref200 against fb200) |
| pull_in_error_ns | loop_pull_in_error | largest error at the wide PFD from the release to the handover |
| pull_in_slips | loop_pull_in_slips | ref200 cycles that fb200 has lost or gained by the handover |

The hold runs from the first ref100 edge of the first window that met the limits to the step, and
a window starts at every ref100 edge in it, so a loop that meets the limits once and leaves them
later fails the lock rows. The worst phase and the worst frequency can come from different
windows. For the pull-in, each ref200 edge after the release is paired with the fb200 edge as
many edges on from the one nearest the first, so that the error is not folded back at half a
period. The slips are the last error before the handover in whole ref200 periods. The tri-state
wide PFD slips a cycle once its error passes one ref200 period (5 ns), and loop_pull_in_error
holds it to half of that. `make loop-full` keeps the old end of the run, at the first window
that meets the limits, and prints no hold figures.

No more than two ngspice runs of the bench go at once, each with one thread. The model's deck
runs go first, beside the power-up and then the fit. The settling and transistor runs both start
once the fit has ended, side by side, and the ring step run (Model against the runs) follows
whichever of them ends first. The power-up, fitting, settling and transistor runs set the bench's
wall time, and they run at a raised priority (nice -5) where the bench may raise it, so that they
keep their cores while three corners of this bench and the other benches share the machine. The
priority changes no figure. The
bench prints each run's start and end with its CPU time on stderr as it goes (signoff keeps
them in the run's command.log), and the CPU time of the power-up, fitting, settling,
transistor and model runs and of the whole bench as figures. The mean frequency of the
settling run comes from fb200, since it has no ring.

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
  cycles, which cover the narrow response's undershoot to its deepest, about 27 cycles after
  the step. The run's response is its error less its mean over the ten cycles before the step.
  The model starts where its ring gives fb200's frequency over those ten cycles, with the run's
  difference between VCTRL and the Cz node at the first ref100 edge after the step, and its
  response is the difference between two of its runs from there, with the run's first error
  after the step and with that error less the step. The difference is in % of the 200 ps step.
  The lock figures come from the ten cycles before the step.

Before, the model started at the run's VCTRL and took its own steady error as zero. At slow its
PCHIP ring runs 1,058 ppm faster there than the d_osc's linear table through the same points,
so it drifted 10.6 ps a cycle while it corrected, and the run's 68.9 ps steady error was
subtracted from the run alone, which gave 38% at slow (the CI run on commit 5167146). On the
data of a `signoff sim` run of the loop bench at tt before the change, the new comparison gives
7.08% where the old one gave 7.67%.

The model's ring is the fitting run's tuning curve in the preset band, read settled, and its
VCTRL load is the one that the fitting run measures. Each 6 ns level of the fit still carries the
slow part of the steps before it (Design failures, Ring). At slow the fit reads 2,090 ppm low at
0.2 V and 1,430 ppm high at 0.9 V (a Python replay of the inversion below on the fit of a loop
bench run at slow, with a slow part of -3.6% and 9.3 ns). The readings are linear in the levels' settled frequencies, so the bench inverts the
staircase with the slow part's share and time constant. These come from a ring step run: the
model bench's ring deck at the corner, in the preset band at the fit's VCTRL for 3.2 GHz, VCTRL
stepped by 25 mV at 60 ns and run 201 ns past it (ring_slow_pct, ring_slow_tau_ns,
ring_step_settle_ns). The model comparison with the transistor run takes the
settled curve and the slow part. The settling run's d_osc stand-in has the fitted readings as they
are and no slow part, so the comparison with its step takes a model of the stand-in itself
(the readings' curve, no slow part). model_vctrl_32_v and model_kvco_f_per_v print the settled
curve's 3.2 GHz point and gain. The pumps, the charge per comparison and the filter come from
the model bench's narrow decks, run at the same corner beside the loop's runs. The wide charge
deck served only the pull-in comparison (model_err_acquisition_pct), a record figure of no row,
and is no longer run. model_err_pct is the worse of the two (model_err_transistor_pct,
model_err_settle_pct).

With the pumps' DC currents the model ran 22.5% ahead of the transistor run at tt, because the
narrow PFD and pump pair delivers only about 0.75 of its DC current for each second of error at
200 ps. The model now takes the charge of one comparison against its error, measured at seven
errors, and the same data gave 6.8% against the transistor run and 5.6% against the settling
run (a rerun of the comparison on the data of a tt run of the bench, schematic, with the charge
measured at five errors).

At slow the settled curve and the slow part moved the model's match to the transistor run from
2.784% to 2.546%, and left its match to the settling run's step at 5.856%, as it must, since that
comparison models the stand-in. The table compares a `signoff sim` run of the loop bench at slow
with two ngspice runs (`-j 2`, run folder `build/step_loop_slow`, beside other work on the machine)
with the CI run of commit 8653e37 (Figures). Both are schematic, and the model rows come from the
model.

| Figure (slow) | CI run of 8653e37 | Settled fit |
|---|---|---|
| Fit: VCTRL for 3.2 GHz, readings, V | 0.9727 | 0.9727 |
| Fit: VCTRL for 3.2 GHz, settled, V | | 0.9757 |
| Fit: Kvco/f there, readings, per volt | 0.2072 | 0.2072 |
| Fit: Kvco/f there, settled, per volt | | 0.2148 |
| Ring step run: slow part, %, and time constant, ns | | -4.477, 9.46 |
| Ring step run: within 0.1% of the change after, ns | | 42.5 |
| Model against the transistor run, % | 2.784 | 2.546 |
| Model against the settling run's step, % | 5.856 | 5.856 |
| Ring step run, CPU s | | 114 |
| Whole bench, CPU s | 1,802 | 1,922 |
| Whole bench, wall | 20.7 min | 19.3 min |

The ring step run ended before the transistor run's model decks, so it did not lengthen the bench.

## Figures

These come from the clean-clone CI run of commit 8653e37 (`env -u HOME CI=true bash .ci/run`,
8 cores), all schematic. The settling run's ring and dividers are the behavioural stand-in
fitted at that corner, and the model rows come from the model.

| Figure | tt | slow | fast |
|---|---|---|---|
| Fit: VCTRL for 3.2 GHz in the preset band, V | 0.5825 | 0.9727 | 0.5988 |
| Fit: Kvco/f there, per volt | 0.3012 | 0.2072 | 0.3703 |
| Fit: ring to fb200 delay, ps | 564.4 | 732.7 | 453.4 |
| Fit: the ring's VCTRL load, fF | 327.1 | 352.2 | 285.9 |
| Fit: oscillator blocks' VREG current, mA | 12.855 | 13.409 | 12.216 |
| Fit: ref100 delay from ref200, ps | 265.1 | 370.5 | 190.9 |
| Fit: first fb100 edge after the release, from fb200, ps | 236.7 | 330.4 | 170.6 |
| Settling run: opening error at the wide PFD, ns | 0.987 | 0.982 | 0.990 |
| Settling run: narrow mode begins after release, us | 0.4999 | 0.7951 | 0.4298 |
| Settling run: largest phase error, last ten cycles, deg | 0.2001 | 1.7560 | 0.4244 |
| Settling run: frequency error, ppm | 51.37 | 26.65 | 66.10 |
| Settling run: steps a second in its slice | 98.2 | 86.9 | 93.5 |
| Transistor run: starting VCTRL, V | 0.5840 | 0.9420 | 0.6080 |
| Transistor run: ring there, GHz | 3.20040 | 3.19971 | 3.19988 |
| Transistor run: moves of the hold | 0 | 2 | 0 |
| Transistor run: opening error at the narrow PFD, ps | 199.1 | 204.6 | 199.8 |
| Transistor run: fewest ring cycles per fb100 period | 32 | 32 | 32 |
| Transistor run: most ring cycles per fb100 period | 32 | 32 | 32 |
| Transistor run: Cz movement against the error, mV | 2.1352 | 2.3597 | 1.2707 |
| Transistor run: largest phase error, deg | 7.1686 | 7.3645 | 7.1936 |
| Transistor run: power, mW | 49.549 | 48.098 | 50.833 |
| Transistor run: largest lv voltage, V | 1.4913 | 1.4032 | 1.5653 |
| Transistor run: largest npn13G2 Vce, V | 1.3793 | 1.3912 | 1.3227 |
| Model against the transistor run, % | 3.220 | 2.784 | 18.633 |
| Model against the settling run's step, % | 10.769 | 5.856 | 6.691 |
| model_err_pct, % | 10.769 | 5.856 | 18.633 |

The largest phase error of the transistor run is its opening error in every case. The lv figure
comes from tspc_div678's dynamic nodes and is listed in signoff/pending. That run stopped the
settling run at the first check at which the last ten cycles held, so its lock figures are that
window's, and lock_ppm read wherever the loop first passed 100 ppm at a check (27 ppm at slow in
this run, 95 ppm in the CI run of commit 99397c3 and 43 ppm in that of commit 5cb94ab). The
static tspc_div2 of commit 99397c3 is about 35 ps slower than the TSPC cell it replaced, which
shows in the fitted ref100 delay (155.9 to 190.9 ps at fast), and the ring-to-fb200 delay of
the fit rose by 16 to 32 ps with cml2cmos's smaller third stage.

Commit 8653e37 loads three of cp_narrow's switch-drive nodes (Design failures, Pumps and loop
filter). Against the CI run of commit 99397c3 (both schematic) the settling run's last ten cycles
fell from 0.70, 2.41 and 0.83 degrees to 0.20, 1.76 and 0.42 degrees at tt, slow and fast, in line
with the pfdcp bench's static phase error (18.2, 20.9 and 9.4 ps to 13.3, 14.7 and 5.4 ps). The
model's match to the settling run's step at tt moved from 8.5% to 10.8%, and to the transistor run
at fast from 19.5% to 18.6%.

## Hold after the first lock

These come from `signoff sim signoff/mostrel.toml loop --corner CORNER --out build/loop_CORNER_hold
-j 2` on commit a3cf4a1 at tt (27 C) and slow (125 C), schematic with the settling run's fitted
ring and dividers. The first window's figures are to the last digit those that the bench
printed before the hold (the CI run of commit 8653e37 at tt, and the same command on commit
f478c6a at slow).

| Figure | tt | slow |
|---|---|---|
| First window, largest phase error, deg | 0.2001 | 1.7560 |
| First window, frequency error, ppm | 51.37 | 26.65 |
| Worst window over the hold, phase, deg (lock_deg) | 0.5104 | 1.7560 |
| Worst window over the hold, frequency, ppm (lock_ppm) | 51.37 | 47.66 |
| Mean phase error over the hold, ps (lock_mean_signed_ps) | +7.67 | +38.46 |
| Windows in the hold | 101 | 101 |
| Largest wide error from release to handover, ns | 0.987 | 2.576 |
| ref200 cycles slipped | 0 | 0 |
| Model against the settling run's step, % | 9.925 | 3.570 |

At tt the worst phase window came 1.56 us after the release, near the end of the hold, and the
worst frequency window was the first one. At slow the first window was the worst in phase and
the worst frequency window came 50 ns after it. Over the hold the means of ten cycles at slow
fell from 44 to 37 ps and then stayed within 1 ps. At tt they rose from -1 to +13 ps and were
still rising about 1.3 ps every 100 ns at the end, on the filter zero's tail, so the mean at tt
reads low against a longer hold, though far inside 60 ps. The pull-in error at tt
is the opening error itself. At slow it passes half a ref200 period with no cycle slipped, since
the preset leaves fb200 about 10% slow while the 3.2 GHz channel locks near 0.97 V (FL-3), and
loop_pull_in_error is listed in signoff/pending. model_err_settle_pct now compares the step at
the end of the hold, and moved from 10.769% to 9.925% at tt and from 5.856% to 3.570% at slow.

The mean error over the hold is the loop's own static phase error, with the narrow pump at the
loop's own lock point. The pfdcp bench's static_phase_error_corners measures the PFD and pump
alone at set VCTRL points (13.3 and 14.7 ps at tt and slow in the CI run of commit 8653e37).

### Why lock_ppm sits near its limit

In the local CI run of commit 6315830 (schematic, settling run with the fitted stand-in) lock_ppm
read 87.7 ppm at tt and 93.2 ppm at slow against the 100 ppm limit, and 56.4 ppm at fast. A
replay of the hold's windows in Python on that run's settle.dat shows that the worst window
comes at the start of the hold in the first two cases, while the loop still settles from the
handover, and that the loop's steady lock sits well inside the limit.

| Window of the hold (settling run, CI run of 6315830) | tt | slow | fast |
|---|---|---|---|
| Handover to the first window's start, ns | 52 | 12 | 22 |
| First window (lock_first_ppm), ppm | 87.7 | 41.0 | 44.6 |
| Worst window (lock_ppm), ppm | 87.7 | 93.2 | 56.4 |
| Worst window's place, windows after the first | 0 | 3 | 16 |
| Worst after the first 10 windows, ppm | 41.2 | 47.5 | 56.4 |
| Worst after the first 20 windows, ppm | 41.2 | 22.9 | 48.3 |

- At tt the mean frequency error falls by about 30 ppm a reference cycle as the narrow loop pulls
  in (191, 174, 148, 117, 88 and 62 ppm in windows one cycle apart). The lock check runs every
  20 ns, two cycles, so the first window to pass is the first one under 100 ppm on that grid,
  here 87.7 ppm, and it stays the hold's worst. Where it lands between about 40 and 100 ppm is set
  by the phase of the check grid, so a change that moves the handover by a few nanoseconds can
  move lock_ppm by tens of ppm with no change in the loop. After the pull-in's trtol change
  (Settling run's trtol) the same check passed at tt, with the handover at the same time and an
  opening error of 0.982 ns instead of 0.996 ns, and its first window read 97.0 ppm, the windows
  before it 10 to 20 ppm higher than before (205, 213, 196, 168 and 130 ppm; `signoff sim` run
  after the change, schematic). At fast the first check passed one check earlier than before, with its window
  starting 2 ns after the handover at 90.2 ppm, and every later window read at most 53.4 ppm
  (lock_ppm 90.2 against 56.4 before). At slow the check and the handover came at the same times
  as before, and the worst window read 85.9 ppm two windows in (93.2 ppm three windows in
  before). The slow and fast figures come from runs of the bench after the change that took one
  ngspice run at a time, so that both corners could run side by side (CI time).
- At slow the first check after the handover already passes (41 ppm), and the mean frequency
  error then rises to 93.2 ppm three cycles later on the handover's own transient, and falls
  under 30 ppm about 120 ns after the first window.

The rows keep their definition, which includes these first windows.

## Settling run's trtol

With the d_osc and its bridges in the deck, ngspice lowers trtol from 7 to 1 for the whole
circuit, so every transistor block of the settling run ran with seven times the truncation
accuracy of the project's other runs. We ran the settling run alone with `set xtrtol` at 3 and 7
over the whole run, two runs side by side, on the power-up state, fit and model decks of the
local CI run of commit 6315830 at tt (schematic, the bench's own settle function driven from a
script outside the project). The files are the same to the last byte as those of the `signoff
sim` run before the change, whose settling run stands in the first column.

| Settling run at tt | trtol 1 | trtol 3 | trtol 7 |
|---|---|---|---|
| CPU, s | 1,191 | 879 | 719 |
| CPU to the handover, s | 344 | 238 | 194 |
| CPU of the hold, s | 569 | 437 | 371 |
| Time points | 68,520 | 49,025 | 42,528 |
| wide_error_ns | 0.996 | 0.984 | 0.982 |
| narrow_start_us | 0.4999 | 0.5000 | 0.5000 |
| pull_in_error_ns, slips | 0.996, 0 | 0.984, 0 | 0.982, 0 |
| Lock check that passed, us after the release | 0.66 | 0.68 | 0.62 |
| lock_first_ppm | 87.69 | 54.87 | 6.514 |
| lock_deg | 0.9380 | 0.9710 | 1.0985 |
| lock_ppm | 87.69 | 88.07 | 106.4 |
| lock_mean_ps | 13.19 | 17.11 | 27.80 |
| model_err_settle_pct | 9.862 | 13.274 | 11.395 |

The handover time stays within 0.1 ns, and the pull-in error is the opening error in all three,
which the bench sets from the slice before the release (0.982 to 0.996 ns). Everything after the
handover moves with trtol. The mean error over the hold rises from 13.2 to 17.1 and 27.8 ps, and
at trtol 7 the first window that passes starts 12 ns after the handover, after which the mean
frequency error rises to 106.4 ppm 13 cycles later, over the limit. A pull-in at trtol 7 up to the
first lock check, 400 ns after the release, and trtol 1 from there on kept the handover and the
pull-in figures, and saved 120 s of CPU at tt. But it moved the first window of the hold at tt
from 87.7 to 97.0 ppm and lock_ppm at fast from 56.4 to 90.2 ppm (table below), close to the
100 ppm limit, so the bench keeps trtol 1 over the whole run. Whether trtol 1 itself has converged
is not known, since ngspice takes xtrtol as a whole number.

The settling run's lock figures with the trtol 7 pull-in, which the bench no longer uses, against the local CI run of commit 6315830
(schematic; tt from the `signoff sim` run after the change, slow and fast from the one-lane runs
of CI time, The loop bench's cost, whose mean error is a Python replay of the bench's hold
figures on their settle.dat, since those runs had not ended):

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock_deg | 0.9380 | 0.8516 | 1.5144 | 1.5741 | 1.1342 | 1.1475 |
| lock_ppm | 87.69 | 96.97 | 93.24 | 85.93 | 56.37 | 90.18 |
| lock_mean_ps | 13.19 | 13.34 | 27.69 | 27.69 | 19.50 | 18.76 |
| narrow_start_us | 0.4999 | 0.4999 | 0.6001 | 0.600 | 0.4698 | 0.470 |

## Model against the transistor run at fast

At fast the model corrects the transistor run's opening error faster than the run does
(model_err_transistor_pct 18.9%, the same as in the CI run on commit 5167146, 19.5% with the static
tspc_div2 in the CI run of commit 99397c3, and 18.6% in that of commit 8653e37). The ring is not the
cause. Over the ten cycles the run's ring stays 3,476 to 3,552 ppm under the fitted curve at its own
VCTRL, an offset that the model's start absorbs, and its gain is within 3.3% of the fitted one. With
the model's ring gain lowered by 5% the figure only falls to 16.2%. The cause is the narrow pump's
charge for an upward correction. With the charge table's positive side scaled by 0.7 the model meets
the transistor run within 4.8%, while its match to the settling run's step (a downward correction)
stays at 6.5%. At tt the upward side matches (1.46%) and the downward side of the loop is about 10%
stronger than the table (3.7% against the step with the negative side scaled by 1.1, 9.0% as
measured). So the charge per comparison that the model bench's charge deck measures, with ideal
edges into the PFD, its own bias current and VCTRL held at 0.6 V, is off in the loop by corner and
by sign. These are replays of the model, in Python with no new simulation, on the data of the
bench's runs at the three corners on the working tree over commit 5167146 (`--out
/tmp/loopwork/after_CORNER`). Which of the deck's stand-ins causes it is not known yet, and the fix
belongs in the model bench's charge deck. The model bench now takes its narrow table from the narrow path at lock
(Loop model, Narrow charge at lock), which gives the down side 13 to 59% more charge than the
ideal deck at tt and the up side 0.77 to 1.01 of it. This bench's own model, and so
model_match, still uses the ideal deck.

A Python replay of the settling run's stand-in (d_osc half periods set by VCTRL read three
quarters into each, and the 543 ps buffer) against the model's own ring, both on the tt run's
parameters, differs from the model by 0.29% of the step. So the stand-in's sampling and delay
do not cause the 9.0% at tt.

## CPU time

The run order changed after the runs of this section. CI time (The
loop bench's cost) gives each run's CPU time at tt before and after the change, from `signoff
sim` runs of the bench alone.

In the clean-clone CI run of commit 8653e37 (CI time), the run of the figures above, with two
ngspice runs at a time and the chain at nice -5, each run's CPU and wall time came from the
bench's progress lines. The whole bench's wall time is taken from the times of the first and
last files in its run folder.

| Run, CPU s (wall s) | tt | slow | fast |
|---|---|---|---|
| Power-up | 66 (67) | 37 (38) | 68 (69) |
| Fitting run | 244 (245) | 251 (252) | 257 (258) |
| Settling run | 632 (648) | 696 (721) | 639 (652) |
| Transistor run | 624 (1,002) | 679 (1,072) | 828 (1,189) |
| Model block decks, after the transistor run | 138 (139) | 133 (134) | 147 (148) |
| Whole bench, CPU | 1,709 | 1,802 | 1,944 |
| Whole bench, wall | 20.1 min | 20.7 min | 23.5 min |

The chain of power-up, fit and settling run kept its core, and the transistor run, beside the
other benches, set the bench's length at every corner. The three corners started 6.6 to 8.0
minutes into that run. In the CI run of commit 5cb94ab the same runs took 2,463, 2,641 and
2,683 s of CPU and 29.6 to 32.1 minutes each, with 9.3 ngspice processes running on average
against 8.2 in this run.

The figures below come from the runs named above them, before the priority change.


CPU seconds of each run at each corner, as the bench prints them, from the runs above. The
column "tt before" is a run of the bench before the change (`signoff sim ... --corner tt --out
/tmp/loopwork/before_tt`, same tree otherwise), where the bench printed the CPU time of the
settling and transistor runs only and wall times stand in for the others. The whole bench's
CPU time includes every ngspice run it waited for, and agrees with /usr/bin/time around signoff
within 5 s.

| Run | tt before | tt | slow | fast |
|---|---|---|---|---|
| Power-up | 96 (wall) | 73 | 45 | 98 |
| Fitting run | 120 (wall) | 230 | 225 | 403 |
| Probe run | 274 (wall) | none | none | none |
| Model block decks | 358 (wall, four decks) | 201 | 183 | 275 |
| Settling run | 839 | 873 | 1,154 | 1,128 |
| Transistor run | 739 | 724 | 890 | 1,242 |
| Whole bench | 2,371 | 2,106 | 2,503 | 3,152 |

The probe run and the wide charge deck are gone, and the lock check runs in 20 ns chunks. The
fitting run costs about twice what it did, since it now carries both PFDs and mode_ctl. At tt the
bench took 11% less CPU than before (2,106 s against 2,371 s) and, in these runs, at most three
ngspice runs at once where it had five (two since the priority change), but 20 minutes of wall time against 18, since the settling run now waits
for a longer fit. The runs at slow and fast went on beside other runs on all 8 cores,
and the same run's CPU time moves by up to half with that load (the settling run ran 54 steps a
second at fast against 94 at tt), so the corners are not compared here with the CI run's.

The 1 us hold adds 639 s of CPU to the settling run at tt and 490 s at slow (settle_hold_cpu_s
in the runs of Hold after the first lock), about a quarter of the bench, and 714 s at slow in
the replay below, which shared the machine with more runs. The power-up, fit and settling run
now set the bench's wall time at both corners: 27.2 minutes and 2,391 s of CPU at tt, and 24.8
minutes and 2,205 s at slow, where the same command on commit f478c6a, before the hold, took
17.6 minutes and 1,886 s (/usr/bin/time around signoff, with other runs on the machine). The
hold lies on that chain, so each corner's bench is about as much longer as the hold's own CPU
time, 8 to 12 minutes. fast was not run here. If it is like tt, CI takes about 30 CPU minutes
more.

A coarser time step does not pay for the hold. ngspice fixes a run's step limit when it starts,
so only the whole settling run could take one. We replayed the settling run alone at slow on the
power-up and fit of the run on commit f478c6a, with the hold, at the bench's 50 ps and at 200 ps,
side by side. The steps are set by the edges of the transistor blocks (30 a nanosecond at 50 ps,
25 at 200 ps), so 200 ps cut the CPU to the handover by only 10% (482 s against 533 s), and it
moved the figures: 3.12 degrees in the first window, 166 ppm as the hold's worst, and 7.5 to
86.8 ps of error over the hold against 34.0 to 48.8 ps. The 50 ps replay gave the bench's
figures above to the last digit. The step stays at 50 ps.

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
| settling run slice (30 ns, reference held) | behavioural ring and dividers, the rest in transistors | 54 to 95 (figures above) |
| full run slice at tt, 6.25 ps step (`make loop-full`) | every block in transistors | 51.5 (commit 6c1fc9a), 22.8 on a fully loaded machine (commit a9c3c29) |

The first row is the first loop's own timing run. At under 250 steps a second at every corner,
the two runs take the full run's place everywhere.
