# Device ratings

The rating rows take the largest voltage across two terminals of an lv MOS device (1.32 V) or the
largest Vce of an npn13G2 (1.5 V) over a bench's transient. Most peaks are kicks of 20 to 40 ps
at sharp edges, so the figure depends on the integrator's step, and every bench uses the
trapezoidal rule. We read each row at a step where halving it moves the figure by under 2 mV. At
fast the supply is 1.26 V, so 15 mV of margin leaves 45 mV of overshoot.

## Steps

Each figure below is the bench's own figure at its step and the same deck rerun with the step
halved, at one corner, on the schematic netlists of commit 322b238 (runs of `signoff sim` and
their decks rerun with ngspice). Where a bench's step had to change, the table gives the new
step.

| Bench | Step | Corner | Figure | Half the step | Moved by | Run |
|---|---|---|---|---|---|---|
| pfd | 10 ps | fast | 1.3181 V | 1.3195 V | 1.4 mV | the bench, then its deck at 5 and 2.5 ps (1.3198 V) |
| lsi | error-set, 100 ps at most (was 10 ps) | fast | 1.3180 V | 1.3196 V | 1.6 mV | the held = 0 deck cut at 60 ns, trtol 7 and 1 |
| handover | 5 ps (was 20 ps) | fast | 1.3261 V | not run | 5.1 mV from 10 ps | its deck at 20, 10 and 5 ps |
| pfdcp | 20 ps | fast | 1.3162 V | 1.3189 V | 2.7 mV | its two decks at 20, 10 and 5 ps (1.3223 V) |
| tspc | 8 ps | fast | 1.5755 V | 1.5762 V | 0.7 mV | the bench, then its deck at 4 ps |
| chain, lv | 2.5 ps | tt, -40 C | 1.5384 V | 1.5381 V | 0.3 mV | the bench, then its deck at 1.25 ps |
| chain, HBT | 2.5 ps | tt, -40 C | 1.5362 V | 1.5363 V | 0.1 mV | same runs |
| ring | 5 ps | | | | | not run |
| loop | 6.25 ps (transistor run) | | | | | not run |

- An error-set step is the trapezoidal rule's own step, with chgtol at 1e-16 C so that the error
  estimate counts the fF nodes, and 100 ps at most. Its step is halved by cutting trtol from 7
  to 1, because the trapezoidal error grows with the cube of the step. The lsi deck took 2.2
  times the points at trtol 1. Its row comes from ngspice runs of the CI run's deck on the
  netlists of commit 9cb70b0, changed only in the step.
- Against fixed 10 ps steps, the full lsi runs at fast read every device within 2.5 mV (the
  PFD's dn_rc) and the rating within 0.5 mV.
- The pfd and lsi figures are set by the PFD's both_b node at every step.
- The lsi comparison cuts the held = 0 deck at 60 ns, which read 1.3181 and 1.3195 V at fixed
  steps of 10 and 5 ps. The full held = 0 run at fast reads 1.3184 V with error-set steps, and
  every later PFD event repeats the first ones.
- The pfdcp decks held the eight lock points and window ends that the bench found at fast. At
  20 ps they read the bench's own 1.3162 V, at 10 ps 1.3189 V and at 5 ps 1.3223 V, over the
  rating. The static phase error moves with the step as well: at the 0.3 V end 10.21, 9.58 and
  7.68 ps, and at one lock point 10.87, 8.19 and 6.90 ps. The bench still takes 20 ps steps. At
  5 ps a deck of four points took 173 s of CPU against about 60 s at 20 ps, which over CI's 13
  runs would add about 50 CPU minutes, so the change is left open.
- The handover figure moved by 3.2 and 5.1 mV as the step went from 20 to 10 and then 5 ps, so
  5 ps is not shown to be converged, and the row fails at every step (signoff/pending). The
  bench keeps its 5 ps. Error-set steps read 1.3262 V at fast with a fifth of the points, and
  1.3283 V at half the step, but they read the PFD's rst_b 22 mV under the 5 ps run as FBRST
  rises (Design failures, PFD, lsi, mode_ctl).
- The handover deck at fast took 724 s of CPU at 5 ps against 396 s at 10 ps (ngspice alone, on
  a shared machine). The bench now starts its handovers 10 ns sooner and skips gmin stepping.
- The tspc and chain rows are open (signoff/pending), so their figures show only that the step
  is converged.

## Margins at fast

| Row | Figure | Step | Margin |
|---|---|---|---|
| pfd_lv_rating | 1.3181 V | 10 ps | 1.9 mV |
| lsi_lv_rating | 1.3184 V | error-set | 1.6 mV |
| pfdcp_lv_rating | 1.3162 V | 20 ps | 3.8 mV, fails by 2.3 mV at 5 ps |
| handover_lv_rating | 1.3261 V | 5 ps | fails by 6.1 mV |

None of these rows has 15 mV of margin. The PFD attempts and the handover bench's worst nodes
are in Design failures (PFD, lsi, mode_ctl). A PFD that took its reset delay from QN held every
PFD node about 30 mV inside the rating, but raised the static phase error at the window's 0.3 V
end by 10.5 ps at fast and 12.4 ps at tt, so it was not kept.
