# CI time

CI runs `bash .ci/run` on a clean clone, which installs what it needs and calls `make check`:
the unit tests, `signoff run` on each configuration, and the open list. Its hard limit is 120
minutes, and we hold it within 60 minutes on 8 cores, aiming at 30. Machines may later have
fewer cores, so the budget is kept in CPU minutes. .ci/run prints its wall time and the CPU time
of every process it waited for, a CPU table by bench, and how many ngspice processes ran at
once. The table is sampled from /proc every 2 s by `scripts/cpu_use.py`, so runs shorter than a
sample are partly missed, and it adds up to a little less than the total.

## The run of 6315830

A clean-clone `env -u HOME CI=true bash .ci/run` of commit 6315830 took 85.1 minutes and 621.6
CPU minutes on 8 cores, with nothing else running, and ended SIGNOFF FAIL on one pending row
(ring_step_settle) that nothing failed under any more; the row was then removed. The spec check
took 4,883 s and the faults check 148 s, with 13 of 13 faults caught, and the drawn ring's
configuration ended SIGNOFF PASS beside it. On average 12.6 ngspice processes ran at once.

| Bench | Runs | CPU, min |
|---|---|---|
| ring (both configurations) | 6 + 6 | 161.6 |
| loop | 3 | 125.7 |
| model | 3 | 98.3 |
| pfdcp | 13 | 68.1 |
| spur | 3 | 49.2 |
| handover | 3 | 34.8 |
| lsi | 6 | 30.6 |
| every other bench and fault | | 45.1 |

This is 25 minutes over the hour, and CI has grown by new work the issues asked for rather than
by waste: the drawn second-pass ring's extracted bench (every MOS finger is a device of its own,
about 13 CPU minutes a run with three VCTRL points), the ring bench's held starts for settled
tables, the spur bench at every lock point, and the handover bench's 5 ps step. Two changes came
after the run. The drawn ring's bench now holds VCTRL at 0.3 and 0.9 V only, the points its rows
read, which takes a third of its runs away. signoff starts benches in the order of the rows that
ask for them, and in this run the loop bench, the longest chain, started only after 42 minutes,
behind the ring, model and pfdcp runs; the configuration now includes the loop, model and pump
parts ahead of the others. Neither change has been timed in a whole CI run yet. On its own, `signoff run signoff/ring.toml` of commit 7a0c5dc with the shorter sweep passed with a spec check of 544 s on the otherwise idle machine. The mostrel ring
bench already runs only at both ends of the junction range, since its base run at slow and fast
repeated one of them. The remaining cuts in view are a pfdcp lock-point search that measures
fewer bands, and fewer spur points.

## The run of ca952c5

A clean-clone `env -u HOME CI=true bash .ci/run` of commit ca952c5 (the ring's second pass, the
settled ring points, pfdcp at the lock points, the 1 us lock hold and the drawn ring's
configuration) took 75.0 minutes and 494.4 CPU minutes on 8 cores, beside other runs on the
machine for its first hour, and ended SIGNOFF FAIL on rows that signoff/pending did not list yet.
The two configurations ran side by side, with at most 18 ngspice processes at once. The spec
check took 4,358 s and the faults check 84 s, with 9 of 9 faults caught. The loop bench took 150
CPU minutes, the model 91, the ring 91 and pfdcp 69. The ring bench's corner runs and the model
bench at slow ran past their time limits under that load, so their limits are now 45 and 90
minutes. This is over the hour, and the run needs to be shortened.

## The run of 5cb94ab

These figures come from the clean-clone CI run of commit 5cb94ab (`env -u HOME CI=true bash
.ci/run`, 8 cores, nothing else running).

| Part | Wall time |
|---|---|
| Set-up and unit tests (407) | 37 s for the tests |
| Spec check | 2,536 s |
| Faults check (three faults) | 466 s |
| Whole run | 51.2 min, 357.6 CPU minutes |

The run before these changes (commit 5167146, the review of the logic, model and corners) took
102 minutes and 616 CPU minutes.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 129.5 |
| model | 3 | 53.5 |
| model (fault narrow_pump_mirror_x4) | 3 | 38.3 |
| ring | 9 | 30.7 |
| lsi | 6 | 18.9 |
| handover | 3 | 18.6 |
| pfdcp | 13 | 15.5 |
| cml2cmos | 9 | 14.8 |
| chain | 6 | 10.6 |
| div_fmax | 3 | 3.4 |
| ldo | 13 | 3.2 |
| loop_filter | 3 | 2.7 |
| bias | 3 | 2.3 |
| ldo_step | 3 | 1.9 |
| tspc | 3 | 1.4 |
| logic | 1 | 1.3 |
| logic (fault band_search_wrong_way) | 1 | 1.2 |
| pfd | 3 | 0.9 |
| pfd (fault pfd_no_reset_delay) | 3 | 0.7 |
| ring_div | 3 | 0.5 |
| cp | 3 | 0.4 |
| bandgap | 11 | 0.2 |
| every bench | 108 | 350.5 |
| outside the benches' folders | | 1.9 |

ngspice processes at once: at most 13, 9.3 on average while any ran, and more than 8 in 68% of
the samples.

## The run of 2199ae0

A clean-clone CI run of commit 2199ae0, which adds only the notes and the results table's source
column to 5cb94ab, gave the same values.csv to the last digit, SIGNOFF OPEN again, in 34.7
minutes and 219.6 CPU minutes (spec check 1,647 s, faults 386 s, at most 13 ngspice processes at
once). A clean-clone `make` ran beside it for its first 21 minutes. The same runs took about 1.6
times less CPU than in the run above, so CPU times on this machine move by that much between
runs, and the budget is planned on the slower figures.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 73.1 |
| model | 3 | 31.0 |
| model (fault narrow_pump_mirror_x4) | 3 | 30.8 |
| ring | 9 | 19.8 |
| handover | 3 | 11.9 |
| lsi | 6 | 10.6 |
| cml2cmos | 9 | 8.6 |
| pfdcp | 13 | 8.1 |
| chain | 6 | 6.7 |
| ldo | 13 | 2.3 |
| div_fmax | 3 | 2.0 |
| loop_filter | 3 | 1.7 |
| bias | 3 | 1.5 |
| ldo_step | 3 | 1.2 |
| tspc | 3 | 1.0 |
| logic (fault band_search_wrong_way) | 1 | 0.9 |
| logic | 1 | 0.7 |
| pfd | 3 | 0.6 |
| pfd (fault pfd_no_reset_delay) | 3 | 0.6 |
| ring_div | 3 | 0.4 |
| cp | 3 | 0.2 |
| bandgap | 11 | 0.2 |
| every bench | 108 | 213.9 |
| outside the benches' folders | | 1.1 |

## The run of 99397c3

The clean-clone CI run of commit 99397c3 (`env -u HOME CI=true bash .ci/run`, 8 cores) took
49.3 minutes and 284.7 CPU minutes: 21.6 s for the 419 unit tests, 2,160 s for the spec check
and 760 s for the faults check, now nine faults with the six logic plants. It ended SIGNOFF
OPEN with every failing item in signoff/pending. Trials of the handover, cp and pfdcp benches
ran beside it for its first hour, one ngspice process at a time except for about 2 minutes with
several, and they are not in the table. At most 13 of the run's own ngspice processes ran at
once, 8.0 on average while any ran.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 89.7 |
| lsi | 6 | 37.8 |
| model (fault narrow_pump_mirror_x4) | 3 | 34.0 |
| model | 3 | 31.9 |
| ring | 9 | 18.8 |
| handover | 3 | 16.3 |
| cml2cmos | 9 | 9.3 |
| pfdcp | 13 | 9.3 |
| chain | 6 | 8.8 |
| div_fmax | 3 | 3.4 |
| loop_filter | 3 | 2.5 |
| ldo | 13 | 2.3 |
| bias | 3 | 1.7 |
| ldo_step | 3 | 1.5 |
| tspc | 3 | 1.5 |
| logic (fault band_search_wrong_way) | 1 | 1.4 |
| logic (fault cal_timer_kept_across_relock) | 1 | 1.1 |
| logic (fault loss_of_lock_clears_itself) | 1 | 1.1 |
| logic | 1 | 1.0 |
| logic (fault lock_window_129_good) | 1 | 1.0 |
| logic (fault preset_with_wpfd_rst) | 1 | 1.0 |
| logic (fault lock_after_one_window) | 1 | 0.9 |
| pfd | 3 | 0.8 |
| pfd (fault pfd_no_reset_delay) | 3 | 0.6 |
| ring_div | 3 | 0.4 |
| cp | 3 | 0.2 |
| bandgap | 11 | 0.1 |
| logic (fault gray_crossing_binary) | 1 | 0.1 |
| every bench | 114 | 278.4 |
| outside the benches' folders | | 1.3 |

Against the run of 5cb94ab, the lsi bench grew from 18.9 to 37.8 CPU minutes, because it now
takes steps of 10 ps at most (Design failures, PFD, lsi, mode_ctl). The six logic faults add
6.2 CPU minutes. The loop bench took 89.7 CPU minutes where it took 129.5 in the slower run of
5cb94ab and 73.1 in the quicker one of 2199ae0.

A second clean-clone CI run, of commit 52531bc, which changes only the notes and the reasons in
signoff/pending, gave the same values.csv to the last digit, SIGNOFF OPEN, in 50.5 minutes and
294.8 CPU minutes (spec check 2,249 s, faults 736 s). A trial of the handover bench ran beside
it, one ngspice process at a time.

## The run of 8653e37

The clean-clone CI run of commit 8653e37 (`env -u HOME CI=true bash .ci/run`, 8 cores) took
43.9 minutes and 286.0 CPU minutes: 20.5 s for the 419 unit tests, 1,925 s for the spec check
and 666 s for the faults check, with 9 of 9 faults caught. It ended SIGNOFF OPEN with every
failing item in signoff/pending. Nothing else ran on the machine beside it. At most 13 of its
ngspice processes ran at once, 8.2 on average while any ran.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 90.6 |
| model | 3 | 36.6 |
| lsi | 6 | 35.5 |
| model (fault narrow_pump_mirror_x4) | 3 | 31.0 |
| ring | 9 | 20.9 |
| handover | 3 | 14.7 |
| pfdcp | 13 | 11.0 |
| cml2cmos | 9 | 8.8 |
| chain | 6 | 8.4 |
| div_fmax | 3 | 3.3 |
| ldo | 13 | 2.3 |
| loop_filter | 3 | 1.9 |
| bias | 3 | 1.6 |
| ldo_step | 3 | 1.5 |
| logic | 1 | 1.4 |
| tspc | 3 | 1.4 |
| logic (fault band_search_wrong_way) | 1 | 1.3 |
| logic (fault loss_of_lock_clears_itself) | 1 | 1.2 |
| logic (fault cal_timer_kept_across_relock) | 1 | 1.1 |
| logic (fault lock_window_129_good) | 1 | 1.1 |
| logic (fault preset_with_wpfd_rst) | 1 | 1.0 |
| logic (fault lock_after_one_window) | 1 | 1.0 |
| pfd (fault pfd_no_reset_delay) | 3 | 0.6 |
| pfd | 3 | 0.6 |
| ring_div | 3 | 0.4 |
| cp | 3 | 0.3 |
| bandgap | 9 | 0.1 |
| logic (fault gray_crossing_binary) | 1 | 0.1 |
| every bench | 112 | 279.6 |
| outside the benches' folders | | 1.2 |

The commit loads three of cp_narrow's switch-drive nodes and three of mode_ctl's nodes and
resets the handover bench's dividers. Against the run of 99397c3 no bench's CPU time changed
by more than 4.7 minutes (the model bench, 31.9 to 36.6), and the spec check was 235 s
shorter. The loop bench's three corners took 20 to 24 minutes each of wall time (Loop bench
notes, CPU time).

A second clean-clone CI run, of commit 9dc36db, which changes only comments, notes and the way
the tests hold the rating case, gave the same values.csv to the last digit, SIGNOFF OPEN, in
51.8 minutes and 325.8 CPU minutes (spec check 2,219 s, faults 838 s, 9 of 9 caught). Nothing
else ran beside it. Runs of the same tree thus vary by about 8 minutes of wall time and 40 CPU
minutes.

## Disk

The clean-clone CI run of commit eafaca3 stopped in its spec check with "No space left on
device", 2,021 s in. The run of 8653e37 had left 8.2 GB under build/, 7.7 GB of it raw files,
and 83 to 86% of their vectors were the compact models' own internal nodes (#gp, #si, #noi),
which no post script reads. The seven decks that write raw files (pfd, lsi, handover, tspc,
div_fmax, cml2cmos, chain) now carry `.save nointernals`, which keeps every netlist and
subcircuit node. At tt the lsi raw files fell from 872 and 580 MB to 148 and 103 MB, and pfd's
from 28 to 4.9 MB. The pfd, lsi, handover and cml2cmos benches at tt (`signoff sim`, schematic)
gave the same figures to the last printed digit as the run of 8653e37.

The clean-clone CI run of commit efa2b57 then exited 0 in 42.3 minutes and 271.9 CPU minutes,
SIGNOFF OPEN, with 107 of 124 spec rows passed in 1,858 s and 9 of 9 faults caught in 635 s.
Its values.csv is the same as that of the run of 8653e37 to the last digit, and it left 1.7 GB
under build/. Short runs of the pfdcp and cp benches at slow and one 2 s noise deck, under a
minute in all, overlapped its first minutes.

## The loop bench's cost

The loop bench runs seven ngspice decks at each corner, at most two at a time: the power-up, the
fitting run, the settling run, the transistor run, the model bench's narrow charge, pump and
filter decks (three decks, one after another) and the ring step run (Loop bench notes). The
figures below come from `signoff sim signoff/mostrel.toml loop --corner tt --out DIR -j 2`, the
bench alone but beside other workers' runs on the machine (load 5 to 9 on 8 cores), before
(commit 9cb70b0) and after the change (commit e2010ed), schematic. Each run's CPU and wall time
come from the bench's progress lines, the whole bench's wall time from its command.log.

| Run at tt, CPU s (steps a second) | Before | After |
|---|---|---|
| Power-up, 15 us at 5 ns | 55 | 73 |
| Fitting run, 66 ns at 5 ps | 244 (56) | 246 (55) |
| Settling run, 2.02 us | 1,191 (58) | 1,152 (55) |
| Of which the 1 us hold after the first lock | 569 | 620 |
| Transistor run, 175 and 170 ns at 6.25 ps | 627 (45) | 630 (43) |
| Model block decks | 126 | 155 |
| Ring step run, 261 ns at 5 ps | 182 | 187 |
| Whole bench, CPU | 2,430 | 2,448 |
| Whole bench, wall | 27.9 min | 26.5 min |

The settling run's time points (68,520 before, 62,944 after) and the transistor run's (28,075 and
27,287) are the bench's cost. The settling run's pull-in now runs at trtol 7 instead of 1 (Loop bench notes, Settling run's trtol), which took its
CPU to the handover from 344 to 224 s, and the transistor run starts at the fit's VCTRL for
3.2 GHz, which saved its one move of the hold at tt (175.3 to 170.4 ns). The machine was more
loaded in the run after the change: the same power-up deck took 73 s against 55 s, and the model
decks 155 s against 126 s, so the whole bench's CPU time did not fall. The settling run, 1,152 s
after a 55 s power-up and a 246 s fit, sets the bench's wall time. The transistor run and the
ring step run end within it, and the model decks finish during the fit.

At slow and fast the bench after the change ran from a copy of the tree whose bench took its
runs one at a time, in the same order, so that both corners could run side by side within two
ngspice processes (`signoff sim ... --corner slow` and `--corner fast`, schematic, load 9 to 12
on 8 cores). The order changes no figure. Their CPU times against the local CI run of commit
6315830 are below, as far as the runs had gone when these notes were written.

| Run, CPU s | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| Power-up | 32 | 51 | 46 | 66 |
| Fitting run | 260 | 299 | 290 | 354 |
| Settling run | 976 | 1,133 | 1,205 | 1,267 |
| Of which to the handover | 323 | 328 | 332 | 253 |
| Model block decks | 129 | 159 | 114 | 139 |
| Transistor run | 761 | 716 | 942 | 849 |
| Ring step run | 196 | 195 | 230 | not ended |
| Whole bench, CPU | 2,360 | 2,559 | 2,833 | not ended |

At slow the transistor run now starts at the fit's 0.6373 V and moved its hold once (three times
before, from 0.943 V), so it ran 174.9 ns instead of 187.3 ns, and its opening error came to
202.1 ps against 156.6 ps before. tr_lock_deg, the opening itself, read 7.275 degrees (5.637),
tr_correction_mv 2.610 mV (1.807) and model_err_transistor_pct 6.712% (16.733%), so model_err_pct
at slow is now the settling run's 9.877%. The fit's and the ring step run's figures are the same
to the last digit, power_mw read 48.273 mW (48.363), lv_vmax_v 1.4032 V (1.4033), and the lock
figures are in Loop bench notes (Settling run's trtol).
At fast the transistor run started at the fit's 0.8123 V and did not move its hold (three moves
before, from 0.608 V), so it ran 170.4 ns instead of 186.6 ns. Its printed figures, and those of
the model comparison at fast, were not yet out when these notes were written.

The rest of the settling run keeps trtol 1, because its lock figures move with trtol (lock_mean_ps
13.2, 17.1 and 27.8 ps at trtol 1, 3 and 7, and lock_ppm 106.4 ppm at 7), and the transistor
run keeps its 6.25 ps step over all its 170 ns, of which the ten reference cycles are 100 ns. The
bench's goal of 25 CPU minutes and 20 minutes of wall time a corner is not met.

## Where the time goes

- The loop bench at its three corners is 32% of the CPU, and its settling and transistor runs
  set the spec check's length. signoff starts the loop runs only after the ring, model and
  pfdcp runs that the specification's rows name first, 6.6 to 8 minutes in, and the three
  corners then took 20 to 24 minutes each in the run of 8653e37 (Loop bench notes).
- The model bench is run twice at every corner, once for its rows and once by the narrow-pump
  fault, which reruns the whole bench, noise estimate included. Its noise runs start once the
  regulator and the ring at the corner's own temperature are measured, beside its other block
  runs, and a rerun on an idle machine takes three block runs at a time instead of two.
- With more processes than cores each run's CPU time grows as well as its wall time: the loop's
  transistor run at tt took 910 s of CPU here against 724 s on a quieter machine.

## What was changed

| Change | Saving |
|---|---|
| Loop bench: the fitting run gives the dividers' delays, so the 55 ns probe run of the whole netlist is gone | 274 s of wall time at tt, on a quiet machine |
| Loop bench: the wide charge deck, which served no row, is gone | model decks 358 to 201 s at tt |
| Loop bench: two ngspice runs at a time, the model's decks after the transistor run, and the power-up, fit and settling chain at nice -5 | fit at slow 529 to 300 s of wall time in CI |
| lsi bench: the held case runs alone | 699 to 369 s at tt |
| handover bench: 48 ns instead of 105 | 600 to 437 s at tt |
| model bench: noise runs beside the block runs | 10.4 to 6.7 minutes of wall time at slow |
| Loop bench: the settling run's pull-in at trtol 7, up to its first lock check | settling run's CPU to the handover 344 to 224 s at tt |
| Loop bench: the transistor run from the fit's VCTRL for 3.2 GHz | 175.3 to 170.4 ns of run at tt, one move of the hold fewer |
| Loop bench: the model decks beside the power-up and fit, and the settling and transistor runs side by side after the fit | 27.9 to 26.5 minutes of wall time at tt, beside other workers' runs |

The fit's figure at slow compares the CI run of commit 86fef14, stopped once its settling runs
had started, with this run. The settling run at slow then took 1,107 s of wall time for 1,078 s
of CPU, while the transistor runs beside it took 1,427 to 1,637 s of wall time for 910 to 1,136 s
of CPU.

## The ring's step runs

The ring's slow part (Design failures, Ring) added ngspice runs, not yet timed in a CI run. The
figures below come from `signoff sim` runs at slow with one ngspice process (ring bench) and from
the model bench's own log, beside other work on the machine.

| Bench | Added run | Added per run |
|---|---|---|
| ring, every corner and temperature | 25 mV VCTRL step, 261 ns | 91 to 114 s for 241 ns, so about 100 to 125 s (the sweep took 127 to 145 s) |
| model, every corner and its fault rerun | ring step (261 ns) and two or three lock bands read settled (157 ns each) | 334 s of summed run time at slow (829 to 1,163 s) |
| loop, every corner | ring step (261 ns), on the chain after the settling run | about 110 s |

Over CI that is about 17 CPU minutes for the ring bench's nine runs, 30 for the model bench's six
and 6 for the loop bench's three, about 53 in all. A lead-in of 20 ns before every point of the
ring bench's sweep would have cost 4.4 times the sweep (12 minutes a run at slow) and moved its
rows by under 0.6% (pushing by 5%), so the sweep keeps its 2.5 ns.

The sweep now starts every run but the first with its slow nodes held at their running values
(Design failures, Ring), which adds a full operating point to every run. The ring bench's three
`signoff sim` runs took 2,282 s of CPU at slow (1,591 s before) and 2,273 s at fast, where the old
deck's sweep and step at -40 C, run beside them, took 563 s a run against 758 s. Bands 6 and 7
with the top and pushing runs alone, the two decks side by side at slow and 125 C, took 86 s
(old) and 124 s (new), of which about 16 s is the first run's longer lead. The bench is about 35 to
43% dearer until the extra operating point is removed.

## Left for the 30-minute aim

The extracted ring, the dj, spur and flow benches are still to come. Places where time can
still be found:

- the settling run after its first lock check, which needs trtol 1 and is about half the
  bench's CPU (Loop bench notes, Settling run's trtol);
- the transistor run (627 to 1,136 s of CPU), whose first 70 ns, where the ring settles at the
  fit's VCTRL and the reference dividers start, run at the same 6.25 ps step as its ten
  reference cycles;
- the fitting run, which costs about twice what it did since it carries both PFDs and mode_ctl,
  and could be split so that the settling run starts after the ring's curve alone;
- the ring bench's nine runs (31 CPU minutes), of which two repeat conditions that the
  temperature rows already run (slow at 125 C, fast at -40 C);
- the lsi bench, which takes steps of 10 ps at most over 0.64 and 1.26 us so that its lv figure
  does not ring (38 CPU minutes);
- the model bench's charge decks, which integrate the fourth comparison because the wide charge
  still moves by up to 11% between the second and the fourth (a trial at slow).
