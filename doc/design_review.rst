Design review
=============

The plan was reviewed before the first circuits were drawn, by reviewers who had only the
requirements and the plan, and the plan was then fixed. A second reading of the plan and the
specification added the cases R2-1 to R2-3, a review of the first loop added FL-1 to FL-14, and a
review of the logic, model and corners added LM-1 to LM-12, and a review of the CI, logic and
divider repairs added RP-1 to RP-6. The ring's second pass changed its tail bank and VCTRL path,
and that change was reviewed against the requirements and the changed plan alone, by reading and
hand calculation, which gave RB-1 to RB-7.
The loop filter's Rs switch then moved to the Cz side of Rs (Design failures, Pumps and loop
filter). That change was reviewed the same way, by reading and hand calculation against the
requirements and the changed plan, and gave CR-1 and CR-2. The bias wait at start-up (BIAS_WAIT,
RB-7) was then worked through case by case, by hand on the requirements, the changed plan and
the RTL with no simulation, and gave RW-1, in which no case failed. Each finding keeps its
failing case, its severity, the fix, and the test or run that covers it. The last column says
whether that test runs now or waits for a part that is not built yet (the corners in CI, the
model or the logic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-1
     - 12% bands span 2.0 to 3.75 GHz at tt, so the top band ends near 3.16 GHz at ss and 125 C
       and the bottom band starts near 2.44 GHz at ff and -40 C.
     - blocks the coverage rows
     - 19% bands at an 8.8% step, about 2.15 to 1 overall, with wire loads in the schematic.
     - ring bench, rows ring_cover_low, ring_cover_high, ring_band_overlap at tt, slow and fast,
       each at -40 and 125 C. Runs in CI.
   * - DR-2
     - A 12% band averages Kvco/f of 0.19 per volt, and with Kvco 25% low the narrow bandwidth
       falls to 2.2 MHz.
     - blocks bw_narrow
     - Kvco/f near 0.29 per volt over the whole window, pumps at 65 and 340 uA.
     - ring bench prints kvco_f_min and kvco_f_max over every band at 0.3, 0.6 and 0.9 V. Runs in
       CI. The bandwidth rows wait for the model.
   * - DR-3
     - With a ratio of 3.5 the sampled wide bandwidth reaches 19.3 to 20.9 MHz.
     - risks bw_wide
     - Ratio 3.25 (Rs 4.0 kohm, wide pump 340 uA). The model delivers pump charge at the edge.
     - model bench, rows bw_wide and bw_wide_ratio at tt, slow and fast, with the pump charge
       delivered at the PFD edge. Run in CI.
   * - DR-4
     - A count tie between two bands can keep the band whose window misses the target.
     - risks relock
     - Recount the last two bands over 64 cycles and keep the nearer, the lower on a tie.
     - logic bench cases tie_searching_down, tie_searching_up and targets_near_band_centres.
       Run in CI. The phase of the count against the reference is not swept.
   * - DR-5
     - With 12% bands, drift after calibration runs VCTRL out of its window before 125 C.
     - risks lock in use
     - 8.8% steps and the recount leave 4% for drift, and a PTAT share in the ring's bias.
     - ring bench prints half_window_min_pct at each corner and temperature (see R2-3), and the
       model bench's rows vctrl_drift_cold_to_hot and vctrl_drift_hot_to_cold print the VCTRL
       that holds each channel at one end of the junction range after a search at the other.
       Run in CI. At slow the 3.2 GHz channel needs 0.927 V both ways (listed, FL-3).
   * - DR-6
     - The pass device's gate capacitance limits the regulator's loop gain at 20 MHz, giving
       11 to 16 ps of deterministic jitter.
     - blocks dj
     - 1 nF of cap_cmim on VREG with the pass gate tied to VDD33 at high frequency, a cascoded
       tail bank, bias lines filtered near 100 kHz.
     - ldo bench prints psrr_20mhz_db, ring bench prints pushing_mhz_per_v. Both run in CI. The
       ldo_ring bench (row dj) is not built yet.
   * - DR-7
     - cml2cmos was rated at exactly 1.6 GHz at slow, and a dropped edge reads as a slow ring.
     - risks relock and lock at slow
     - Every divider after the ring works to the ring's top frequency plus 10%, and the
       divide-by-6/7/8 is released on a ref200 edge.
     - chain bench prints ring_per_fb, which must be 16, at each corner and temperature. Runs in
       CI.
   * - DR-8
     - The narrow PFD holds a stale UP while its divide-by-2 is in reset, and the handover slips
       a cycle.
     - risks lock and run time
     - mode_ctl holds the narrow PFD with the divide-by-2 and releases both on one falling edge
       of ref200 while ref100 is low.
     - handover bench prints up_first_ns at four phases. The loop bench shows the handover in a
       closed loop. Both run in CI.
   * - DR-9
     - A lost reference freezes LOCK high while the ring runs 15% low.
     - wrong status
     - A watchdog clocked by fb100 clears LOCK after 8 fb100 cycles without a ref100 toggle.
     - logic bench case reference_lost_and_restored (LOCK falls after 10 fb100 cycles). Runs in
       CI. fb100 is held in wide mode, so the watchdog cannot see a lost reference there.
   * - DR-10
     - An opening response plus a separate step takes the loop bench past 30 minutes a corner.
     - risks the lock rows by time-out
     - Compare the model on the run's own opening response, end the run once ten cycles hold,
       and time a slice of the full netlist first.
     - A 20 ns slice of the full netlist ran at 18 to 46 steps a second at tt, slow and fast, so
       every corner uses the two-run substitute (FL-2). The loop bench prints the settling run's
       steps a second and the CPU time of both runs. Runs in CI.
   * - DR-11
     - A target in the outer half of an end band never changes the sign of the count.
     - risks relock at slow and fast
     - Keep the end band, set OVF_LOW or OVF_HIGH and go on to lock. CAL_FAIL only 20 us after
       the search.
     - logic bench cases overflow_high_still_locks, overflow_low_still_locks and
       calibration_fails_beyond_band7 (CAL_FAIL 19.994 us after the search). Run in CI.
   * - DR-12
     - At zero error the PFD's own reset pulse sits too close to a 10% threshold, and at slow the
       loop can stay in wide mode.
     - risks lock at slow
     - Threshold at 20% of the period (ratio 4), pull-down from a bias copy.
     - lsi bench prints the delay to S at 0 and 60 ps of error. Runs in CI.
   * - DR-13
     - An sg13_lv tail device from the ring's tail node to VSS sees 1.45 to 1.75 V.
     - breaks the lv rating
     - VCTRL drives an lv NMOS with rppd degeneration under an npn13G2 cascode, and the band
       bank is built the same way.
     - ring bench prints lv_vmax_v and hbt_vce_max_v at every corner. Runs in CI.
   * - DR-14
     - An ordinary npn13G2 current copy on VDD33 sits near Vce 2.4 V, in avalanche.
     - risks dj
     - On VDD33 every npn13G2 is diode-connected or under an sg13_hv cascode.
     - bandgap and ldo benches print hbt_vce_max_v, including a 0 V start-up ramp. Run in CI.
   * - DR-15
     - No listed device can take the CML divider's 2.35 V common mode into 1.2 V CMOS at both
       temperature ends.
     - risks the chain
     - A coupling capacitor into a self-biased lv receiver, or a follower and an rppd drop.
     - cml2cmos bench prints the receiver's input common mode and the duty at 1.6 and 2.0 GHz.
       Runs in CI.
   * - DR-16
     - Power good swings to 2.5 to 3.5 V into 1.2 V cells.
     - device rating
     - An sg13_hv open drain against a VDD12 pull-up.
     - ldo bench prints the highest PGOOD_N voltage over a VDD33 ramp. Runs in CI.
   * - DR-17
     - A CML stage with rppd loads has a delay near 0.69 RL C whatever its current, so tail
       current barely tunes it.
     - blocks every ring and bandwidth row
     - A load whose resistance falls with current.
     - ring bench tuning curves and Kvco/f. Runs in CI.
   * - DR-18
     - An lv NMOS switch gated from 1.14 V barely conducts at VCTRL of 0.9 V, and the
       wide/narrow ratio falls to 2.8.
     - risks bw_wide_ratio
     - Keep every switch on VCTRL under 5% of Rs at every corner.
     - loop_filter bench prints rs_switch_max_ohm. Runs in CI.
   * - R2-1
     - With VDD33 absent an active-high power good reads high through its pull-up, so the
       sequencer searches with a dead ring and ends in OVF_HIGH and CAL_FAIL.
     - start-up fails
     - Power good is active low (PGOOD_N): the pull-down conducts only while VREG is good. The
       sequencer returns to waiting whenever PGOOD_N rises.
     - ldo bench prints pgood_n_vdd33_off_v with VDD33 at 0 V, and the logic bench case
       vdd33_late. Run in CI.
   * - R2-2
     - In lock, counted fb200 edges coincide with the lock detector's window edges, so a
       locked loop can count 127 or 129 and drop LOCK.
     - false loss of lock
     - Count on fb200's falling edge, 2 ns or more from the window boundaries for every N, and
       bound the skew between the fb200 and ref100 paths.
     - logic bench case lock_window_jittered_edges: fb200 on the ref200 grid with 100 ps of
       jitter and every duty of N = 24, 28 and 32, 128 counts in every window. Runs in CI. The skew
       bound between the fb200 and ref100 paths waits for the flow.
   * - R2-3
     - At the least Kvco the half-window is about 6.5%, so a band locked 5.1% from VMID at
       -40 C runs VCTRL out of the window with 4% of drift at 125 C.
     - lock lost in use
     - Require a half-window on each side above 5.1% plus the band's measured drift.
     - ring bench prints half_window_min_pct (row ring_half_window, least 7.3% at the nominal
       temperatures). At slow and -40 C bands 0 and 4 to 7 fall short of 5.1% plus their drift
       (5.0 to 6.9% against up to 7.0%), so the case holds for the plan and stays open. The
       model bench's drift rows (DR-5) compare both temperature ends.
   * - FL-1
     - The whole netlist has no operating point, and the loop bench stopped on "timestep too
       small".
     - blocks every loop row
     - A power-up run from 0 V (every source a 2 us ramp, uic), its node voltages written, and
       every later run started from them as .ic, including the inner node of each cap_cmim.
     - loop bench at tt, slow and fast. Runs in CI.
   * - FL-2
     - The full transistor lock takes 1.2 to 3 hours a corner.
     - blocks the lock rows in CI
     - The two runs of the specification at every corner: a settling run with the ring and
       dividers up to fb200 as one d_osc fitted at that corner, and ten reference cycles with
       every block in transistors. The full lock at tt is the make target loop-full.
     - loop bench rows lock_tt_phase, lock_tt_freq, lock_phase, lock_freq and the
       loop_transistor rows. Run in CI. The full lock at tt (make loop-full, outside CI, netlist
       of commit a9c3c29) locked within 0.75 degrees and 70.7 ppm, with the handover 0.505 us
       after release (Loop bench notes).
   * - FL-3
     - At slow band 7 reaches 3.2 GHz only near VCTRL of 0.87 V.
     - blocks lock and drift margin at slow
     - The ring's second pass: a thermometer-coded bank of eight units a stage, weighted for
       8.5 to 10.5% band steps at VCTRL 0.6 V at every corner. Its change of plan was reviewed
       again (RB-1 to RB-7 below).
     - ring_half_window at both temperature ends, at least 7.4% (ring bench at tt, slow and
       fast, schematic, runs of commit 07d5593), and the model's drift rows at every corner. The
       model at tt puts the three channels at 0.50, 0.72 and 0.57 V and holds them between 0.46
       and 0.60 V after a search at the other end of the junction range (CI run of commit
       ca952c5, model). Runs in CI. The extracted ring waits for the layout of the second pass.
   * - FL-4
     - At slow and -40 C VCTRL from 0.3 to 0.45 V moves the ring by 1.9%.
     - blocks bw_narrow when cold
     - VCTRL is lifted by an hv PMOS and an hv NMOS follower onto the tail devices' gates
       (vshift), about 0.26 V at 0.3 V and 0.1 V at 0.9 V, so the NMOS and PMOS thresholds
       cancel over process and temperature. A direct share on VCTRL adds gain in the upper half.
     - ring_kvco_f_min at both temperature ends: 0.229 per volt at worst (ring bench at tt, slow
       and fast, schematic, runs of commit 07d5593), where slow and -40 C read 0.078 before.
       Runs in CI.
   * - FL-5
     - Kvco/f of 0.412 per volt at fast puts the narrow bandwidth near its ceiling.
     - risks bw_narrow and bw_wide
     - The VCTRL shares were split between the lifted and the direct devices so that Kvco/f
       stays at or under 0.377 per volt. The model carries the ring's VCTRL capacitance.
     - ring_kvco_f_max at both temperature ends: 0.3727 per volt at fast and -40 C (ring bench,
       schematic, run on the merged commit a874509), and the model bench's bandwidth rows at every
       corner. Runs in CI.
   * - FL-6
     - npn13G2 Vce reaches 1.78 to 1.84 V when cold.
     - breaks the rating
     - cml_div2 takes 0.7 of the ring's swing through a divider to VREG, with bleeds on its
       latch emitters, a common latch supply and lifted follower sources. The ring's own HBTs
       stay at or under 1.37 V.
     - ring_hbt_vce_max and chain_hbt_rating at both temperature ends: 1.431 and 1.432 V at tt
       and fast (ring bench, schematic, runs of commit ca952c5 before CI), chain 1.462 to 1.468 V
       (chain bench on commit 72c6da5). Runs in CI.
   * - FL-7
     - While WPFD_RST holds the wide PFD the indicator sees a quiet PFD and hands over.
     - breaks relock
     - CLR stays high until WPFD_RST has fallen, plus 50 ns.
     - lsi bench row lsi_held_release (S at most 7.1 mV at tt, slow and fast, and 1.25 V in a
       copy whose CLR falls during the hold), and the logic bench case clear_order_every_relock
       (CLR 80 ns after WPFD_RST), which every other logic case checks too. Run in CI. The row
       lsi_held_clr went, because CLR holds S low by the block's structure (LM-4). The loop bench's settling run releases CLR 80 ns
       after WPFD_RST, as the logic does.
   * - FL-8
     - FORCE_N raises NARROW at once, 180 degrees from the aligned handover.
     - 180 degree error at every override
     - mode_ctl takes FORCE_N, and FORCE_W falling while the latch is set, through the aligned
       path. FORCE_N overrides CLR. FORCE_W and CLR take the loop wide within 0.45 to 0.86 ns.
     - handover bench rows handover_first_up_force_n and handover_first_up_force_w (0.17 to
       0.29 ns) and handover_force_w_wide. Run in CI. The loop bench's transistor run goes narrow
       through FORCE_N and this path.
   * - FL-9
     - A band step dips VREG by 87 to 110 mV and recovers in 0.2 to 0.3 us.
     - risks relock and the ratings
     - First stage at 40 uA with Rc 11 kohm and Cc 7.4 pF, a 1:25 pass mirror without its gate
       capacitor, 2.4 pF across the divider, a 0.3 MHz filter on VBG at the amplifier, and a
       0.2 us filter at the power-good comparator.
     - ldo_step bench with a current-sink load, rows ldo_band_recovery, ldo_band_dip,
       ldo_band_rise, ldo_band_ring, ldo_step_up_min, ldo_step_up_recovery, ldo_step_down_peak,
       ldo_step_down_recovery and ldo_step_pgood at tt, slow and fast. Run in CI. A band step
       dips VREG by 12 to 14 mV. Its recovery into 0.2% takes 90 to 195 ns against 60 ns
       (listed, LM-4).
   * - FL-10
     - CFG_CLK feeds the narrow PFD and is also an output pin.
     - risks jitter and the handover rule
     - Keep ref100 internal and buffer the pin.
     - handover bench with the pin loaded. Not built yet.
   * - FL-11
     - Power had no figure, and the VMID buffer draws 1.3 mA at all times.
     - power row unmeasured
     - Power from the transistor run in lock; the VMID buffer is biased only while PRESET is
       asserted.
     - loop bench row power (transistor run), and the bias bench rows bias_buffer_off,
       bias_vmid_settle and bias_vmid_preset. Run in CI.
   * - FL-12
     - Benches load blocks with stand-ins.
     - figures not those of the loop
     - Load each block with its next stage.
     - the same rows, rerun. Not done yet.
   * - FL-13
     - Four post scripts have no known-answer tests.
     - wrong figures pass
     - A known answer, both orders and a garbled input for each.
     - unit tests of chain_post, cml2cmos_post, tspc_post, div_fmax_post, ring_post, spice_raw
       and edges. Each of the eleven plants, applied to a copy, fails at least one of them. Run
       in CI. They also found three faults, now mended (Design failures, Measurement scripts).
   * - FL-14
     - div_fmax prints the top of its chirp.
     - figure not a limit
     - Chirp past the fastest divider and print the top as a bound.
     - tspc_fmax rows. Not done yet.
   * - CR-1
     - The description of the changed filter had the hold switch open before the Cz dummy turned
       on, and both dummies turn off together. The netlist opens the hold switch only after the
       Cz dummy's gate has risen, and turns that dummy off last.
     - none, either order leaves only the hold switch's own charge
     - The order is written as built, in the filter's netlist and in Blocks and their pins.
     - loop_filter bench rows loop_filter_kick_fall and loop_filter_kick_rise (1.2 to 2.0 mV).
       Run in CI. A check of the gate order itself is not built.
   * - CR-2
     - The filter now takes VREG and holds sg13_hv switches and gate logic on it. VREG reaches
       VCTRL through the two dummies in narrow mode, about 0.9% of its ripple at 20 MHz, which is
       about 55 uV and 0.12 ps for 6 mV on VREG.
     - none for dj (0.12 ps of 8 ps)
     - Blocks and their pins names VREG for the filter. The coupling is stated here.
     - An AC run of the filter bench from VREG to VCTRL in narrow mode. Not built.
   * - LM-1
     - A clean-clone CI run took 102 minutes of wall time and 616 CPU minutes, with 12 to 19
       ngspice processes on 8 cores.
     - next landing refused
     - The loop bench simulates the whole netlist once (no probe run), drops the wide charge deck
       and runs at most two ngspice processes, with the power-up, fit and settling run at nice
       -5. The lsi bench runs its held case alone and the
       handover bench runs 48 ns instead of 105. The model bench runs its noise decks beside its
       block runs. No row, corner, sample or fault is dropped.
     - .ci/run prints its wall and CPU time, a CPU table by bench and the ngspice processes at
       once (CI time). The clean-clone CI runs of commits 5cb94ab and 2199ae0
       took 51.2 and 34.7 minutes (357.6 and 219.6 CPU minutes, 102 and 616 before), and that of
       commit 99397c3, with the six logic faults and the lsi bench at 10 ps steps, 49.3 minutes
       (284.7 CPU minutes), so the hour holds, and the 30-minute aim does not yet. Runs in CI.
   * - LM-2
     - model_match compared the settling run's step from the run's VCTRL, where the model's
       ring ran 1,058 ppm fast, and took the model's own steady error as zero (38% at slow).
     - row open on a false cause
     - The d_osc table is the model's ring sampled every 10 mV, a d_buffer carries the
       ring-to-fb200 delay, and the model starts where its ring gives the run's frequency and
       subtracts its own response without the step.
     - model_match at every corner. 9.0, 3.8 and 18.9% at tt, slow and fast in the CI run of
       commit 5cb94ab (38.3% at slow before), met, and its pending row went. Runs in CI. At fast the transistor run sets the figure: the
       loop's narrow pump gives about 0.7 to 0.8 of the upward charge that the charge deck
       measures (Loop bench notes).
   * - LM-3
     - Static phase error at slow is 72 ps where the loop locks.
     - breaks static_phase_error
     - pfdcp is a command bench that finds the lock points from the ring's own tuning at both
       temperature ends and holds one pump at each of them and at the window's ends. The narrow
       pump's source is 26 fingers of 4u/0.5u, so its up current holds to 1.0 V at slow (57.8
       against 59.1 uA down). The settling run prints its own mean phase error over a 1 us hold.
     - static_phase_error 52.8 ps over ten mismatch samples at tt, static_phase_error_corners
       16.8, 16.5 and 10.3 ps (pfdcp bench on the first-pass ring, schematic, commit a946248),
       and loop_static_phase_error, the settling run's mean over the hold, 7.7, 38.5 and 9.0 ps at
       tt, slow and fast (loop bench on the first-pass ring, commit a3cf4a1). Runs in CI.
   * - LM-4
     - lsi_held_clr read S while CLR held it low, and ldo_band_recovery timed into the dip rows'
       own 1% band, so neither could fail.
     - checks that assert nothing
     - lsi_held_clr went, and lsi_held_release takes CLR wherever it falls against a 0.6 us
       hold. The recovery is timed into 0.2% (5 mV). ldo_step's tails sit on two base lines
       built as the ring's.
     - A copy whose CLR falls during the hold moved lsi_held_release from 6.66 to 1253 mV, and a
       copy with the regulator's Cc doubled moved ldo_band_recovery from 132 to 232 ns (tt,
       schematic, signoff sim). ldo_band_recovery now reads 132, 195 and 90 ns at tt, slow and
       fast against 60 ns (listed).
   * - LM-5
     - Tests compared seconds, coulombs and farads with pytest.approx's 1e-12 absolute
       tolerance, and 11 of 20 planted bugs survived.
     - wrong figures pass
     - Comparisons in ps, fC or fF or with abs=0, and known answers for each plant.
     - The eleven surviving plants, applied to copies in 20 variants (19 in the measurement and
       model code, one in ldo_post), are each caught by the unit tests. 16 of the 19 had passed
       the tests before. Runs in CI.
   * - LM-6
     - The logic bench misses window faults.
     - wrong LOCK and status pass
     - Window cases in the logic bench: one fb200 edge added and one removed in lock, LOCK after
       the second exact window, an unreachable target after a lock, PRESET two cycles before
       WPFD_RST at every release, a one-bit-a-step check on the gray count, and the relock from
       24 to 32 with the model's slow and fast parameter sets.
     - The six surviving plants are patches in the faults check, and each fails logic_failures
       (Control logic, Faults). In the CI run of commit 99397c3 the faults check caught all nine
       faults, and 28 cases passed on the repaired RTL (RTL, logic bench, 63.6 s of CPU). Runs in
       CI.
   * - LM-7
     - The narrow override survives a rate change.
     - breaks "a rate change forces wide"
     - FORCE_N held low outside RUN.
     - Case rate_change_forced_narrow: with MODE_OVR = 2 a write of N = 28 runs wide through the
       search and picks band 5. The RTL before the repair failed it, with FORCE_N or NARROW high
       in 54 of 54 cycles of the relock (RTL, logic bench). Runs in CI.
   * - LM-8
     - The watchdog is blind in wide mode.
     - LOCK frozen high
     - The watchdog on fb200's falling edge, with a limit of 16 fb200 cycles (80 ns at lock).
     - Case reference_lost_forced_wide: with MODE_OVR = 1 the watchdog trips after 17 fb200
       cycles and LOCK falls. The RTL before the repair held LOCK high 400 ns after the reference
       stopped (RTL, logic bench). Runs in CI.
   * - LM-9
     - The tail bias line sets random jitter at slow.
     - risks rj after extraction
     - An 80 kohm and 9.6 pF filter (about 200 kHz) in the gate of the stack's PMOS copy, and of
       the VCTRL followers' source, ahead of the tails' path.
     - The stack's noise at 1 MHz at slow fell from 108 to 29 nV/rtHz, and rj at slow from 4.30
       to 2.25 ps with the line at 1.19 ps (model bench at slow on the first-pass ring, commit
       72c6da5, estimate). The line settles within 25 ns after a band step and within 1% by
       9.6 us of power-up at slow. rj on the second-pass ring, with the VCTRL shift line as a
       source of its own, is in Random-jitter estimate. Runs in CI.
   * - LM-10
     - TSPC dynamic nodes held 0.15 to 0.32 V past the rail.
     - breaks the lv rating
     - tspc_div2 is a static master-slave flip-flop with about FO4 on every node. cml2cmos takes
       three 2 fF neutralising capacitors from its INN half. The lsi is unchanged, and its bench
       takes steps of 10 ps at most, as the pfd bench does. tspc_div678 stays the TSPC counter
       after five static versions missed (Design failures, Dividers and cml2cmos). MIM loads on
       mode_ctl's and cp_narrow's kicked nodes (Design failures, PFD, lsi, mode_ctl, and Pumps
       and loop filter).
     - In the CI run of commit 99397c3 (schematic) c2c_lv_rating reads 1.239, 1.181 and 1.299 V
       at tt, slow and fast and lsi_lv_rating 1.260, 1.200 and 1.318 V, both met. In the CI run
       of commit 8653e37 (schematic), with 10 fF on three of mode_ctl's nodes, 4, 10 and 6 fF on
       cp_narrow's upd, dnd and dnon, and the handover bench's dividers reset together,
       handover_lv_rating reads 1.272, 1.197 and 1.318 V, met, where it read 1.350 V at fast
       before, and static_phase_error_corners 13.3, 14.7 and 5.4 ps. The tspc, chain and loop
       rows stay listed at 1.576, 1.567 and 1.565 V on tspc_div678. Runs in CI.
   * - LM-11
     - The ring's frequency settles for tens of ns after a VCTRL step.
     - tables and model off by up to 1%
     - The cause is the stack line (2.4 pF on the stack diode, about 9.3 ns), not self-heating:
       a copy with self-heating off moved the same, and one with the line held did not. The
       ring bench steps VCTRL by 25 mV and prints the settling time and the slow part. The
       model carries the slow part, the model bench reads the lock bands settled, and the loop's
       fit is inverted for it.
     - ring_step_settle and ring_step_slow at every corner (28 ns and +0.6% at tt on the
       second-pass ring, ring bench, schematic, commit ca952c5), and model_match. Runs in CI. The
       ring bench's own sweep still reads 2.5 to 7 ns after its start, which moved its rows by
       under 0.6% against a settled read at slow, for 4.4 times the CPU.
   * - LM-12
     - README results came from several runs and commits, and the main job printed nothing for
       24 minutes and rewrote a committed plot.
     - figures unverifiable
     - One table from one clean-clone CI run. The main job follows the loop bench's progress
       lines and draws its plot under build/.
     - README and Results. The README's table and Results come from the CI run of
       commit 99397c3, with its lock plot. `make` on a clean clone of commit 2199ae0 with an
       empty HOME printed each run's start and end as it went, took 21.4 minutes beside a CI run,
       and left the committed plots unchanged.
   * - RP-1
     - The lock rows were read at the first ten-cycle window that met them, while the phase
       still moved on the filter's zero.
     - rows that fail only by time-out
     - The settling run holds 1 us after its first passing window and reports the worst window
       over the hold and the mean phase error over it.
     - lock_phase, lock_freq and loop_static_phase_error over the hold at every corner, and a
       unit test in which a record leaves the limits after its first window and fails. Runs in
       CI.
   * - RP-2
     - The model's narrow pump charge comes from an idealised deck at 0.6 V.
     - model_match and the fast rows on a wrong gain
     - The deck at lock of the spur bench.
     - Partly done. The spur bench now holds the narrow PFD, pump and filter at every lock point
       of both ends of the junction range (row ref_spur, Reference spur bench), but the model
       bench still takes its narrow charge from the idealised deck.
   * - RP-3
     - Rating rows are read at a step that moves them by more than their margin.
     - pass or fail on the integrator
     - Converged steps and 15 mV of margin at fast. The handover bench takes 5 ps steps.
     - At fast (schematic, Device ratings): pfd_lv_rating and lsi_lv_rating 1.3181 V at 10 ps
       (1.3195 V at 5 ps), pfdcp_lv_rating 1.3162 V at 20 ps (1.3189 and 1.3223 V at 10 and
       5 ps, with the static phase error up to 4 ps lower, bench step not changed yet) and
       handover_lv_rating 1.3261 V at 5 ps (1.3210 V at 10 ps), open. The tspc and chain steps
       move their open rows by under 1 mV. The ring and loop benches were not run. No row has
       15 mV yet. A PFD that held 30 mV raised the static phase error by 10 to 12 ps (Design
       failures, PFD, lsi, mode_ctl).
   * - RP-4
     - The wide loop slipped cycles at slow before it pulled in.
     - relock time and the indicator at risk
     - The ring's second pass (FL-3).
     - loop_pull_in_error (at most 2.5 ns, half a ref200 period) and loop_pull_in_slips at every
       corner. On the first-pass ring the settling run at slow peaked at 2.576 ns with no slip
       (loop bench, commit a3cf4a1). On the second-pass ring it peaks at 0.986 ns at tt and
       0.977 ns at slow (CI run of commit ca952c5) and 1.322 ns at fast (loop bench at fast,
       commit 322b238), with no slip. Runs in CI.
   * - RP-5
     - The narrow pump mirror fault reran the whole model bench at every corner.
     - 36 of CI's 262 CPU minutes
     - The fault is caught by the cp bench's cpn_up_current row.
     - The faults check in CI.
   * - RP-6
     - The logic bench misses three status paths.
     - wrong status passes
     - Cases for each path (relock_clears_overflow, power_lost_in_lock and
       lock_lost_without_auto_relock). The RTL took all three paths right and needed no change.
     - After locks with OVF_HIGH at N = 32 and OVF_LOW at N = 24, relocks to N = 24 and 32 lock
       in bands 3 and 2 with both flags clear. PGOOD_N rising in lock drops LOCK and sets
       LOSS_OF_LOCK on the third ref100 edge, and LOSS_OF_LOCK stays set through the relock.
       With AUTO_RELOCK = 0 a window of 127 starts no relock, and LOSS_OF_LOCK holds through a
       write of 0 to its bit until a 1 is written (logic bench, RTL against the model at tt,
       commit d8e1f73). The faults overflow_kept_across_relock, power_loss_not_flagged and
       relock_without_auto_relock each fail their own case and no other (the same bench on
       patched copies). Runs in CI, the faults in the faults check.
   * - RB-1
     - A channel can sit half of a 10.5% step plus one count (5.9%) under its band's VMID
       frequency, where Kvco/f is lowest (0.23 to 0.25 per volt). Calibrated at -40 C and held
       at 125 C, the ring runs 2.6 to 2.7% faster at slow, and VCTRL would need about 0.23 V.
     - high
     - Open. The fix offered is a search point near 0.65 V, where the two half-windows are
       equal, a final count over 128 cycles, and the drift held under 2%.
     - The model bench's drift rows (search at one end of the junction range, lock held at the
       other) at every corner, on the second-pass ring in CI. At tt the model holds the
       three channels between 0.46 and 0.60 V both ways (CI run of commit ca952c5, model).
   * - RB-2
     - Ten npn13G2 copies of IB_RING under an hv PMOS mirror would see 1.8 to 2.6 V of Vce from
       VDD33 and run away by avalanche.
     - none
     - No fix. The mirror, the stack and both VCTRL followers run from VREG (2.5 V), which the
       changed plan did not say, so the copies see VREG less the PMOS's Vsg, about 1.3 V.
     - The ring bench rates xqcopy (node mirror) in every run within ring_hbt_vce_max, at every
       corner and both temperature ends. Runs in CI.
   * - RB-3
     - The stack's 200 uA PMOS and the VCTRL followers would carry VDD33 ripple past the
       regulator into the tails, 30 to 60 MHz/V.
     - medium
     - Partly void, since these devices sit on VREG behind the regulator, with the follower
       PMOS's well on its own source and the NMOS follower's drain on VREG. The path from VREG
       through xpcopy's drain junction into the stack stays and is counted by the ring's
       pushing row.
     - ring_pushing (VREG stepped 50 mV each way) in CI, at most 139 MHz/V at slow and -40 C (ring bench,
       schematic, commit 07d5593). The supply-ripple row dj
       waits for the ldo_ring bench.
   * - RB-4
     - The band switches' gates sit on VDD12, and up to three switches in series drop 25 mV, so
       VDD12 ripple moves band 7's tail current by 5 to 7% per volt (75 to 100 MHz/V).
     - medium
     - Open. One switch per unit sized for 5 mV, or gates from a quiet level.
     - Not built yet: the ring bench has no pushing run from the band lines.
   * - RB-5
     - The 18 direct shares' gates sit on VCTRL beside Cp and add a load that changes with VCTRL,
       which costs narrow-mode phase margin.
     - medium
     - The model takes the ring's VCTRL charge per volt from its own deck at each corner and puts
       it on Cp, as for FL-5.
     - peaking_narrow, bw_narrow and bw_wide from the model bench at every corner in CI. At tt
       peaking_narrow is at most 0.97 dB (CI run of commit ca952c5, model).
   * - RB-6
     - The vshift line cannot roll off near 880 MHz with the followers' gm of 0.8 to 1.7 mS into
       3 pF. The pole is nearer 70 to 130 MHz and costs 5 to 9 degrees at the wide crossover.
     - low
     - Open. The pole is to be measured and carried by the model.
     - Not built yet: an AC run from VCTRL to vshift at every corner.
   * - RB-7
     - At start-up the band search could run before the filtered bias gate (80 kohm, 9.6 pF)
       settles, and pick a band too high.
     - medium
     - The logic cannot see the bias, and the filter charges from VREG, so a start from WAIT
       (power-up, the return of power good, the release of RST_N) now waits 500 ref100 cycles
       (5 us, 6.5 time constants at tt and about 5.3 at slow) with every control asserted before the preset. A relock by a
       write or a loss of lock does not wait. In the loop bench's power-up deck the stack comes
       within 1% at 9.6 us at slow and 7.2 us at tt, ahead of power good at 13.1 and 10.0 us
       (schematic, run on its own).
     - Case power_good_early_in_bias_start (logic bench, RTL against the model at tt, commit
       065b258) with power good 0.5 us after the bias starts and every band at
       1 - exp(-t / 0.77 us) of its frequency, quicker than the schematic's start. The search
       runs from 5.69 to 7.92 us, keeps band 5, and the model's loop locks at 9.59 us with
       VCTRL at 0.584 V. The RTL without the wait (commit cf19542) keeps band 7 and fails the
       case, and the fault bias_wait_skipped fails it the same way. Runs in CI.
   * - RW-1
     - No failing case. The cases worked were power good as the bias line starts, at slow, where
       the filter is about 0.95 us (rppd at its worst-case sheet resistance and 125 C, cap_cmim
       10% high) and the wait is 5.3 time constants rather than 6.5, a PGOOD_N pulse and RST_N
       during the wait, PGOOD_N rising in lock with AUTO_RELOCK set, writes of N and START
       during the wait, a lost reference, and the relock and lock rows.
     - none new
     - No fix. At slow the gate ends the wait 0.5% (6 mV) short of its 1.2 V. xpcopy runs at
       5 uA/um, past gm/ID of 5 per volt in the kit's hv PMOS table (tt, l = 0.9 um), so its
       current is at most 3% short and the 3.95 kohm stack at most 25 mV. By the final
       comparison, 0.75 us or more later, that is 11 mV or less, about 11 MHz at the slow
       corner's 7 MHz for 7.4 mV (Design failures, Ring, cml_div2, cml_buf), or 0.45% at
       2.4 GHz, near half a count (estimate). A target within that of the midpoint between two
       bands can keep the farther band and lock up to 0.9% further from VMID, which adds to
       RB-1's open case. PGOOD_N rising sends every state to WAIT ahead of any other branch.
       Every start from WAIT enters BIAS_WAIT with the full count, whatever asked for it, and no
       request is taken in BIAS_WAIT, so the return of power good waits with AUTO_RELOCK set,
       and a START in the wait is dropped, not queued. Writes and losses of lock outside WAIT
       never enter BIAS_WAIT, so the relock budget (6.4 us) stands. The loop bench's lock rows
       start from preset codes after a 15 us power-up deck, without the logic.
     - Logic bench cases power_good_early_in_bias_start (at 0.77 us, the tt value), vdd33_late
       (START in the wait), power_lost_in_lock (AUTO_RELOCK clear), reset_mid_search and the
       four relock cases, which fail if a write enters BIAS_WAIT. Run in CI, not run for this
       row. Not built yet: PGOOD_N rising and RST_N falling during the wait, power lost in lock
       with AUTO_RELOCK set, and the bias start at the slow time constant.
   * - PC-1
     - With the top level's drive and loads the error reached 78 ps at 0.3 V, as the pump's
       dummy collapsed.
     - blocks static_phase_error
     - 1 pF on dummy, stronger dummy buffer, DN switch delayed, pump at 55 uA.
     - pfdcp bench, in CI.
   * - PG-1
     - While VDD33 ramps, PGOOD_N pulses low before VREG rises.
     - none, the sequencer returns to WAIT
     - The ldo's pin text and the Mg3 comment say so.
     - None new.
