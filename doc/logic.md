# Control logic

mostrel_ctrl (rtl/mostrel_ctrl.sv) runs on ref100, which leaves the analog core as CFG_CLK. It
holds the start-up sequencer, the band search, the lock detector, the reference watchdog and
the register block. Two small islands run on the falling edge of FB200: the fb200 counter and
the watchdog. RST_N clears every flop asynchronously, and its release reaches the ref100 domain
through two flops. The fb200 islands are reset by single ref100 flops (count_run and
watchdog_run), which RST_N clears too.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CFG_CLK | input | ref100, 100 MHz |
| RST_N | input | asynchronous reset, active low |
| CFG_WE, CFG_ADDR[1:0], CFG_WDATA[7:0] | input | register write, taken on the rising edge of CFG_CLK |
| CFG_RDATA[7:0] | output | register read, combinational from CFG_ADDR |
| LOCK, LOSS_OF_LOCK, CAL_FAIL | output | status |
| SEL1, SEL0 | output | N select: 00 for 24, 01 for 28, 10 for 32 |
| B2, B1, B0 | output | ring band, 0 the slowest |
| DIVRST | output | holds the divide-by-6/7/8 |
| WPFD_RST | output | holds the wide PFD |
| PRESET | output | ties VCTRL and the Cz node to VMID |
| CLR | output | resets the indicator and the mode latch, so the loop is wide |
| FORCE_W, FORCE_N | output | mode override into mode_ctl |
| PGOOD_N | input | regulator power good, active low |
| NARROW | input | mode_ctl's mode, read in STATUS only |
| FB200 | input | feedback clock, for the counter and the watchdog |

## Sequencer

The sequencer waits while PGOOD_N is high and goes back to waiting whenever it rises, from any
state. Power good, a write of a new N or a write of START begins the relock sequence below, and
a START during a relock restarts it. The analog controls are decoded from the state and
registered once more, so every pin changes one ref100 cycle after its state and never glitches.

A start from WAIT first spends 500 ref100 cycles (5 us, BIAS_WAIT_CYCLES) in BIAS_WAIT, with
every analog control asserted, before the preset. The ring's bias gate filter (80 kohm and
9.6 pF, 0.77 us) charges from VREG, so it can still be settling when power good arrives, and a
search that counts a slow ring keeps a band too high (design review, RB-7). The logic cannot see
the bias line, so it waits 5 us from power good: 6.5 time constants at tt and about 5.3 at slow,
where the rppd, its temperature and the MIM spread make the filter near 0.95 us. At tt a line
that starts charging at power good is then within 0.15% of its final value when the first
window opens, a fifth of one count of the final comparison. At slow the residual is nearer half
a count by a hand estimate (design review, RW-1). The search starts about 5.2 us after power
good.

The wait applies to power-up, to the return of power good and to the release of RST_N, which all
leave WAIT. Every other relock (a write, or a loss of lock with AUTO_RELOCK) goes straight to
PRESET, because the bias has settled by then. A write of N or START during the wait updates the
registers but neither restarts nor shortens it, since the search that follows uses the new N
anyway.

Losing power good in lock clears LOCK and sets LOSS_OF_LOCK on the third ref100 edge after
PGOOD_N rises (two synchroniser flops, then the status flops), and LOSS_OF_LOCK stays set
through the relock that the return of power good starts.

| State | PRESET | CLR | WPFD_RST | DIVRST | FORCE_N | Length |
|---|---|---|---|---|---|---|
| WAIT | 1 | 1 | 1 | 1 | 0 | until power good |
| BIAS_WAIT | 1 | 1 | 1 | 1 | 0 | 500 cycles, after WAIT only |
| PRESET | 1 | 1 | 1 | 0 | 0 | 15 cycles |
| SEARCH, FINE_CURRENT, FINE_PREVIOUS, FINAL_SETTLE | 1 | 1 | 1 | 0 | 0 | search |
| ALIGN | 0 | 1 | 1 | 1 | 0 | 2 cycles |
| HOLD | 0 | 1 | 0 | 0 | 0 | 8 cycles |
| RUN | 0 | 0 | 0 | 0 | MODE_OVR bit 4 | lock detection |

DIVRST and WPFD_RST fall on the same ref100 edge, which is also a ref200 edge, so the
divide-by-6/7/8 restarts in step with the reference as the wide loop starts. CLR falls 80 ns
later. The indicator reads a held wide PFD as quiet, so CLR must stay high until the wide PFD
runs (at least 50 ns after WPFD_RST falls), or the loop would go narrow before it had pulled in.
PRESET holds VCTRL at VMID for the whole search and is released two cycles before the wide PFD,
as the divider is stopped.

FORCE_N is held low outside RUN, so that every relock, a rate change included, runs its search
and pull-in wide whatever MODE_OVR asks for. A forced narrow mode returns on the edge where CLR
falls.

## Band search

A band's speed is measured by counting fb200 edges over a window of ref100 cycles with the
ring at VMID. Every window begins with 6 cycles in which the counter is cleared, which are
also the regulator's settling time after a band step. The count is read 6 cycles after the
window closes.

- The search starts in band 4 and counts over 16 cycles (32 on target).
- A count above 32 steps one band down, a count below steps one band up. The direction is set
  by the first count, and the search goes on until the count reaches or crosses 32.
- The last two bands are then counted again over 64 cycles (128 on target), the window of
  the lock detector. The band whose count lies nearer 128 is kept, and a tie keeps the lower
  band. One parameter (LOCK_WINDOW) sets the length of both windows and their target.
- A first count of exactly 32 keeps band 4 without the final comparison.
- Reaching band 0 or band 7 with the same sign keeps that band, sets OVF_LOW or OVF_HIGH and
  goes on to lock, because the target can still lie in the outer half of the end band.
- With BAND_MAN set, the manual band is used and the search is skipped.

CAL_FAIL is set when LOCK has not been asserted 20 us after the search ends (2000 ref100
cycles from ALIGN). A new relock clears CAL_FAIL, OVF_LOW and OVF_HIGH.

## Lock detector and the fb200 crossing

In RUN the same window engine counts fb200 over windows of 64 cycles, with 14 cycles between
windows. LOCK is asserted after two windows in a row with exactly 128 counts. A later window
that misses by one count or more clears LOCK and sets LOSS_OF_LOCK, which stays set until a 1
is written to its STATUS bit. With AUTO_RELOCK set, a loss of lock starts a relock. Without
it the sequencer stays in RUN on its band, and LOCK returns after two exact windows while
LOSS_OF_LOCK stays set.

The counter counts falling edges of fb200. The window enable leaves a ref100 flop just after
a rising ref100 edge and passes two flops on the falling edge of fb200. At lock, fb200 rises on
the rising edges of ref200, and its falling edge sits 2.5 ns later at N = 24 and 32, and
2.14 ns or 2.86 ns later at N = 28 (duty 3/7 or 4/7). Every sample of the enable is therefore
at least 2.14 ns away from its change, and the count in a window of W cycles is exactly 2W.
The second flop only gives a metastable sample a full fb200 period while the search runs with
fb200 unaligned, where a count may be off by one.

The count returns to ref100 as a gray code through two flops and is read 6 cycles after the
window closes. The last increment comes at most three fb200 periods after the enable falls, so
the code is stable by then, and a read during an increment would be off by one at most.

## Reference watchdog

A lost reference stops ref100 and would freeze LOCK high. The watchdog runs on the falling edge
of fb200, which keeps running while the ring drifts, in wide mode as in narrow. fb100 would not
do, because mode_ctl holds it while the loop is wide (FORCE_W included). A ref100 flop toggles
every second cycle and is synchronised into the fb200 domain. When it has not changed for 16
fb200 cycles (80 ns at lock), the watchdog flag drives LOCK low and LOSS_OF_LOCK high at the
pins at once. Once ref100 runs again, the ref100 side sets the sticky LOSS_OF_LOCK, clears the
watchdog and starts a relock if AUTO_RELOCK is set.

The toggle changes every 20 ns, which is every fourth fb200 cycle at lock. The fastest fb200
that the model gives is 428 MHz (band 7 at the top of VCTRL at fast, N = 24), where it changes
every ninth cycle at most, so a running reference never reaches the limit of 16. As in the
counter, the falling edge keeps the samples of the toggle and the release of watchdog_run at
least 2.14 ns from the ref100 edge where they change, in lock. LOCK does not need narrow mode,
and it can be asserted while the loop is held wide.

## Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 1:0 N_SEL (0, 1, 2 for N = 24, 28, 32), 2 START (reads 0), 4:3 MODE_OVR, 5 BAND_MAN, 6 AUTO_RELOCK |
| 1 | BAND | 2:0 band in use (read), manual band (write) |
| 2 | STATUS | 0 LOCK, 1 LOSS_OF_LOCK (write 1 to clear), 2 CAL_FAIL, 3 OVF_LOW, 4 OVF_HIGH, 5 NARROW, 6 PGOOD, 7 BUSY |
| 3 | LAST_COUNT | count of the last search window, 16 or 64 cycles |

Every CTRL field and the manual band reset to 0 (N = 24, override off, search on, no
automatic relock), and the band in use resets to 4. N_SEL value 3 is refused and the old N
kept, while the other CTRL fields of that write still apply. Only a write that changes N, or one
that sets START, begins a relock. MODE_OVR bit 3 drives FORCE_W, and bit 4 drives FORCE_N in RUN
only (see Sequencer). mode_ctl lets FORCE_W win when both are set. Both pins are registered and
change one ref100 cycle after the write, just after a rising edge of ref100, and bringing the
handover onto a falling edge of ref200 is left to mode_ctl (design review, FL-8). A write to
BAND takes effect at the next relock with BAND_MAN set. BUSY is high outside RUN.

## Relock timeline

Cold start at N = 32, from `signoff sim signoff/mostrel.toml logic` on commit 065b258, the
logic bench alone as `make logic` runs it: the RTL in Icarus with its loops closed around the
model's plant and model/tt_params.toml. Times are from the moment PGOOD_N falls. The bench logs
them from the end of the bias wait, which came 5.03 us after it.

| Event | Time, us |
|---|---|
| power good seen, BIAS_WAIT state | 0.03 |
| PRESET state, divider runs | 5.03 |
| band 4 counts 31 of 32 | 5.46 |
| band 5 counts 32 of 32 | 5.77 |
| final comparison, band 5 counts 129 and band 4 counts 123 of 128 | 6.55, 7.32 |
| search ends, PRESET falls, divider held | 7.41 |
| divider and wide PFD released, two cycles later | 7.43 |
| CLR falls | 7.50 |
| NARROW rises | 7.99 |
| LOCK | 9.06 |

The search ended at 7.41 us at N = 28 too, and at 8.00 us at N = 24, which needs three steps
from band 4 (LOCK at 9.66 us). A relock by a write has no bias wait. From 24 to 32 it reached
LOCK 4.03 us after the write, and from 32 to 24 after 4.63 us, as before the wait was added.

The same bench runs the relock from 24 to 32 with the model's slow and fast parameter sets. At
slow the band counts at VMID fall short of the target up to band 7 (25, 27, 28 and 29 of 32 in
bands 4 to 7), so the search keeps band 7 with OVF_HIGH, and the wide loop pulls VCTRL up to
lock 3.01 us after the write. At fast it locks in band 2 after 4.33 us.

## Bench

The cocotb bench (logic/test_mostrel_ctrl.py, cocotb 2.1 with Icarus 13) closes the loops
around model.plant.Plant with model/tt_params.toml, and with model/slow_params.toml and
model/fast_params.toml in the two corner cases. `make model-params` writes all three from the
model bench at each corner. At every rising edge of ref100 the bench reads the logic's pins,
passes them to the plant, advances the plant by one reference period and drives the fb200
edges that it returns onto FB200 at their times, at 1 fs resolution. The logic has no fb100
input, and the bench only counts fb100's edges. Its own CFG_CLK rises at k x 10 ns, as the
plant assumes. Cases that need a target between bands or beyond band 7 scale the ring table in
a copy of the parameters. To make a locked loop miss a window, the bench adds a 0.5 ns pulse to
FB200 0.5 ns after a falling edge, or leaves one pulse out, without telling the plant. For the
start-up case the plant's ring runs at 1 - exp(-t / 0.77 us) of its table frequency from the
plant's time 0, the time constant of the ring's bias gate filter (80 kohm and 9.6 pF). This is
a stand-in, quicker than the schematic's power-up, in which the stack comes within 1% at 7.2 us
at tt (Random-jitter estimate, The tail bias line).

Every start from power good or from the release of RST_N runs through the bias wait first, and
the bench checks it there. The sequencer must enter BIAS_WAIT within three cycles (six after
RST_N), stay in it exactly 500 cycles with PRESET, CLR, WPFD_RST and DIVRST high and no window,
and then go to PRESET. The times in the case table count from the end of that wait.

Every case also checks three rules over its whole run:

- CLR falls at least 50 ns after each fall of WPFD_RST.
- PRESET falls exactly two ref100 cycles before each fall of WPFD_RST.
- The fb200 counter's gray code (fb_gray) changes one bit a step and counts up by one, or
  clears while count_run is low. The bench reads it before each edge it drives, and a case
  whose code never changed fails.

The reset test (logic/reset_tb.sv) drives every input to a known level with both clocks
running, asserts RST_N for five cycles and releases it, and counts the output bits that are x
or z from the assertion on, over all four register addresses, before and for 800 cycles after
power good, which takes it through the bias wait into the search.

scripts/logic_bench.py runs both as the command bench `logic` and prints logic.cases,
logic.failures, logic.reset_unknowns and the CPU time of the script and its simulators
(logic.cpu_s). The results below are from the run named above (32 cases, 0 failures, 0 unknown
outputs, 89.2 s of CPU beside another Icarus run). The same command took 77.5 s of CPU on
commit cf19542, before the bias wait, so the wait costs about 6 to 12 s of CPU a run.

| Case | Drives | Expected | Result |
|---|---|---|---|
| cold_start_n24, n28, n32 | power good at each N | the bias wait, then LOCK within 10 us, a band within one count of the nearest, no flags | pass, LOCK 4.63, 4.03, 4.03 us after the wait |
| relock_24_to_32, relock_32_to_24 | cold start, then an N write in lock | each lock within 10 us in a band within one count of the nearest, LOCK drops at the write, no bias wait, no LOSS_OF_LOCK | pass, 4.03 and 4.63 us |
| relock_24_to_32_slow, relock_24_to_32_fast | the same with the slow and fast parameter sets | as above | pass, 3.01 us in band 7 with OVF_HIGH, 4.33 us in band 2 |
| tie_searching_down, tie_searching_up | N = 32 midway between bands 2 and 3, and 5 and 6 (123 and 133 counts) | the lower band, LOCK, LAST_COUNT the last count | pass |
| targets_near_band_centres | N = 32 at 1.6% and 6% either side of band 2 and band 5 | a band whose count lies within one count of the nearest, LOCK | pass, 8 of 8 |
| overflow_high_still_locks | band 7 gives 3.2 GHz at 0.74 V | OVF_HIGH, band 7, LOCK, no CAL_FAIL after 21 us | pass |
| overflow_low_still_locks | band 0 gives 2.4 GHz at 0.45 V | OVF_LOW, band 0, LOCK | pass |
| calibration_fails_beyond_band7 | band 7 tops out at 3.1 GHz, N = 32 | OVF_HIGH, no LOCK, CAL_FAIL 19.9 to 20.1 us after the search | pass, 19.994 us |
| calibration_fails_after_a_lock | band 7 tops out at 3.1 GHz, lock at N = 24, then N = 32 | OVF_HIGH, no LOCK, CAL_FAIL 19.9 to 20.1 us after the relock's search | pass, 19.994 us |
| reference_lost_and_restored | reference stopped in lock, then restarted, AUTO_RELOCK | LOCK low and LOSS_OF_LOCK high within 32 fb200 cycles, relock, LOSS_OF_LOCK sticky until written | pass, 17 fb200 cycles |
| reference_lost_forced_wide | the same with MODE_OVR = 1, fb100 held | LOCK holds in wide mode, then as above | pass, 17 fb200 cycles |
| vdd33_late | PGOOD_N high 3 us, then rising again mid-search, START written 1 us into the second bias wait | waits with every control asserted, stops mid-search, the second wait lasts its full 500 cycles, locks once good | pass |
| lock_window_jittered_edges | FB200 driven on the ref200 grid, +-100 ps on every edge, high for 2.5, 2.14 and 2.86 ns | every lock window counts 128, LOCK, no LOSS_OF_LOCK | pass, 9 windows each |
| lock_after_second_exact_window | FB200 driven on the ref200 grid, BAND_MAN | LOCK rises on the cycle after the second window of RUN, both 128 | pass, 10 ns after it |
| lock_lost_extra_edge, lock_lost_missing_edge | one FB200 pulse added or left out mid-window in lock, AUTO_RELOCK | the window counts 129 or 127, LOCK falls, LOSS_OF_LOCK sets, a relock with a search locks within 10 us, LOSS_OF_LOCK still set 3 us after that and clear after a write of 1 | pass, relock 4.03 us |
| reset_mid_search | RST_N during the search | reset values on every pin, then the bias wait and LOCK at N = 24 | pass |
| writes_mid_search | START, then N = 32, during the search | each restarts the sequence, START clears itself, LOCK at N = 32 | pass |
| manual_band_skips_search | BAND_MAN with band 5 | no search window, band 5, LOCK | pass |
| mode_overrides | MODE_OVR 1, 2, 3, 0 in lock | FORCE_W and FORCE_N follow, NARROW follows with FORCE_W winning, no relock | pass |
| rate_change_forced_narrow | MODE_OVR = 2 in lock at N = 24, then N = 32 | FORCE_N and NARROW low through the relock until CLR falls, a band within one count of the nearest, FORCE_N back in RUN, LOCK | pass, 246 cycles wide, band 5 |
| reserved_n_refused | N_SEL 3 in lock at N = 28 | N kept, reads back 28, lock undisturbed | pass |
| clear_order_every_relock | cold start, START, N = 28, N = 32 | four releases, CLR 50 ns or more after WPFD_RST, PRESET 20 ns before it | pass, 80 ns and 20 ns each |
| relock_clears_overflow | lock at N = 32 with band 7 giving 3.2 GHz at 0.74 V, relock to N = 24; lock at N = 24 with band 0 giving 2.4 GHz at 0.45 V, relock to N = 32 | OVF_HIGH, then OVF_LOW, before each relock, a band within one count of the nearest after it, OVF_LOW, OVF_HIGH and CAL_FAIL clear | pass, band 3 after 4.03 us, band 2 after 4.33 us |
| power_lost_in_lock | PGOOD_N rising 1 us after LOCK at N = 32, power good again 1 us later | LOCK low and LOSS_OF_LOCK high on the third ref100 edge, every control asserted in WAIT, the bias wait, a relock with a search, LOSS_OF_LOCK set until a write of 1 | pass, LOCK 4.03 us after the wait |
| lock_lost_without_auto_relock | one FB200 pulse left out mid-window in lock, AUTO_RELOCK = 0 | LOCK falls, LOSS_OF_LOCK sets, RUN and the band held 3 us with PRESET low, LOCK back, LOSS_OF_LOCK kept through a write of 0xFD to STATUS and cleared by 0x02 | pass, window of 127, LOCK back in band 5 |
| power_good_early_in_bias_start | power good 0.5 us after the ring's bias starts, N = 32, the bias stand-in above | a band within one count of the settled ring's nearest, the search 5.15 to 5.25 us after power good, LOCK within 10 us with VCTRL inside 0.3 to 0.9 V, no flags | pass, band 5, VCTRL 0.584 V, see below |

The RTL before the fixes to FORCE_N and the watchdog fails two of these cases (same bench): in
rate_change_forced_narrow FORCE_N or NARROW was high in all 54 cycles of the relock that the
bench checked, and in reference_lost_forced_wide LOCK was still high 400 ns after the reference
stopped.

In power_good_early_in_bias_start the search runs from 5.69 to 7.92 us after the bias starts,
once the wait has ended. Band 4 counts 31 and band 5 32 of 32, and the final comparison keeps
band 5 (129 against 123 for band 4), the same counts as the cold start at N = 32. The model's
loop locks at 9.59 us with VCTRL at 0.584 V.

The RTL of commit cf19542, which has no wait, fails this case on its band, run with the bench
of commit 065b258 on a copy. Its search runs from 0.69 to 3.52 us while the ring is still slow,
bands 4 to 7 count 20, 25, 29 and 32 of 32, and the final comparison keeps band 7 (132 against
133 for band 6) where the settled ring needs band 5. With the earlier bench of commit d8e1f73,
which did not check the band, that RTL went on to lock at 5.19 us with VCTRL at 0.247 V, under
the 0.3 V bottom of the lock window, and no flag was raised. Every other case fails on that
copy as well, in the bias wait check.

## Faults

Each fault is a deliberate bug in a patch under tests/faults/, applied to a copy of the project
and run with the bench above (signoff's [[fault]] entries in the logic part do the same in CI).

| Patch | Bug | Cases that fail | Failures |
|---|---|---|---|
| band_search_wrong_way | the search steps away from the target | the cold starts, relocks, ties, band targets and others | 18 of 32 |
| lock_after_one_window | LOCK after one exact window | lock_after_second_exact_window | 1 |
| lock_window_129_good | a window of 129 counts taken as good | lock_lost_extra_edge | 1 |
| loss_of_lock_clears_itself | an exact window in lock clears LOSS_OF_LOCK | lock_lost_extra_edge, lock_lost_missing_edge, lock_lost_without_auto_relock | 3 |
| cal_timer_kept_across_relock | the CAL_FAIL timer not cleared by a relock | calibration_fails_after_a_lock (CAL_FAIL after 18.333 us) | 1 |
| preset_with_wpfd_rst | PRESET released with WPFD_RST | every case, by the PRESET rule | 32 of 32 |
| gray_crossing_binary | the count crosses into ref100 in binary | every case, by the gray code rule | 32 of 32 |
| overflow_kept_across_relock | a relock leaves OVF_LOW and OVF_HIGH as they were | relock_clears_overflow | 1 |
| power_loss_not_flagged | losing power good in lock does not set LOSS_OF_LOCK | power_lost_in_lock | 1 |
| relock_without_auto_relock | a loss of lock relocks whatever AUTO_RELOCK holds | lock_lost_without_auto_relock | 1 |
| bias_wait_skipped | power good goes straight to the preset, with no bias wait | power_good_early_in_bias_start by its band (7 kept where 5 is needed), every other case by the bias wait check | 32 of 32 |

The failures above are from the bench of commit d8e1f73, run alone on a patched copy of logic/,
model/, rtl/ and scripts/ for each patch. The six patches from lock_after_one_window to
gray_crossing_binary were also run with an earlier bench (logic/ and scripts/logic_bench.py of
commit b323eeb, 20 cases), and each passed it with no failures. Each of power_loss_not_flagged,
overflow_kept_across_relock and relock_without_auto_relock fails only its own new case, so the
28 cases before them let it pass.

The bias wait moved lines that four patches touch (lock_window_129_good, preset_with_wpfd_rst,
overflow_kept_across_relock and relock_without_auto_relock), so they were made again against the
RTL of commit 065b258 with the same bugs. With the bench of that commit, on a patched copy of
the whole clone each, they fail the same cases as above, and bias_wait_skipped fails as listed.
The other six patches apply unchanged and were not run again.

## Open points

- The count phase of the search is not swept. The cases take whatever phase the plant gives.
- Only the relock from 24 to 32 runs with the slow and fast parameter sets. Every other case
  uses the tt set.
- A band step that changes more than one band bit can pass through an intermediate code for the
  skew between the B pins.
