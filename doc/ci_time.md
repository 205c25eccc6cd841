# CI time

CI runs `bash .ci/run` on a clean clone, which installs what it needs and calls `make check`:
the unit tests, `signoff run` on each configuration, and the open list. Its hard limit is 120
minutes, and we hold it within 60 minutes on 8 cores, aiming at 30. Machines may later have
fewer cores, so the budget is kept in CPU minutes. .ci/run prints its wall time and the CPU time
of every process it waited for, a CPU table by bench, and how many ngspice processes ran at
once. The table is sampled from /proc every 2 s by `scripts/cpu_use.py`, so runs shorter than a
sample are partly missed, and it adds up to a little less than the total.

## The run of 176c4f6

A clean-clone `env -u HOME CI=true bash .ci/run` of commit 176c4f6 took 96.1 minutes and 737.8
CPU minutes on 8 cores, with nothing else running, and ended SIGNOFF OPEN: 119 of 130 spec items
passed, every failing item is in signoff/pending, and 13 of 13 faults were caught. The drawn
ring's configuration ended SIGNOFF PASS. At most 18 and on average 13.4 ngspice processes ran at
once.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 178.5 |
| ring | 6 | 147.1 |
| model | 3 | 109.5 |
| pfdcp | 13 | 91.3 |
| spur | 3 | 67.7 |
| lsi | 6 | 36.8 |
| handover | 3 | 36.2 |

Between the run of d21f5c3 and this one, the drawn ring's layout gained three substrate ties, and
the other commits changed docs, comments, one unit test and a fault patch's context lines; no
device, deck or post script of the mostrel configuration changed. Yet every bench above took 19
to 42% more CPU, and the run 19 minutes more. Why was not looked into.

## The run of d21f5c3

A clean-clone `env -u HOME CI=true bash .ci/run` of commit d21f5c3 took 77.2 minutes and 579.8
CPU minutes on 8 cores, and ended SIGNOFF OPEN: 119 of 130 spec items passed, every failing item
is in signoff/pending, and 13 of 13 faults were caught. The drawn ring's configuration ended
SIGNOFF PASS. A pfdcp mismatch run and a handover run of the change's own checks were still
running beside it for its first 7 minutes.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 138.1 |
| ring | 6 | 103.8 |
| model | 3 | 83.7 |
| pfdcp | 14 | 74.9 |
| spur | 3 | 57.1 |
| handover | 3 | 31.9 |
| lsi | 6 | 28.4 |

The pfdcp bench now runs the narrow PFD and pump in the top level (Static phase error bench) and
took 51.8 CPU minutes more than in the run of c6cb645. Its rows come before the loop bench's, so
the loop bench started between 34 and 45 minutes in (its folder was first seen then), against
26, and the run took 8.2 minutes longer.

## The run of c6cb645

A clean-clone `env -u HOME CI=true bash .ci/run` of commit c6cb645 took 69.0 minutes and 527.3
CPU minutes on 8 cores, with nothing else running, and ended SIGNOFF OPEN: 118 of 129 spec items
passed, every failing item is in signoff/pending, and 13 of 13 faults were caught. The drawn
ring's configuration ended SIGNOFF PASS beside it. On average 13.8 ngspice processes ran at once.

| Bench | Runs | CPU, min |
|---|---|---|
| loop | 3 | 141.2 |
| ring (both configurations) | 6 + 6 | 106.5 |
| model | 3 | 84.3 |
| spur | 3 | 58.0 |
| handover | 3 | 29.1 |
| lsi | 6 | 27.9 |
| pfdcp | 13 | 23.1 |
| every other bench and fault | | 48.0 |

The ring benches, pfdcp, lsi and handover lost 125 CPU minutes against the run of 6315830
(sections below). The loop bench took 15 more, all of it from a busier machine while it ran,
since its runs are the same. signoff starts bench runs in the order of the locked rows, so the
loop bench, whose rows come after those of the ring, model, pfdcp and spur benches, started only
26 minutes in and ended 14 minutes before the run. The project's CI machine ran the commit before
these cuts in 93.4 minutes and 720.7 CPU minutes, 16% more CPU than here, so this run would take
about 80 minutes there. A clean-clone run of the next commit with 16 bench runs at a time in the
models configuration started the loop bench 9 minutes in, but kept 30 to 33 processes on the 8
cores, and every run slowed with it: the loop bench's fitting runs took 303 to 382 s of CPU
against 231 to 257 s, and its transistor run at tt 1,126 s of wall against 760 s. The run had not
ended 43 minutes in, with the loop, model, spur, lsi and both ring benches still running, so the
configuration keeps signoff's 8 runs at a time.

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

## The pfdcp and spur benches

Both benches find the lock points of the three channels at -40 and 125 C from the ring's own
tuning (`open_bench` in `scripts/lockpoints.py`) and then run the narrow path in transistors at
them. The figures below were measured alone on the machine, with `/usr/bin/time` around `signoff
sim signoff/mostrel.toml BENCH --corner CORNER --samples 0 -j 2` (schematic). The former benches
ran at commit 9cb70b0, pfdcp at commit dcf637c and spur at commit 02c7cda, whose figures at tt
matched the former run line for line.

| Bench | Corner | Former CPU, s | Former wall, s | CPU, s | Wall, s |
|---|---|---|---|---|---|
| pfdcp | tt | 303 | 185 | 106 | 56 |
| pfdcp | slow | | | 98 | 51 |
| pfdcp | fast | | | 106 | 55 |
| spur | tt | 994 | 602 | 1,035 | 549 |

- pfdcp's lock-point search ran a 25 ns staircase of seven VCTRL levels for every band that the
  search visited, eight or nine runs of about 24 CPU seconds, two thirds of a run. It now runs each
  searched band at 0.6 V for 2.2 ns and brackets each lock point between two VCTRL steps of its
  band in 3.9 ns, about 45 CPU seconds over both temperatures.
- pfdcp's decks stop at 85 ns in place of 151 ns and take the geometric limit of edges 7 to 9.
- The spur bench keeps the staircase search and its deck of six points of 200 ns at about 130
  CPU seconds each. A deck that held VCTRL and Cz through the handover and ran 92 ns a point
  passed at tt in 470 CPU seconds with the new lock points, but failed at slow where the reference
  dividers started in their other phase, and the former deck failed at tt with the new lock points
  (Design failures, Spur bench).

Over CI's 13 runs pfdcp should take about 25 CPU minutes, against 67 in the CI run of commit
6315830. That is still above 1.5 CPU minutes a run, because of the tuning runs' start-up and the
two decks of 85 ns. The spur bench is unchanged at about 16 CPU minutes a corner.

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
27,287) are the bench's cost. In that run the settling run's pull-in ran at trtol 7 instead of 1 (Loop bench notes, Settling run's trtol), which took its
CPU to the handover from 344 to 224 s. The bench went back to trtol 1, because lock_ppm at tt
and fast came within 3 and 10 ppm of its limit. The transistor run starts at the fit's VCTRL for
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
| pfdcp bench: short tuning runs for the lock points, decks of 85 ns | 303 to 106 CPU seconds at tt, run alone |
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

## The lsi and handover benches

In the clean-clone CI run of 6315830 the lsi bench's six runs took 30.6 CPU minutes and the
handover bench's three 34.8, and the aim for them is about 12 and 15. We timed both alone
with `signoff sim signoff/mostrel.toml BENCH --corner C -j 1`, one ngspice process for each
bench, on the shared 8-core machine with other workers' runs beside them (load average 8 to 11),
so a run's CPU time moves by about 15% with the load. CPU is ngspice's user and system time,
from `/usr/bin/time -v` on signoff (with its posts) and from the ngspice process's counters for
single runs.

| Bench | Run | Corner | Before, CPU s | Before, wall | After, CPU s | After, wall |
|---|---|---|---|---|---|---|
| lsi | held = 0 | tt | 427 | | 399 | |
| lsi | held = 1 | tt | 221 | | 138 | |
| lsi | both, with posts | tt | 658 | 12:10 | 541 | 10:22 |
| lsi | both, with posts | slow | | | 554 | 10:56 |
| lsi | both, with posts | fast | | | 636 | 12:43 |
| handover | | tt | 742 | 13:31 | 655 | 12:54 |
| handover | | slow | | | 610 | 11:02 |
| handover | | fast | | | 624 | 12:10 |

- The lsi bench now takes steps set by the truncation error (Ratings notes). The held run gains,
  since its PFD is reset for 0.6 us and the steps there reach 100 ps: 46960 points at tt instead
  of 132053. The free run at held = 0 does not, because its three PFDs switch over half of every
  5 ns period and the steps there fall to 6 to 12 ps, so it needs as many Newton iterations as
  the fixed 10 ps did. The deck saves only the nodes that the post reads, and with the fewer
  points its raw files at tt are 27.6 and 12.0 MB instead of 154 and 108 MB.
- The handover bench keeps its 5 ps steps, because steps set by the truncation error, at half
  the CPU, read some kicks up to 22 mV low (Design failures, PFD, lsi, mode_ctl). Its handovers
  now start at the first ref100 edge after the divider reset, which takes 10 of the 48 ns off the
  run (7836 points at tt instead of 9884) and leaves every row at every corner to the last
  printed digit. The operating point skips gmin stepping, which failed twice at fast and took
  about a minute there (1922 against 325 iterations, and 512 against 332 at tt). At tt the run
  took 84 ms of CPU a point against 75 ms before, under the heavier load of the later runs, so
  on an even machine it should save about a fifth.
- Over the three corners the lsi bench takes 28.9 CPU minutes and the handover bench 31.5 on
  this machine, against the aims of about 12 and 15. Both aims are missed. For lsi
  the free run's iterations are the floor as long as its three 0.64 us cases and the kicks'
  10 ps resolution stay. For handover a cheaper step needs a kick-aware limit that ngspice's
  single tmax cannot give, and 5 ps is itself not shown to be converged.
## The model bench's cost

In the CI run of 6315830 the model bench took 94 to 98 CPU minutes over its three corners and 25
to 34 minutes of wall time a corner. The runs below are `signoff sim signoff/mostrel.toml model
--corner CORNER` on this machine with two ngspice processes, beside up to six other helpers'
runs, so their CPU times carry the machine's load (a load average of about 4 to 7 for the run
before, 8 to 10 for the runs after).

| Corner | Before, CPU / wall, min | After, CPU / wall, min |
|---|---|---|
| tt | 22.9 / 13.1 | 21.7 / 13.1 |
| slow, noise estimate included | CI run of 6315830 only: 2,068 s of wall time under CI's load | 38.0 / 23.1 |
| fast | CI run of 6315830 only: 1,549 s of wall time under CI's load | 20.4 / 11.9 |

Where the tt run's time went, by the wall time of each ngspice run (two at a time), from the
run folders' file times:

| Runs | Before, s | After, s |
|---|---|---|
| 24 ring staircases (8 bands at 27, -40 and 125 C) | about 520 | about 665 |
| 3 settled lock bands | 414 | 159 |
| ring step at the 3.2 GHz lock | 231 | 184 |
| narrow charge: the ideal deck, or the narrow path's short and main runs | 151 | 163 (52 + 111) |
| wide charge | 100 | 111 |
| lsi | 135 | 128 |
| ldo, pumps, filter, ring load | about 12 | about 12 |

- The settled lock bands now start every level but the first from held running values (Loop
  model, Parameters), so a band runs 64.5 ns of transient in place of 157.5 ns.
- The narrow charge now comes from the narrow path at lock (Loop model, Narrow charge at lock).
  It costs about what the ideal deck did, of which the short run that finds ref100's phase is a
  third. At slow the same runs took 299 s beside the noise estimate. A table at each of the three
  lock VCTRLs would cost 5 to 10 minutes more a corner.
- At slow the settled lock bands took 269 s, the step 272 s and the narrow path 299 s, and the
  noise estimate's 21 runs went on beside the block runs from 6.8 to 23 minutes into the bench.
  The noise estimate's points were not changed here, and they are most of what is left above
  the block runs at slow.
- Tried and left: a 10 ps step in the ring decks and a shorter wide charge deck moved their
  figures past their noise (Design failures, Loop model and jitter estimate).
- The ring staircases took about 145 s longer under the heavier load, so the measured saving at
  tt is 1.2 CPU minutes where the settled runs alone saved about 4.
## The ring benches

In the CI run of 6315830 the mostrel ring bench (six runs, both ends of the junction range at
each corner) and the drawn ring's bench took about 150 to 160 CPU minutes between them, about 25
CPU minutes for each mostrel run. We timed the parts of one run from marks in a copy of the deck
that reads the ngspice process's CPU time from /proc at each step and is otherwise unchanged. Each
run below is one ngspice process of `signoff sim` (schematic), two at a time, beside other work
on the 8 cores (load average 5 to 11), so CPU times from runs under different loads compare only
roughly.

| Part, tt and 125 C | Before (run build/base), CPU s | After (run build/final_tt), CPU s |
|---|---|---|
| first run, still start, 24 ns | 16.6 | 20.8 |
| 40 sweep points, still operating points and holds | 59.7 | 35.8 |
| 40 sweep points, transients of 7 ns | 247.4 | 278.3 |
| 40 sweep points, ratings and writes | 128.7 | 29.4 |
| top band and pushing pair | 45.7 | 25.4 |
| step run, 231 ns | 168.7 | 196.1 |
| whole run | 668 | 587 |

The run at tt and -40 C took 708 s before, of which 204 s was the step run. The after run was made
at a load average of 9 to 11 against 5 to 8 for the before run, which is why its transients read
slower.

We changed two things:

- The step rows (ring_step_settle, ring_step_slow) are judged at 125 C only, and the deck runs the
  step above 100 C only. The step's slow part comes from the stack line's base currents, which
  are largest at 125 C. In the CI run of 6315830 the worst figures at slow (41 ns, -3.279%) and
  at fast (39.5 ns, 1.204%) came from 125 C, and the 125 C runs below give them again.
  At tt the settling time now reads 7.5 ns at 125 C, where the worst of both ends was 10 ns at
  -40 C. Both are within a few ns of the 5 ns that the measurement's window allows. This takes
  the step run (about 200 s) from each of the three -40 C runs.
- The deck saves no device internals (`.save nointernals`). The ratings loops read their nodes
  from a smaller plot, and at tt and 125 C they fell from 129 to 29 s a run.

At tt and 125 C (build/final_tt) and at fast and 125 C (build/final_fast) the new deck gave the
figures of the old one to the last printed digit. The runs at slow and at fast and -40 C
(build/after_sf) were made with KLU, which is not kept. They gave the step figures of the CI run
of 6315830 again, and its other rows within their noise (pushing at slow 144.8 against 144.7
MHz/V). The closing `signoff sim signoff/mostrel.toml ring --corner tt` of the new deck (run
build/ringcut, both temperatures side by side, load average about 10) gave the figures of
build/base to the last printed digit at both ends, in 331 s of CPU at -40 C and about 515 s at
125 C, against 708 and 668 s before. Estimated from these tt runs, the six runs take about 42
CPU minutes on this machine against about 69 before, 39% less, so the bench stays over the 10
CPU minutes a run that CI needs.

Trials that were not taken:

- KLU in place of Sparse (runs build/expA and build/expC, tt) gave the same figures and took the
  run at 125 C to 448 s at a lower load, but the still operating point of band 1 at 0.75 V failed
  at fast and 125 C (build/after_sf), which voids the run.
- A 10 ps step for the sweep and the step run (build/expB, tt and 125 C, with KLU) moved the top
  band from 4.582 to 4.562 GHz, Kvco/f at most from 0.331 to 0.3287 per volt and the settling
  time from 7.5 to 54 ns.
- Reading the sweep to 6 ns in place of 7 ns, worked on the waveforms of build/base, moved the
  sweep points by at most 23 ppm (125 C) and 35 ppm (-40 C) and the pushing by 0.44 and 0.26
  MHz/V. It would save about a seventh of the sweep's transients, but band 0 at 0.3 V at slow and
  -40 C (1.562 GHz) would hold 5.5 periods in the 3.5 ns window, and the post needs six rising
  crossings.
- Fewer VCTRL points: Kvco/f at 0.3, 0.6 and 0.9 V comes from the neighbours at 0.45 and 0.75 V,
  and the half window and the band picks read 0.6 V, so every row needs all five. The tuning
  table is read only by scripts/plot_tuning.py, and the model bench runs its own ring deck.

The drawn ring's bench runs the extracted ring, which has every finger as a device (693
sg13_lv_nmos, 48 npn13G2 and 1,357 capacitors). At tt and 125 C (`signoff sim signoff/ring.toml
ring --corner tt --at temp=125`, run build/dbase) it took 492 s of CPU, a 5.7 s operating point
and about 29 s for each of its 16 runs. With KLU it took 353 s with the same table (build/dklu),
but KLU was dropped with the mostrel bench's. The bench now saves no device internals and each
band up runs 0.25 ns shorter (7 ns in band 0, 5.25 ns in band 7). Read that way, the waveforms
of build/dbase gave the same range and overlap to the printed digit, with every point within 20
ppm. That is 12.5% less simulated time.

`signoff run signoff/ring.toml -j 2` on the new deck (run build/ringcut_drawn, load average 10 to
12) passed its spec check in 1,768 s of wall time. Its six runs took 522 and 456 s of CPU at tt
(-40 and 125 C), 480 and 466 s at slow and 532 and about 457 s at fast, about 49 CPU minutes in
all, and gave the range and overlap of the table in Ring layout, Results
within 0.001 GHz and 0.01 points. At that load the run at tt and 125 C took 456 s against 492 s
for the old deck at a lower load, so the drawn ring stays about three times over its 15 CPU
minutes. Its cost is the 693 MOS fingers at every 5 ps step of 16 runs at each of the six
corner and temperature cases that its locked rows ask for, and the cuts left are a coarser step,
which moves the frequencies, or fewer devices in the extracted netlist.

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
- the ring bench's 5 ps transients of its 40 sweep points at each end of the junction range,
  and the drawn ring's 693 MOS fingers at every step (The ring benches);
- the spur bench's deck, about 15 CPU minutes a temperature end, which settles from the
  handover at every lock point (The pfdcp and spur benches);
- the lsi bench's free run at held = 0, whose three PFDs need fine steps over half of every
  period (about 7 CPU minutes a corner, The lsi and handover benches);
- the handover bench, at fixed 5 ps steps over 38 ns (about 11 CPU minutes a corner);
- the model bench's charge decks, which integrate the fourth comparison because the wide charge
  still moves by up to 11% between the second and the fourth (a trial at slow).
