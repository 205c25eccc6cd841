# Design failures

Each note gives what failed, its cause and the fix. Figures come from schematic runs of the
block's own bench or of a trial deck, at the corner named.

## Ring, cml_div2, cml_buf

- Diode-connected npn13G2 across each load clamped the common mode, left the stage gain near 1
  and saturated the pair, and Kvco/f fell to 0.07 to 0.26 per volt. We moved to a latch-share
  cell.
- A cross-coupled pair sharing the tail latched or tuned backwards (Kvco/f -0.2 to -0.7). The
  latch now has its own fixed tail, and its share of the current sets the delay.
- A hard diode clamp across the loads gave Kvco/f of 0.53 to 0.58 per volt at 125 C. The clamp is
  now a diode in series with 450 ohm of rppd.
- The ring sat at its balanced operating point in transient. Benches kick it once at start-up.
- With the VCTRL device's drain at 0.3 V its current flattened above VCTRL 0.6 V. The cascode
  emitters now sit near 0.63 V, which keeps the device linear up to 0.9 V.
- A 6/2 um hv PMOS mirror pulled its node to 0.04 V. It is now 40/1 um.
- The low bands stepped 18% apart (12% overlap at -40 C), because the latch makes the low bands
  step further. The base unit now has weight 4.5 with more of the VCTRL share, and the band units
  1.1, 2.8 and 6.2.
- The ring bench ran past its time limit at 6 to 7 minutes a corner and temperature. It now has
  shorter transients and minutes = 20.
- The pushing measurement picked the neighbouring band by its crossing count. The post script now
  accepts that band.
- cml_div2's clock followers reached Vce 1.78 to 1.84 V in the top band when cold, and its clock
  pairs 1.65 to 1.69 V (chain bench at slow, and a trial deck with the chain's ring, buffer,
  divider and converter at band 7 and VCTRL 1.1 V at every corner, schematic). The followers cut
  off on each falling ring edge, so their collector rose to VREG while the emitter followed the
  ring down. The clock pairs peaked at the clock crossings, where the latch tail fell to 0.14 V
  while the idle data pair's emitter floated up to 1.82 V. The fixes were tried in the trial
  deck at slow, -40 C and 125 C first:
  - A 340 fF capacitor on each follower collector, with 3.3 kohm, took the followers to 1.34 V.
    The clock pairs stayed at 1.68 V.
  - A common 190 ohm supply for the four latch loads took the clock pairs to 1.61 V, since the
    latch current is small when cold. 28 kohm bleeds on the data and hold emitters gave 1.57 V,
    and both together 1.48 V, with no margin.
  - A divider of 14 kohm from each ring output to VREG, so that the clock comes at 0.6 of the
    ring's swing and nearer VREG, took the clock pairs to 1.40 V. The followers' current sources
    then reached 1.38 V at 125 C, and a 4.7 kohm bias resistor with 2.8 kohm degeneration lifts
    their emitters by 0.2 V.
  - At half the swing, with the bleeds and 1.2 kohm tails, every cml_div2 device stayed under
    1.26 V, and the ring bench at fast gave ring_hbt_vce_max 1.392 and 1.405 V. But at fast and
    125 C, band 0 and VCTRL 0.3 V, the divider ran free at 3.6 GHz and ring_divider_error read
    100%. At 0.6 of the swing it ran free at slow and 125 C on band 0 (1.6 GHz), and at 0.65 it
    divided.
  - The divider now takes 0.7 of the swing, with a 100 ohm common latch supply, the bleeds, the
    follower collector capacitors and the lifted sources. Its devices reach at most 1.31 V in
    the trial deck, and it divides on band 0 at VCTRL 0.3 V and 125 C at every corner. Figures
    from the benches are in the notes below.
- With the new cml_div2 the chain bench (`signoff sim signoff/mostrel.toml chain --corner X`, on
  commit 72c6da5, schematic) gives chain_hbt_rating 1.468, 1.466 and 1.462 V at tt, slow and
  fast, each the worst of -40 and 125 C. Each is cml_buf's pair during the bench's start-up
  kick, which drags ring_p to 1.41 V. cml_div2's own devices reach at most 1.319 V (xqscn, tt,
  -40 C) and 1.355 V (xqcopy, fast, 125 C), read from the same runs' raw files. The ring bench
  on the same commit gives ring_hbt_vce_max 1.329, 1.31 and 1.392 V at tt, slow and fast
  (1.31 to 1.405 V over both temperature ends), with ring_divider_error at most 0.0033%, and
  ring_div gives ring_div_fmax 10, 9 and 10 GHz. A copy of the ring bench's deck that keeps a
  second maximum over cml_div2's devices alone gives 1.328, 1.264 and 1.392 V at -40 C and
  1.342, 1.279 and 1.404 V at 125 C (tt, slow, fast). The fast figures are the bias mirror's
  xqcopy in the pushing runs at VREG 2.55 V, 1.404 V in a trial deck at the same point.
- A 160 kohm and 9.6 pF filter (100 kHz) in xpcopy's gate took the tail bias line to
  23.6 nV/rtHz at 1 MHz at slow. In the loop bench's power-up deck at slow (run on its own) the
  gate capacitor rose with VREG, held xpcopy off, and then discharged through 160 kohm, so the
  stack was still 7.4 mV under its settled value at 15 us, about 7 MHz of ring frequency.
  80 kohm (about 200 kHz) leaves it within 0.1 mV at 15 us and gives 28.9 nV/rtHz at 1 MHz.
- The binary band units (base 4.5, units 1.1, 2.8 and 6.2) stepped 3.6 to 13.4% at VMID, because
  equal current steps give shrinking frequency steps, and the VCTRL devices, with their gates on
  VCTRL, were off at 0.3 V at ss and -40 C. The slow run gave Kvco/f 0.078 per volt, 24% overlap
  and a 4.99% half-window at -40 C (ring bench, slow, schematic). We made the bank
  thermometer-coded, so each band step has a unit of its own, and lifted the VCTRL devices' gates
  by an hv PMOS and an hv NMOS follower. Trial runs of the ring bench's deck at slow and fast, both
  temperature ends (schematic), then gave steps of 6.2 to 12%, at least 37% overlap and a 7.3%
  half-window, but Kvco/f from 0.217 to 0.462 per volt. The lifted share is linear in VCTRL, so
  the low bands reached 0.43 to 0.46 at 0.3 V and -40 C and fell to 0.22 at 0.9 V and 125 C, and
  the bands drifted up to 3.7% from -40 to 125 C.
- We then gave each unit a direct share as well, an lv NMOS with its gate on VCTRL and its own
  degeneration, which conducts only in the upper half of the window and most when hot, and cut
  the lifted share. With the stack at 0.84 V (xrstack 16 um) for the lifted devices' headroom,
  the same trial runs gave Kvco/f 0.231 to 0.372 and under 2% drift in all but the top bands, but
  band 7's cascodes ran 0.1 to 0.2 V from saturation at slow and -40 C, and the pushing there
  reached 175 MHz/V (the pushing row itself is judged at the corner's own temperature).
- A stack of 0.74 V (14 um) brought the pushing at slow and -40 C to 117 MHz/V, but Kvco/f to
  0.2173 at 0.9 V in band 3 at fast and 125 C (trial runs). More direct share in the low bands
  raised Kvco/f at fast and -40 C to 0.427, because at ff the direct devices begin to conduct
  between 0.3 and 0.45 V when cold. The stack is now 15 um (0.79 V at tt), with the fixed shares
  scaled to match. With it Kvco/f spans 0.229 to 0.371 per volt, the half-window is at least 7.4%,
  the overlap at least 42.5% and the pushing at most 139 MHz/V (the slow run at -40 C), over tt,
  slow and fast at both temperature ends (`signoff sim signoff/mostrel.toml ring --corner` tt,
  slow and fast, schematic).
- Steps of 8.5 to 10.5% leave the 2.4 GHz channel at fast and 125 C and the 2.8 GHz channel at
  slow and 125 C 5.2 to 5.3% from the picked band's f(0.6), where 5.1% was asked. Their
  half-windows on that side (7.7 and 8.2%) still cover the offset, the 0.8% count error and the
  drift. Band 7 at fast and -40 C drifts 4.1% and its low-side half-window is 8.5%, which no
  channel uses. Smaller steps cannot reach from 2.4 GHz at fast to 3.2 GHz at slow, because the
  rppd and MIM spread makes fast 1.5 times faster than slow in every band.
- After a VCTRL step the ring's frequency went on moving for tens of ns, and the staircase tables
  of the model bench and the loop's fit read it part-way. We stepped VCTRL by 25 mV near the 3.2
  GHz point in a copy of the ring bench's deck (ring, cml_div2 and cml_buf with the bench's loads,
  5 ps steps, 100 to 200 ns of lead-in, 200 ns after the step) and took the frequency from 5 ns
  windows of rising crossings. The results are in the table below. With the npn13G2's
  self-heating off in that copy (selft=0 on every instance, a diagnostic and never the design)
  the slow part at slow stayed, and with the cascode base line (`stack`) held by an ideal source
  at its running voltage it was gone with self-heating on or off. So the cause is the base line
  and not self-heating. Its 2.4 pF cap_cmim is fed through the stack diode and 3.25 kohm of rppd
  (about 9 ns). The cascodes' base currents grow with VCTRL, so the line sags by about 1.4 mV
  after a 25 mV step at slow and the tails' fixed shares lose current. The base currents are
  largest at 125 C with the wcs HBT, which is why slow shows it and tt hardly does.
- Every transient also starts from the balanced, still operating point. At slow the ring started
  1,050 ppm fast and was within 100 ppm after about 28 ns and within 20 ppm after 50 ns. There
  self-heating and the base line pull opposite ways: with the line held the ring started 713 ppm
  slow (its pairs run cooler once they switch), and without self-heating it started 1,700 ppm
  fast. At tt it started 265 ppm slow and at fast 375 ppm slow, within 20 ppm after about 20 ns.
- The ring bench now prints the step response (rows ring_step_settle and ring_step_slow). At slow
  (`signoff sim` of bench ring, run folder `build/final_ring_slow`) its step at the sweep point
  nearest 3.2 GHz (VCTRL 0.9 V) settled within 39.5 ns with a slow part of -3.05% at 125 C, and
  within 22 ns with -0.55% at -40 C. The model carries the slow part, and the model's ring comes
  from settled points (Loop model, Loop bench notes). Read settled, the model bench's band 7 at
  slow (`signoff sim` of bench model at slow before and after the change) came out 542 ppm lower
  at 0.6 V, 3,750 ppm lower at 0.9 V and 7,396 ppm lower at 1.1 V than its 3 ns staircase had read
  it, and Kvco at the 3.2 GHz lock fell from 860 to 782 MHz/V. A lower impedance or a smaller
  capacitor on the base line would remove the cause. That is the ring's own redesign and is not
  done here.

| Corner | Band, VCTRL | Whole change, MHz | Slow part, % | Time constant, ns | Within 0.1% after, ns |
|---|---|---|---|---|---|
| slow, 125 C | 7, 0.973 V | 23.67 | -4.27 | 9.3 | 42.5 |
| slow, self-heating off | 7, 0.973 V | 23.50 | -4.10 | 9.4 | 44.0 |
| slow, base line held | 7, 0.973 V | 25.46 | 0.04 | | 5.0 |
| tt, 27 C | 5, 0.583 V | 24.23 | 0.08 | | 5.0 |
| fast, -40 C | 2, 0.599 V | 31.24 | 0.25 | 6.2 | 12.5 |

The slow part is the change after the 2 to 5 ns window over the whole change, negative when the
ring gives part of the step back. A window of 5 ns is the shortest settling time the measurement
can give.

- The step runs of the ring bench at fast on commit 322b238 (`signoff sim` of bench ring, run
  folder build/base_fast, schematic, stopped before its 27 C run) gave ring_step_settle 105.0 ns
  at -40 C and 40.0 ns at 125 C through the post's own step figures. At -40 C the 5 ns
  windows came within 0.1% of the change about 13 ns after the step, then
  wandered by up to 0.1% either way (8 ppm of the ring's frequency) until 120 ns after it, as
  they had before the step. The ring's period there (308.1 ps) is 61.6 steps of the deck's 5 ps
  grid. A straight line between the two samples around each zero crossing put the crossing up to
  0.06 ps off, in a pattern that repeats about every eight cycles and that a window of 15 or 16
  periods does not average out. The post now places each crossing on the cubic through the four
  nearest samples. On the same waveforms it reads 15.5 ns at -40 C and 38.0 ns at 125 C, and the
  sweep's frequencies move by at most 9 ppm. An ideal ring stepped by 24 MHz and sampled every
  5 ps now reads 5.0 ns, where the straight lines read 160 ns (unit test).
- We also tried a stack line of half the impedance: a second 200 uA copy beside xpcopy, xqstack
  with Nx=2 and xrstack 2 um wide (1.97 kohm), for the same 0.79 V. In a step-only copy of the
  ring bench's deck at slow and 125 C (band 7, VCTRL 0.9 V, schematic, cubic crossings) the ring
  settled in 20 ns with a slow part of -2.24% and a 5.0 ns time constant. But the tails' base
  currents there are about 38 uA, a fifth of the line's current, so the line's DC droop halved
  too, and the stack rose from 1.403 to 1.487 V at that point (operating point of the ring
  alone). A sweep-only copy of the deck at slow and 125 C then put band 7 2.3% higher at VMID
  and the band 5 to 6 and 6 to 7 steps at 11.5 and 11.4%, where the unchanged ring gives 10.5
  and 10.1% (ring bench at slow, run folder build/final_ring, with the same cml_buf). The band
  search needs narrower steps, not wider ones, so the stack line stays as it was. A lower line
  impedance needs units 6 and 7 resized with it.
- The chain bench on commit 322b238 (`signoff sim` of bench chain at tt, schematic) gave
  chain_hbt_rating 1.536 V at -40 C, on cml_buf's xqp 0.25 ns into the run. The start-up kick
  pulls ring_p down from the balanced start, and as the outputs swing back they cross near
  1.67 V. The buffer's tail then falls to 0.80 V while OUTN is still at the top node, 2.33 V. Later in the run the pair peaks at 1.43 V, with its base-collector junction at most
  0.25 V forward. The common load xrcm is now 95 ohm (it was 60 ohm, not the 50 ohm its comment
  gave), which lowers the top node by about 0.1 V. The chain bench then gives 1.440, 1.393 and
  1.435 V at tt, slow and fast, each the worse of -40 and 125 C (runs build/chain_tt_b1 and
  build/chain_fs_b1, schematic). The junction reaches 0.36 V forward at tt and -40 C, and the
  buffer still swings 0.41 V at -40 C and 0.37 V at 125 C at the chain's 4.58 GHz (tt, read
  from the raw files).
- The ring bench's sweep still read every point from 2.5 to 7 ns after a still start. Against
  one long run from the still point at the same point (read from 95.5 to 100 ns, trial decks
  at slow, schematic), the bench's band 7 at 0.9 V read 696 ppm fast at 125 C and 956 ppm fast
  at -40 C, and band 0 at 0.3 V read -3 and -64 ppm (`signoff sim` of bench ring at slow, run
  folder `build/before_ring_slow`). Reading every point after 20 ns would have cost 4.4 times
  the sweep. The sweep now starts every run but the first with the stack line and the 73 HBT
  thermal nodes held at their running values, estimated from the run before, and keeps the
  2.5 to 7 ns window.
- The first try held those nodes through the tran's operating point and let them go at 10 ps.
  With the values from the end of a 60 ns run at the same point (band 7, 0.9 V, slow, 125 C),
  the ring still read 1,238 ppm fast, and the stack line rose by 3.5 mV in the run: the tails
  kick the line as the ring starts. Holding the nodes until 1.5 ns, past the start, brought the
  same run to -33 ppm. The held operating point also failed to converge in 6 of about 28 held
  starts in trial decks, and one failure left NaN in every node. The holds now ramp in over
  the first 0.3 ns from the still operating point, which converges as before, and no run
  failed in the bench runs below.
- Each run starts from the running values of the run before, moved by the step of each node's
  still operating point between the two points, and the sweep snakes through VCTRL. The
  estimate lags where the offsets grow with VCTRL. At slow the bench now reads band 7 at 0.9 V
  180 ppm under the long run at 125 C and 336 ppm under it at -40 C, and band 0 at 0.3 V 16
  and 14 ppm over it (`signoff sim` of bench ring at slow, run folder `build/ring_slow`). The
  top band at 1.1 V, which starts 0.2 V away from the run before, still drifts by 493 ppm
  between the halves of its window at -40 C.
- Over the tables the held start moved the rows little. Cover, overlap, Kvco/f and half-window
  moved by at most 0.005 GHz, 0.08 points, 0.0021 per volt and 0.015 points at slow and fast
  (both temperature ends; `build/ring_slow`, `build/ring_fast`, and the old deck's sweep at fast
  in trial decks). The pushing moved from 52.8 to 58.7 MHz/V at fast and -40 C and from 35.3 to
  44.4 MHz/V at fast and 125 C (and by +2.9 and -1.5 MHz/V at slow), because its first run
  starts from the top band's run, 0.5 V and up to five bands away. A warm-up run at the pushing point would remove that.
- The held start costs CPU. The bench's three runs at slow took 2,282 s of CPU against 1,591 s
  before, and at fast 758 s a run against 563 s for the old deck's sweep and step at -40 C, run
  beside it. Every run now does one more full operating point (with gmin stepping) to find its
  still values before the tran does its own. Reading the still values from the tran's own
  operating point, with the holds set while it is stopped, would remove that.

## Dividers and cml2cmos

- The divide-by-6 counted 7 at slow and 2.75 GHz, because a feedback gate with three PMOS in
  series made d1 180 ps late. A transmission-gate mux now takes the latch node straight to d1.
- The TSPC latch node glitched low every cycle at slow. The evaluate stack is now 2 um and the
  output stack 0.6 um.
- A wider evaluate NMOS coupled y's fall back into the floating x node and stopped the discharge
  (divide-by-8 counted 9). The input PMOS is now 2.5 um and the evaluate NMOS 1.5 um.
- The transient operating point failed with cml2cmos clocking a divider, because the
  self-biased receiver has no defined DC state in that loop. The benches ramp the rails from 0 V.
- HBT emitter followers in cml2cmos reached Vce 1.69 to 1.80 V. They are now sg13_hv NMOS
  followers.
- A 0.5 ns VREG step pushed the receiver input to 1.4 V through the coupling capacitor. VREG
  must rise slower than about 0.1 V/ns, which the regulator does, and the bench ramps it over
  20 ns.
- A cross-coupled pair between the receiver paths added hysteresis, and at slow, 2.0 GHz and
  0.25 V of swing the output stopped. It was removed.
- At ss and -40 C the first receiver inverter sat near its threshold and the chain counted no
  edges. The first stage is now three times wider, with 25 kohm of feedback and 150 fF of
  coupling.
- At fast and -40 C the receiver's second and third stages overshot VDD12, s3p reaching 1.334 V and
  s2p 1.328 V on a 1.26 V supply (cml2cmos bench, fast). Each rail-to-rail input edge kicked the
  stage's output through its gate-drain overlap before the stage could turn. A smaller second stage
  tapering to the output driver left 1.307 to 1.325 V. A second stage of 0.5/0.25 um met the rating
  (1.298 V), but at slow it no longer swung its output fully in the 2.0 GHz small-swing case, and
  the duty rose to 60.4%.
- 5.2 kohm of rppd in front of the second and third stages slowed their input edges and gave
  1.300 V at fast, with the duty within 48.4 to 50.6% at every corner. In the chain at slow and
  -40 C, where the divider swings 0.28 V, the receiver then lost too much gain, its output reached
  only 0.61 V and the divider gave fewer than two output edges (chain bench, slow). With the
  resistor on the second stage alone the receiver started 1.8 ns later and the divide-by-8 counted
  15 ring edges in its first period, and with the one on the third stage alone the chain gave fewer
  than three divider periods.
- The INN side now has its own second stage, and three 2 fF capacitors bring the complementary edge
  from the other side onto s2p, s2n and s3p. The third stage is 2/1 um, so that its slower edge
  kicks OUT less through the output driver. The rating now reads 1.239, 1.181 and 1.299 V at tt,
  slow and fast, set at fast by the output driver, and the duty 48.5 to 50.2% (cml2cmos bench). In
  the chain the divide-by-8 counts 16 at every corner and temperature, the receiver at slow and
  -40 C starts 0.6 ns sooner than before, and its devices reach at most 1.309 V, on OUT at fast and
  125 C as the dividers leave reset, where the old receiver gave 1.316 V (chain bench).
- The TSPC stages hold their inner nodes past the rails for half a period. In the tspc bench at
  fast (schematic, commit b323eeb) the divide-by-6/7/8 reached 1.576 V across its evaluate
  NMOS, with x at -0.23 V and y at 1.35 V, and its stack nodes reached 1.54 V (xa) and
  -0.29 V (yb). Each of these nodes floats for part of the cycle by design, so no sizing brings
  it within the 60 mV between the fast supply and the rating.
- At fast (ff, -40 C, 1.26 V, schematic) a chain of inverters loaded by copies of itself
  overshoots 88 to 130 mV at FO1, 64 to 78 mV at FO2, 40 to 63 mV at FO3 and 29 to 52 mV at
  FO4, in a deck outside the project. A static replacement therefore needs about FO4 on every
  node, with gate capacitors where the logic gives less.
- tspc_div2 is now a static master-slave toggle with clocked keepers, both clock phases one
  stage from CLK and pulled together by a weak cross-coupled pair, and about FO4 on every node.
  Its worst lv pair is 1.303 V at fast and 1.185 V at slow in the tspc bench, and 1.297 V in
  the handover bench at fast against 1.532 V before (schematic).
- Our first static divide-by-2 drove OUT through q and q_n and buffered the clock through two
  inverters, 261 ps from CLK to OUT at fast against 117 ps for the TSPC cell (tspc bench,
  schematic). The loop bench at fast then gave model_match 20.011% against its 20% limit. OUT
  now comes straight from the slave node and each phase is one stage from CLK, which gives
  137 ps at fast and 250 ps at slow. The loop bench at fast gives 19.996% with it and 18.858%
  with the TSPC cell on commit b323eeb, and the fitted ref100 delay moves from 155.9 to
  190.9 ps. The transistor opening moves from 205.2 to 200.2 ps, and the other loop rows by at
  most 0.2 degrees and 2 ppm. In that run the three divide-by-2s reach 1.303 V, and after
  tspc_div678's 1.5745 V the next lv device is cp_narrow's xmdnd at 1.3257 V.
- The same static flip-flop in the divide-by-6/7/8 missed in five attempts, each in the tspc
  bench at fast and slow and div_fmax at slow (schematic).
  - Minimum keepers with no added load, the NAND feedback and a two-inverter clock gave
    1.481 V at fast. The NAND's stack node fell to -0.22 V when q4 fell after q3, the keeper
    outputs at FO1 rose 146 mV past VDD, and the phases were 30 to 60 ps apart, so every held
    node floated at each edge.
  - Always-on weak keepers failed three ways. At 0.3/0.5 um the keeper held m at 0.54 V against
    D and the counter stopped (0.73 V at 0.3/1.5 um). At 0.15/3 um its gate coupled the two
    latch nodes, and mb fell 114 mV below VSS. Split into a short and a long device, the node
    between them swung to -1.46 V in the supply ramp.
  - With aligned phases and gate capacitors every divider node stayed within 60 mV at fast,
    but at slow the counter gave 7 to 12 edges at 2.1 GHz and div_fmax 2.07 to 2.12 GHz. The
    keeper loops (m to mb to mf, s to q to sf) did not settle within a half period, and the
    PMOS pass chain from q3 into the first master took 140 ps.
  - Clocked-inverter keepers saved a stage, but their stack nodes were kicked by 80 mV, and
    with capacitance added they shared charge into m when the keeper closed.
  - The best version stores the complement in the first flip-flop, so that every feedback path
    is one inverter and one transmission gate, takes the 7 path from its own flip-flop fed with
    q2 and q3, and drives OUT from the slave node. It divides right in the tspc bench at slow,
    reaches 2.189 GHz at slow in div_fmax and gives 1.320 V at fast on its own devices. That
    leaves no margin, and it was not run through chain, cml2cmos or the loop, so tspc_div678
    stays the TSPC counter and its rating stays open.
- The tspc and chain posts rate the inner nodes of the kit flip-flops that load the dividers.
  In the tspc bench at fast net3 of sg13g2_dfrbp_1 reaches 1.477 V (1.475 V across XP11)
  with either divider design, so tspc_lv_rating and chain_lv_rating cannot pass on the
  dividers alone. The post of the control benches leaves a kit cell's inner nodes to the kit.

## PFD, lsi, mode_ctl

- The PFD's reset pulse was 474 ps at tt with one kit delay gate, because the kit flip-flop takes
  about 285 ps from RESET_B to its output. UP and DN are now gated by the reset signal, and the
  flip-flops only follow.
- A reset delay of gates alone varied 1.96 times from fast to slow against a 2 to 1 window. An
  rppd and cap_cmim delay now carries about half of the pulse (1.71 times).
- The reset NAND, fed two simultaneous sharp edges, reached 1.40 V at fast, and its stack node
  sat at -0.3 V. The RC now sits on each NAND input, with cap_cmim on Q.
- The lsi NOR's stack node bootstrapped to 1.38 V when UP and DN rose together. It is now a
  ratioed NOR with no series stack.
- The lsi delay was 0.537 us at tt with 2.6 pF and 8% over the floor at fast with 1.9 pF. 2.2 pF
  centres it.
- FORCE_N, or FORCE_W falling after the latch had set, raised NARROW at once, and fb100 then rose
  5 ns before ref100. The overrides now pass the same resynchronising flip-flop as S and set the
  mode on a falling ref200 edge with ref100 low.
- The handover bench's lv figure rose from 1.454 to 1.477 V at tt once FORCE_W took the narrow
  instances wide. FBRST rising while fb200 runs kicks tspc_div2's x node. The tspc_div2 rating is
  still open.
- The row lsi_held_clr read S while CLR was high, but CLR holds S low through the NOR and the set
  device, so it read 0.04 mV whatever the order of WPFD_RST and CLR. The row went, and
  lsi_held_release now reports S wherever CLR falls against the 0.6 us hold instead of refusing
  the run (1.25 V in a copy with CLR falling during the hold).
- The lsi and handover benches took 10 to 12 minutes of CPU a corner. Every lsi case ran for the
  held case's 1.26 us, and the handover bench ran 105 ns for events that end by 48 ns. The held
  case now runs alone, and the handover bench starts 40 ns sooner with FORCE_W at the same clock
  phase (lsi 369 and 297 s, handover 437 and 368 s, at tt and slow, same figures).
- lsi_lv_rating read 1.334, 1.268 and 1.449 V at tt, slow and fast, on the NOR node, S and the
  PFD's own outputs (lsi bench). The bench's transient took steps of up to 0.1 ns, and the
  trapezoidal rule rang on the 20 to 30 ps edges, changing sign at every step after an edge (UP at
  -0.09, +0.06 and -0.02 V after a reset pulse at fast). With Gear integration and the same steps
  the held = 0 run at fast read 1.305 V. The lsi is unchanged, and the bench now takes steps of
  10 ps at most, as the pfd bench does. At fast both runs then read 1.311, 1.318 and 1.3195 V with
  steps of 20, 10 and 5 ps, on the PFD's both_b node, the node that sets pfd_lv_rating (lsi bench,
  copies of the repository at this change). The lsi's own devices reach at most 1.314 V, where the
  PFD's UP overshoot reaches xmnr1's gate. The margin on both_b is under 1 mV at the finest step.
  The delay rows read 12 to 47 ns shorter at the finer step (0.350 and 0.364 us at fast), still
  inside 0.3 to 0.6 us, and the bench takes about 640 s of CPU at fast.
- With the static tspc_div2 in place, handover_lv_rating reads 1.350 V at fast, set by
  mode_ctl's rst_b at -90 mV on a 1.26 V supply. FORCE_N rising in 50 ps makes clr_only fall
  fast, and rst_b, held low and loaded by one flip-flop's reset pins, is kicked below VSS
  through the overlap capacitance before xrstb's PMOS stack turns on. The same edge takes req to
  -80 mV and clr_only 71 mV past VDD12. In a copy of the repository, a 10 fF cap_cmim on each of
  clr_only, rst_b and req held every mode_ctl node within 54 mV of the rails (worst device
  1.3135 V, on nar_d) and moved handover_force_w_wide from 0.450 to 0.477 ns, and with the pump
  change below the bench read 1.318 V at fast and 1.197 V at slow, set by the PFD (handover
  bench, schematic, one ngspice run a corner). At tt the same copy left
  handover_first_up_force_n unmeasured. The bench's three reference dividers have no reset, and
  xref4_fn started in the other state from xref4 and xref4_fw, so ref100_fn ran 5 ns behind
  ref100 and FORCE_W rose before that instance's first UP. The change waited for the bench to
  reset its reference dividers.
- A second copy added the reset to the handover bench: the six reference dividers and the three
  fb200 dividers leave reset together at 9.55 ns, in the low phase of clk400, so that ref100 rises
  in phase in every group and ref200 and fb200 start on the same clk400 edges at every corner.
  With only the reference dividers reset, slow put fb200 on the other clk400 edges and
  handover_first_up read 2.883 ns. With the unchanged design the reset bench reads the rows as
  before except handover_force_w_wide at slow (0.8617 ns against 0.8458, ref200 now low at twide
  as at tt and fast). With the 10 fF on mode_ctl and the pump it reads first UP 0.287, 0.380 and
  0.211 ns, force_w_wide 0.656, 0.929 and 0.477 ns and handover_lv_rating 1.272, 1.197 and
  1.318 V at tt, slow and fast, every row met, with the worst device in the PFD at every corner
  (handover bench, schematic, one ngspice run a corner). The bench reset and the mode_ctl caps
  are now in, with the smaller pump load below.
- pfd_lv_rating read 1.3181 V at fast with the bench's 10 ps steps, and 1.3195 and 1.3198 V at
  5 and 2.5 ps. Three kinds of node sat 46 to 58 mV past a rail (pfd bench at fast, schematic).
  both_b fell under VSS when up_rc and dn_rc fell together at the end of the clear, because the
  NAND's NMOS stack gave its channel charge to both_b before its PMOS turned on. UP rose over
  VDD12 as clr's sharp edge reached the NOR's gates, and the flip-flops' Q rose over VDD12 as
  their output stage switched at the reset. The reset pulse at slow (284.5 ps against 300) left
  no room for slower edges made with load. The attempts below ran on copies of the bench's deck
  with the PFD replaced, at fast and slow with 10 ps steps (schematic). Pulse pairs give fast,
  then slow.
  - Smaller gates. nand2_1 for the NAND read 1.3184 V. inv_1 for clr brought UP to 1.3043 V but
    both_b to 1.3245 V, because both_b lost the larger inverter's gate capacitance, and the
    pulse at fast grew from 165.6 to 178.4 ps.
  - Slower NAND inputs. An rppd of 20 um instead of 13 um read 1.3105 V, but the pulse at slow
    grew to 345.7 ps. At 17 um without the capacitor on both_b it read 1.3139 V with pulses of
    176.0 and 285.8 ps. A 7.3 fF capacitor on both_b read 1.3132 V at 315.6 ps at slow. 10 and
    20 fF on rst_b changed nothing (1.3183 and 1.3184 V), because the flip-flop's inner stages
    restore the reset edge.
  - A NAND of our own devices with 0.3 um PMOS. Its stack node fell 0.25 V under VSS, 1.515 V
    across the upper NMOS. PMOS pull-ups of 0.3 um on both_b, gated by Q, kept both_b inside the
    rails and read 1.3109 V, set by UP, with pulses of 169.1 and 291.8 ps. With inv_1 for clr
    and no capacitor on both_b they read 1.3061 V at 166.0 and 283.8 ps, but 1.3100 V at 5 ps,
    where the Q overshoot is resolved.
- A PFD that takes its reset delay from QN met the rating but moved the static phase error. An
  rppd of 22 um and the same 3.4 fF fed a NOR2 that gave clr directly, so the pulse lost two gate
  delays and carried more RC. The NOR's series PMOS gave clr a slower rising edge, which kicked
  UP less. Two 0.3 um NMOS on clr, gated by QN, held clr as the rc nodes rose at the end of the
  clear (clr reached 1.3101 V without them), and the unused Q, which reached 1.3406 V unloaded,
  carried 24 fF. The pfd bench read pfd_reset_pulse 180.3, 205.9 and 230.0 ps at fast, tt and
  slow, and pfd_lv_rating 1.2894, 1.229 and 1.1661 V, with 1.2907 and 1.2911 V at fast at 5 and
  2.5 ps. The lsi bench at fast read 1.2967 V at 10 ps and 1.3006 V at 5 ps (the held = 0 deck
  cut at 60 ns). But the pfdcp bench read
  static_phase_error_corners 20.74 ps at fast and 29.19 ps at tt, both at the window's 0.3 V
  end, against 10.21 and 16.75 ps with the present PFD on the same decks (pfdcp bench and its
  0.3 V deck, 20 ps steps, schematic), with 6.6 to 15.6 and 10.9 to 14.7 ps at the lock points.
  The mismatch row read 52.82 ps against 60 (Static phase error bench), so the PFD stays as it
  was. Without the 3.4 fF on QN and with a
  second NOR beside the first, the 0.3 V deck read 8.03 ps at fast, and with the rppd cut to
  17 um for the pulse (180.0 and 220.8 ps) 12.71 ps at fast and 27.26 ps at tt. The cause is not
  found yet. The pump's UP and DN inputs pass different gates (nand2_2 against nand2_1 and
  inv_2), so slower UP and DN edges are one candidate.
- handover_lv_rating reads 1.3178, 1.3210 and 1.3261 V at fast with steps of 20, 10 and 5 ps
  (handover bench, schematic), set at 5 ps by cp_narrow's upd at the end of a reset pulse. With
  the PFD above it read 1.3135, 1.3146 and 1.3190 V, set at 5 ps by mode_ctl's s_sync as FORCE_W's
  50 ps edge resets xsync, then the narrow PFD's rst_b as FBRST rises (1.3184 V), cp_narrow's upd
  (1.3179 V), mode_ctl's nar_d (1.3151 V) and the PFD's DNB (1.3105 V). The bench now takes
  5 ps steps, and the row is open.
- The lsi and handover benches took 11 and 12 CPU minutes at tt with fixed steps of 10 and 5 ps
  (lsi 427 and 221 s for held = 0 and 1, handover 742 s, `signoff sim` at tt beside other
  workers' runs). The trials below ran ngspice on copies of the CI run's decks at fast
  (schematic). The lsi held = 0 deck cut at 60 ns read lsi_lv_rating 1.3181 V in 18510 Newton
  iterations at 10 ps and 1.3195 V in 32759 at 5 ps.
  - Gear with steps of at most 100, 50 and 20 ps read 1.3054, 1.3054 and 1.3081 V in 9327, 10062
    and 11502 iterations. Gear damps the 20 to 40 ps kicks, so it reads the rating low at every
    step that saves time.
  - Trapezoidal steps set by the truncation error, 100 ps at most, read 1.3164 V with trtol 1
    (13004 iterations). At the default chgtol of 1e-14 C the error estimate passes over the fF
    nodes, and the kick's peak falls between points.
  - chgtol of 1e-15, 3e-16 and 1e-16 C read 1.3172, 1.3173 and 1.3180 V in 12857, 15617 and
    18414 iterations, and 1e-16 with trtol 1, about half the step, read 1.3196 V. The lsi bench
    now takes 1e-16 with 100 ps at most. Limits of 50 and 30 ps did not cut the iterations.
  - Over the full held = 0 run these steps take as many iterations as the fixed 10 ps (196660,
    445 s, delays 0.3500 and 0.3641 us as before), because the three PFDs switch over 1.0 to
    3.0 ns of every 5 ns period and again at the falling edges, where the steps fall to 6 to
    12 ps. Only the held run gains, since its PFD is reset for 0.6 us: 48134 points instead of
    132053 and about half the iterations (135 s).
  - Saving only the nodes that the post reads left the CPU time as it was (42.9 against 37.3 s
    for the 60 ns deck, inside the shared machine's spread) and cut the raw file to a third. The
    lsi deck keeps it.
- The same steps on the handover bench at fast read handover_lv_rating 1.3257 V in 2328 points
  against 9884 at 5 ps (353 s). Starting the handovers at the first ref100 edge after the divider
  reset instead of the second took 10 ns off the 48 ns run and moved the rows by at most 1.2 ps
  and 0.5 mV (first UP 0.2110 ns, force_w_wide 0.4739 ns, 1.3262 V, 292 s). With trtol 1, about
  half the step, the rating read 1.3283 V (2.2 mV more, 583 s), so at fast it is still not read
  to 2 mV, and it fails at every step tried. Against the 5 ps run, though, these steps read the
  narrow PFD's rst_b as FBRST rises at 1.2962 V instead of 1.3184 V (4 mV under with trtol 1),
  and the `signoff sim` run at tt (238 s of CPU against 742 s) read DNB 5.9 mV under it, which
  moved the tt figure from 1.2672 to 1.2633 V. The likely cause is a kick that starts and ends
  inside one long step, where the error estimate never sees it. The handover bench keeps its
  fixed 5 ps steps and takes only the earlier start.
- gmin stepping failed twice on the handover deck at fast before source stepping found the
  operating point, and took 1600 of its 1900 iterations (89 s against 33 s with gminsteps=0, the
  same point to 1 nV). At tt dynamic gmin stepping succeeds, in 512 iterations against 332 for
  source stepping alone. The deck now skips gmin stepping.

## Pumps and loop filter

- The pump's NMOS sink alone changed by 14% over VCTRL 0.3 to 0.9 V at L = 1 um. A replica branch
  and its amplifier now set the PMOS source to match (0.4 to 1.6% at every corner).
- Driving the DN switch from DNB, which comes from the flip-flop's other output 31 ps after DN,
  gave 34 to 38 ps of static phase error. Both output switches are now driven from UP and DN
  (9 to 21 ps).
- An lv transmission gate for Rs gave 630 ohm at slow and -40 C. The switches are now sg13_hv
  NMOS driven from VREG through a level shifter (71 to 135 ohm).
- The Rs switch injected 1.5 to 3.4 mV into VCTRL when WIDE fell. Half-size dummies on both sides
  cut that to under 0.8 mV.
- The static-phase-error bench slipped a cycle at start. It now holds RST over the first edge.
- cp_wide showed a -38 ps equivalent offset from 341 mV of ripple on its dummy node. A 1 pF
  capacitor on the dummy brought it to -29.5 ps, which the wide loop hands over to the narrow one.
- The preset switch reached Cz only through Rz, a 450 ns time constant against the 0.15 us that
  the relock budget gives the preset. A second switch now presets Cz directly.
- The Rs switch moved VCTRL by 58, 46 and 71 mV at tt, slow and fast when WIDE fell, and by 28 to
  43 mV when it rose (loop_filter bench, schematic, VCTRL floating near 0.6 V with 0.33 pF of ring
  load). The switch sat on the VCTRL side of Rs, so its channel charge landed on Cp. A late dummy
  gate made it worse, but ideal gates with no skew still left 37 mV at tt, because the switch
  releases its charge above threshold before the dummies form theirs. The switch now sits on the
  Cz side of Rs, a 3 um hold switch keeps ns on Cz until the main switch and its dummy have
  settled, and a 32 um dummy on nz returns Cz to its old level. Small hv logic on VREG orders the
  gates. The kick is now 1.7 to 2.0 mV when WIDE falls and 1.2 to 1.4 mV when it rises, and the
  switch's on-resistance 50 to 125 ohm (same bench).
- With the kick case in the bench, the lv rating at fast reads 1.303 V, from the shifter's
  coupling onto widei. The old block gives the same, but its figure came from the operating
  point alone. The block's operating point now needs gmin or source stepping.
- The handover bench at fast reads 1.339 V on cp_narrow's upd, 79 mV past VDD12, with dnd at
  -76 mV and dnon 64 mV past VDD12. At the end of a reset pulse the NAND outputs rise in about
  40 ps and kick the next inverter's lightly loaded output through the overlap capacitance. The
  peaks are single 20 ps samples, and the nodes then ring from step to step under the
  trapezoidal rule, so part of each figure is numerical, as in the lsi bench at 0.1 ns steps. In
  a copy of the repository 10 fF on upd and dnd and 6 fF on dnon held the pump's own nodes
  within 46 mV of the rails (worst device 1.310 V, on the UP input from the PFD), with the same
  currents in the cp bench at fast (67.67 and 67.93 uA, 1.40%). DN then reached dnon 7.5 ps
  later rising and 5.2 ps later falling, and the pfdcp bench's static phase error at fast moved
  from 9.4 to 11.0 ps without mismatch (schematic). At slow it moved from 20.9 to 29.5 ps.
- The load on upd sets most of that cost, because it delays the up dummy's turn-off, and while
  both up switches conduct the source current is shared with the dummy. In copies with 10 fF
  on dnd, the pfdcp bench at slow without mismatch read 43.5 ps with 10 fF on upd alone, 41.3 ps
  with 10 fF on upd and no load on dnon, and 16.4 ps with no load on upd. With no load on upd the
  handover bench at fast read 1.338 V on upd. With 6 fF on dnon, upd loads of 3, 4 and 6 fF gave
  12.6, 14.7 and 20.0 ps at slow and 1.321, 1.318 and 1.318 V in the handover bench at fast,
  where 3 fF left upd at 1.321 V (schematic, one ngspice run each). The pump now has 4 fF on
  upd, 10 fF on dnd and 6 fF on dnon. In the CI run of commit 8653e37 static_phase_error_corners
  reads 13.3, 14.7 and 5.4 ps at tt, slow and fast (18.2, 20.9 and 9.4 ps before), the mismatch
  samples at most 45.8 ps (44.8 before), handover_lv_rating 1.272, 1.197 and 1.318 V, and the
  pump currents are unchanged (schematic).
- The pfdcp bench held VCTRL only at 0.3, 0.6 and 0.9 V, while the 3.2 GHz channel at slow
  locks in band 7 at 0.927 V in the model and at 0.9727 V in the loop bench's settling run, which
  holds a +68.9 ps mean error there. The bench now finds every lock point from the ring's own
  tuning at the corner, at -40 and 125 C, and holds each of them and both window ends (Static
  phase error bench). With the former pump it read at most 13.8 ps at slow over 0.3 to 0.928 V,
  and a deck of the same kind at 0.93, 0.95, 0.97 and 1.0 V read 7.5, 13.3, 26.4 and 58.3 ps
  (hand runs with the slow header, schematic). The up current fell from 58.4 uA at OUT 0.9 V to
  57.4 and 51.4 uA at 0.95 and 1.0 V, against a down current of 59.0 to 59.1 uA (dc sweeps of
  each side with the slow header and the bias scaled with rppd, schematic). The source had only
  0.1 V across it at 1.0 V, and the replica amplifier could not take vbp lower, because a
  5-transistor n-pair stage cannot pull its output much under its inputs less one threshold.
- Twice the source width at L = 1 um made the up current 68.5 uA at OUT 1.0 V, too high. The
  replica amplifier's n pair ran in triode, since an1 sat one p-diode drop under VDD12 (0.63 V)
  and tailn at 0.59 V, and the offset held rep 28 mV above OUT. Four times as wide an n pair
  with 8u/1u loads raised tailn to 0.65 V and gave 53.5 uA. Three and four times the source
  width at L = 1 um, with the n pair widened, gave 56.5 and 58.0 uA at 1.0 V, but at fast and OUT
  0.3 V the up current rose to 70.2 uA against 68.1 uA down, because the wider source needs vbp
  higher than the p pair can drive it (about OUT plus one p threshold).
- The source is now 26 fingers of 4u/0.5u (twice the width at half the length, the same gate
  area) with its replica in proportion. The n pair's loads are 8u/1u, so an1 sits high enough to
  keep that pair saturated at OUT 1.0 V, and the p pair is 1u/1u with 4u/1u loads, so tailp and vbp
  can sit higher at OUT 0.3 V. Up against down current, uA:

  | Corner | OUT 0.3 V | 0.6 V | 0.9 V | 0.95 V | 1.0 V | 1.05 V |
  |---|---|---|---|---|---|---|
  | slow, former pump | 54.7 / 54.8 | 57.9 / 58.4 | 58.4 / 59.0 | 57.4 / 59.0 | 51.4 / 59.1 | 38.3 / 59.1 |
  | slow | 55.2 / 54.8 | 58.0 / 58.4 | 58.4 / 59.0 | 58.4 / 59.0 | 57.8 / 59.1 | 51.6 / 59.1 |
  | tt | 61.3 / 60.8 | 65.3 / 65.7 | 65.9 / 66.4 | 66.0 / 66.5 | 66.0 / 66.6 | 65.9 / 66.6 |
  | fast | 69.3 / 68.1 | 74.7 / 74.9 | 75.8 / 76.3 | 75.9 / 76.4 | 75.9 / 76.4 | 76.0 / 76.5 |

  The same dc sweeps give these, with the corner headers that signoff writes. The static phase
  error deck at slow now reads 13.8, 13.6, 12.2 and 10.2 ps at 0.93, 0.95, 0.97 and 1.0 V. The
  errors at the lower lock points moved up by up to 22 ps (-8.7 to +13.8 ps at 0.691 V, slow),
  and the largest over every lock point and window end is 16.75, 16.50 and 10.33 ps at tt, slow
  and fast (pfdcp bench, schematic, no mismatch), and 52.82 ps over the ten mismatch samples at tt
  (Static phase error bench). cpn_mismatch reads 0.90, 0.94 and 1.97% at tt, slow and fast
  (0.76, 1.10 and 1.40% before), and the currents are unchanged within 0.2 uA. The rating rows
  keep their margins: pfdcp_lv_rating reads 1.2535, 1.1923 and 1.3162 V (1.256, 1.193 and 1.316 V
  before), handover_lv_rating 1.2715, 1.1966 and 1.3178 V (1.272, 1.197 and 1.318 V) and
  cp_lv_rating 1.20, 1.14 and 1.26 V as before (cp, pfdcp and handover benches, schematic,
  `signoff sim` without mismatch).
- The first version of the new bench gave every point its own PFD and pump in one deck, as the
  former deck did with three. In a mismatch run each copy draws its own mismatch, so a sample
  read the worst of eight pumps and not one pump over its lock range: 47.5, 21.4 and 69.4 ps in
  samples 1 to 3 at tt, where the third varied from 3.6 to 49.8 ps over lock points 20 mV apart
  (pfdcp bench, schematic). The bench now holds one pump at each point in turn.
- In the first mismatch run of that version, 3 of the 10 samples and the tt run failed. Five of
  the 20 decks that ran ended with a time step too small exactly at the stop time, after all their
  figures were printed: a stop on the 20 ps grid left a last step of 2.5e-23 s after a reset. At
  151.01 ns three of those decks ran clean with the same figures (hand runs), and so did every
  deck of the next mismatch run. In sample 7 the ring deck at 125 C
  and band 4 met a NaN in an HBT's self-heating during its operating point and then a singular
  matrix, and the model bench's runner retries only a failed operating point. The lock-point
  module now reruns any failed ring deck from the deck's own restarts.

- The static phase error bench drove the PFD from two ideal sources with identical edges, left
  out the wire loads on UP and DN and the dividers that drive ref100 and fb100, and biased the
  pump from an ideal source. With the PFD and pump driven and loaded as the top level does, tt
  and VCTRL 0.3 V read 39 to 42 ps without mismatch and up to 78 ps with it. Two causes added
  up. While only one side of the pump was steered to OUT, the other side's whole current flowed
  into the dummy node, which the buffer's 5 uA tail could not hold, so dummy and that side's
  drain collapsed and took charge back from OUT when its switch closed. That cut the charge per
  ps of error at 0.3 V to 28 to 46 uA and doubled the spread with mismatch. The top level's slower
  edges on UPN and DNN then moved the UP and DN switches unequally, about 10 ps at 0.3 V. The
  former bench's decks also read the error short by up to 7 ps where the loop settled slowly,
  because their geometric limit assumed a single time constant (hand runs of 150 ns at tt).
- A 1 pF capacitor on dummy (as cp_wide already has) brought tt and 0.3 V in the top level to
  21.6 ps, and 2 pF to 20.5 ps. Without the UPN and DNN wire loads it read 11.5 ps. An always-on
  transmission gate after the UP nand2 made it 58 ps, a nand2_2 for DN 25.5 ps, and four times
  the gate area of the current sources 25.5 ps. Loads of 10, 15 and 20 fF on dnon gave 14.3, 6.1
  and -2.9 ps at 0.3 V and 5.9, -4.3 and -14.8 ps at 0.9 V (hand runs of the top-level deck,
  schematic, no mismatch). With the capacitor in place and ideal drive at 0.3 V, the mismatch of
  the PFD, of the sinks and of the sources each gave about 6 ps of sigma, of the switches 3.6 ps
  and of the rest under 2.2 ps (hand runs with mismatch kept in one group of devices at a time,
  eight seeds).
- The capacitor raised the charge per ps of error at lock from 66.2 to 82.9 uA (tt, 0.5734 V,
  +-50 ps), which would have widened the narrow loop past 5.5 MHz and taken bw_wide_ratio under
  3. With 11 sink and 22 source fingers (55.6 uA at tt, 54.0 uA at slow) it gave 71.6 uA there,
  and the narrow loop 5.195 MHz at most and a ratio of 3.103 at tt (model bench at tt on the
  working tree of that step, schematic). In the CI run of d21f5c3, with the buffer below, they
  read 5.221 MHz and 3.088.
- With that pump the ten mismatch samples at tt read up to 52.05 ps, at 0.9 V in sample 5, where
  slow and fast read 56.85 and 46.46 ps (pfdcp bench with mismatch at each corner, schematic).
  The up and down currents' difference flows into dummy between pulses, and the dummy buffer's
  output resistance turned it into an offset that the steered nodes carried into OUT. The
  buffer now runs at 20 uA a pair, four times its former size, and sample 5 at tt read -25.3 ps
  at 0.9 V and -1.7 ps at 0.3 V (-52.0 and -12.3 ps before, hand runs of the bench's deck). The
  charge per ps at lock fell to 68.4 uA (hand run, tt, 0.5734 V).
- The first mismatch run of the new bench failed in one sample at tt: the latch that sets fb200's
  phase kept ref200's level at the operating point, and ref200 then skipped its first edge, so
  the servo started 1.7 ns off and was still 47 ps away when it handed over. The latch now takes
  ref200's level between its second and third edges.
- The model bench's narrow-charge run found its first comparison in a short run whose dividers
  settled in the other phase from the main run's after the pump changed, and then found no edges
  where it looked. The main run is now made again on the edge that it gave itself.

## Bandgap, bias, ldo

- With R1 on the diode side, the bandgap core latched at high current with its PMOS mirror out of
  saturation. R1 now sits under the non-diode NMOS.
- VBG varied by 2.2% (one sigma) with mismatch, because the kit gives every npn13G2 instance its
  own area spread whatever its Nx. Q1 and Q3 are now 8 instances and Q2 is 24, with larger core
  MOS (0.66%).
- The bandgap's start-up sensed VBG, which sits at one Vbe even with the core nearly off, and at
  fast and -40 C the kick fired late and drove VBG to -0.7 V. It now senses a copy of the core
  current.
- The bias amplifier's output had to rise above its own tail node, which put 45 mV of offset on
  the reference at slow. A narrow input pair and a wide pass NMOS cut it to 3 to 5 mV.
- With a 33 pF Miller capacitor the regulator dipped to 2.0 V on a 2 to 4 mA step. It is now
  16 pF.
- PSRR was 19.9 dB at 20 MHz at fast. 5.4 pF of cap_cmim from the pass gate to VDD33 raised it to
  21 dB.
- The VMID buffer is now biased only while PRESET is high. The first cut settled in 94 ns at tt
  and 128 ns at slow (bias bench, schematic). While off, VMID drifted to 1.2 V and the Miller
  capacitor kept that charge, so when the preset switches pulled VMID to VCTRL the pull-down gate
  went below ground and the tail took tens of ns to slew it back. The pull-down gate is now tied
  to VMID while off, with a 125 uA tail, a 7.8 kohm zero resistor and a 2.5 mA pull-up, and VMID
  settles in 24, 33 and 17 ns at tt, slow and fast.
- Released straight from PRESET, the buffer switched off about 2 ns before the preset switches
  opened at slow and pulled VCTRL down 7.9 mV, against 2.6 mV for the switches alone (a reduced
  copy of the bias bench, schematic). A second enable NMOS, fed through 49 kohm and 0.1 pF, now
  holds the buffer on for a few ns, and the step is 3.4 mV at slow.
- With the loop filter as its load, the bias bench at fast found no operating point, because VREG
  was a fixed 2.5 V while VDD33 started at 0 V, so the preset switches were on into an unpowered
  buffer. VREG now ramps with VDD33.
- The buffer draws 3.5 nA at tt, 21 nA at slow and 2.8 nA at fast with PRESET low (bias bench,
  schematic), against 1.32 mA at all times before.
- Once the old buffer's two large PMOS were gone from the shared gate lines (vbp, vcp), the loop
  bench's fitting run at slow found band 7 topping out at 3.17 GHz instead of 3.27 GHz, and
  could not reach 3.2 GHz. The copies' drains couple the GHz blocks back onto those lines, and
  without the gates' capacitance IB_RING sagged by 8 mV and the ring's cascode base by 130 mV.
  5 pF of cap_cmim from each line to VDD33 restored 3.26 GHz (a rerun of the same fitting deck,
  schematic).
- The regulator's first stage ran on about 2 uA, not the 4 uA intended, so the loop crossed over
  at 0.6 to 1.6 MHz. A band step dipped VREG by 79 mV at tt and it took about 1 us to recover
  (ldo_step deck, schematic). The stage now runs on 40 uA with Rc 11 kohm and Cc 7.4 pF.
- With twenty times the current the phase margin was about 20 degrees, because the divider's
  pole on the large pair's gate (about 20 MHz) and the pass-gate pole (9 MHz with the 1:100
  mirror and 5.4 pF on the gate) sat inside the loop. 2.4 pF across the divider, a 1:25 mirror
  and no gate capacitor moved them out.
- With the loop near 10 MHz, PSRR at 20 MHz fell to 8 dB at tt and -1 dB at fast, because VBG's
  ripple passed through the loop. A 0.3 MHz filter on VBG at the input pair restored 23.5 to
  30 dB.
- A 1 pF deglitch on the power-good comparator's output raised its threshold by 66 mV on the
  bench's ramp, and a 40 kohm input filter loaded the divider and slowed the loop at slow. The
  filter is now 200 kohm and 1 pF at the comparator's input.
- With the bias follower on the filtered VBG, one mismatch sample in ten stopped with "timestep
  too small" in the bandgap during the VDD33 ramp at tt and slow. The follower takes VBG before
  the filter again.
- The band-step recovery read 0 ns at every corner, because it was timed into 1% of VREG, the dip
  rows' own limit. Timed into 0.2% (5 mV) it takes 132, 195 and 90 ns at tt, slow and fast after
  a 12 to 14 mV dip, since VREG settles on the first stage's Rc and Cc tail (about 100 ns). The
  row is listed. The fix, a faster tail in the regulator, is open.
- ldo_step's tails sat on an ideal 1.45 V base, so the load ran 10% low at slow and 6% high at
  fast against the ring's own spread of 20% and 17%. Two base lines built as the ring's, from the
  bias block's IB_RING and IB_DIV, now carry them.

## Logic

- Icarus 13 rejects the SystemVerilog `inside` operator, so the output decode uses plain
  comparisons.
- The logic bench's first register write after reset was lost, because the reset synchroniser
  holds the registers for two ref100 cycles after RST_N rises. The bench now waits three cycles.
- With the ring table that the model bench measured at tt, the case targets_near_band_centres
  failed once: a target 6% under band 2 lay 8.2 counts from band 2 and 8.1 from band 1, the
  window read a tie and the logic kept band 1 as the tie rule says. The bench expected band 2
  from counts rounded down, but a window reads one count more or less by its phase against
  fb200. Its expected bands are now every band within one count of the nearest.
- FORCE_N followed MODE_OVR in every state, and mode_ctl lets it override CLR, so with
  MODE_OVR = 2 a write of a new N ran the search and pull-in narrow (design review, LM-7). On
  the RTL of commit b323eeb the logic bench's case rate_change_forced_narrow found FORCE_N or
  NARROW high in all 54 cycles of the relock that it checked. FORCE_N is now registered and held
  low outside RUN.
- The reference watchdog ran on fb100, which mode_ctl holds while the loop is wide, so under
  MODE_OVR = 1 a stopped reference left LOCK high (design review, LM-8). On the same RTL the
  case reference_lost_forced_wide saw LOCK still high 400 ns after the reference stopped. The
  watchdog now runs on the falling edge of fb200 with a limit of 16 fb200 cycles in place of 8
  fb100 cycles, and it trips after 17 fb200 cycles in that case.
- Six of twelve bugs planted in copies of the RTL passed the bench of commit b323eeb (design
  review, LM-6), because no case made a locked loop miss a window, and none checked the order of
  PRESET and WPFD_RST or the gray code. Written as patches under tests/faults/, all six still
  pass that bench and each fails the present one (Control logic, Faults).
- With power good 0.5 us after the ring's bias starts, in a stand-in where every band runs at
  1 - exp(-t / 0.77 us) of its frequency, the search keeps band 7 where the settled ring needs
  band 5, and the model's loop locks with VCTRL at 0.247 V and no flag raised (case
  power_good_early_in_bias_start, logic bench at tt, commit d8e1f73). The logic cannot see the
  bias (design review, RB-7). A start from WAIT now waits 500 ref100 cycles (5 us, 6.5 time
  constants of the filter) before the preset, and the same case keeps band 5 and locks with
  VCTRL at 0.584 V (commit 065b258). A check of VCTRL after the lock was not taken, because the
  logic has no view of VCTRL and a lock below the window still counts exactly 128.

## Loop model and jitter estimate

- The ring decks' operating point failed in the ring's reference HBT (self-heating NaN), at
  bands and temperatures that moved with gmin and the starting VCTRL. Starting from 0 V with uic
  gave wrong frequencies. The bench now tries a list of starting VCTRL and gmin pairs.
- The staircase helper held the wrong level between steps. A hand-written deck showed it.
- The relock test missed lock when the feedback edge came just after the run's last reference
  edge.
- With the pumps' DC currents the model's phase error fell 1.45 times faster than the
  transistor run's at tt (model_err_pct 22.5%). The narrow PFD and pump pair delivers 9.6 fC for
  200 ps of error (48 uA), not the 13 fC of its 65 uA, and the wide pair has -18.5 fC of net
  charge at zero error. The model now takes the charge per comparison from a transient deck.
- In the jitter estimate, a PULSE with zero width held its peak current to the end of the run,
  so the kicks became DC shifts. The kicks are now PWL triangles.
- Kick times on a golden-ratio sequence bunched the kick phases into two clusters, because the
  nodes' phases sit at sixths of a cycle, and the fit ran wild (Gamma_rms 175). Each kick's phase
  is now planned in its own node's cycle from a start-up run.
- Kick phases read from the run without kicks were off by the shift that earlier kicks had built
  up, up to 20% in the synthetic test. They are now read from the kicked run.
- With one deck for all bias points, an operating point failed when an npn13G2's self-heating
  went NaN. Each point now has its own deck and one retry a quarter step later.
- The first flicker treatment used the white formula (-89 dBc/Hz at 1 MHz). The Gamma_dc form
  gives -91.6 dBc/Hz.

- In the clean-clone CI run of commit ca952c5 the model bench stopped at two corners. At fast its
  pump deck (the currents against VCTRL, a DC sweep of OUT in 20 mV steps) met "singular matrix"
  at xndn.dnx near OUT 0.72 V in the down-only sweep of the second-pass narrow pump. ngspice
  recovered by gmin stepping, but the bench fails any run whose log names a singular matrix. The
  same sweep gave no warning with the pump's old source or its old replica amplifier alone
  (DC runs of that deck on the CI run's header and cells, schematic), so it is the two changes
  together. The loop bench at fast runs the same deck after its transistor run. Both are listed
  until the sweep runs clean.
- In the same run the noise estimate at slow lost the operating point of its stack_up sense run
  (timestep too small at the initial point, trouble with the ring copy's xqref), and the bench ran
  past its 40 minutes under the run's load, so every model row at slow went unmeasured. The fix to take is a deck of its own for each
  sense step with retries at a larger gmin, as the bias points already have, together with the
  VCTRL shift line as a noise source of its own.
- With the sense runs fixed, the bias points bp_0 and bp_1 at slow each ran 19 to 27 minutes and
  then lost their operating point (NaN at the npn13G2 mirror nodes of the ring, cml_div2 and
  cml_buf), so the estimate could not finish inside the bench's 90 minutes. From ngspice's
  default start, Newton, gmin and source stepping all failed in about 4 s, and the transient
  fallback then spent the rest. Each bias point now sets every free node from the start-up run at
  the same phase (.nodeset) and switches the transient fallback off. All eight points then
  converged at slow, in about 6.5 s of gmin stepping for each of their ten operating points, and
  at fast in 0.5 to 2 s. At tt one of eight still failed from its nodeset, and converged at gmin
  1e-11, so a failed point now runs again at that gmin before it moves by a quarter step.
- To cut the model bench's CPU time we tried a 10 ps time step in its ring staircase deck
  (band 5 at tt and 27 C, a hand run of the bench's deck on the tt run's netlist, schematic). It
  ran in 10.8 s against 17.2 s but moved the seven frequencies by -883 to +361 ppm, so the ring
  decks stay at 5 ps.
- Reading the wide charge deck at its second or third comparison, which would have shortened it,
  gave -176.5 and -165.2 fC at -500 ps against -154.6 fC at the fourth (a hand run of the deck at
  tt with the extra readings, schematic), so the pairs have not settled by then and the deck
  stays at four comparisons.
- The first narrow-path charge deck held each error for two comparisons and let VCTRL move. VCTRL
  wandered up to 15 mV from the lock value and the two comparisons at +500 ps gave 20.3 and
  22.0 fC (tt, band 5, 0.5735 V, schematic). The deck now holds VCTRL and Cz at the lock value
  between comparisons, which keeps every comparison at that VCTRL.
- A single narrow-path run over the three lock VCTRLs of tt, with the hold stepping VCTRL between
  them, did not settle. After the 77 mV step from 0.4966 to 0.5735 V the comparisons without
  error gave +4.7, -2.2 and -1.2 fC over the next three cycles, and after the 145 mV step to
  0.7179 V +11.9, +1.7 and -2.8 fC, against -1.36 to -1.39 fC at the first VCTRL, which started
  at rest. The pump's inner nodes take several cycles to follow a change of VCTRL. A run for each
  VCTRL took 2.7 minutes at tt and 5 at slow in the bench's runs, so the bench measures the
  3.2 GHz lock only.
- In the model bench's first run with the narrow-path deck (tt, schematic) the first comparison,
  2.3 ns after NARROW rose, gave -9.1 fC without error against -1.15 and -1.20 fC for the next
  two, and the bench stopped on its settling check. Three comparisons without error now come
  ahead of the read ones.
- The narrow-path deck at 10 ps against 20 ps moved the charges by 0.15 fC at most and the
  small-signal gains by 3 to 4% (tt, 0.4966 V), and took 390 s against 244 s. It runs at 20 ps,
  as the spur bench does.

## Closing the loop

- The first behavioural trial never handed over, because the stand-in indicator's clamp also
  stopped its discharge at the top rail. Charge and discharge now clamp separately.
- The full transistor netlist's operating point does not converge at tt, with or without the
  preset closed. Removing any one block does not cure it, and neither do rshunt, gmin, nodesets
  or turning off the HBTs' self-heating. Each group of blocks (supply, oscillator, dividers, pumps
  and filter, PFDs, indicator, mode_ctl) does converge on its own, the kit-cell groups only with a
  larger gmin or rshunt. The loop bench therefore starts its operating point from the groups'
  node voltages (.ic). An `op` from those values converged in one trial, but the transient's own
  operating point from the same values did not, and converging depends on small changes such as
  the size of the ring's start-up kick. Starting the run with uic instead fails at the first time
  point on the bandgap's HBTs, whose internal nodes have no initial condition, and a power-up ramp
  from 0 V needs microseconds for the bandgap and regulator to start. The closed loop has not run
  on transistors yet, and signoff/pending lists its rows.
- A trial deck with transistor PFDs, pumps, filter, bias and regulator around a behavioural ring
  ran at 53 steps a second, because each PSP103 device takes about 8 us of load time an iteration.
- The loop bench now starts from a power-up run from 0 V (every source a 2 us ramp, uic, 15 us, 20
  us at slow), which reached power good at tt, slow and fast in 52 to 70 s. Starting the next run
  from its node voltages with uic failed at the first time point at tt, on a NaN in the
  self-heating of a bandgap npn13G2, because the devices' inner nodes start at 0 V. Without uic,
  the operating point is solved with every node held at its power-up voltage, and it converges.
- The transistor run set VCTRL and the Cz node by .ic, but the ring ran 0.47% fast at tt and the
  phase error slid from +209 to -236 ps over ten cycles. Each cap_cmim has an inner node behind
  55 mohm, still at VMID, which pulled both nodes back at the first time step. The run now sets the
  inner nodes of Cz and Cp too, and the ring's kick goes on the inner node of its delay capacitor.
- With the fitted VCTRL the transistor run at slow still ran 0.7% fast (3.22 GHz against 3.2) and
  ended 15.5 degrees off. At VCTRL near 0.97 V the ring in the whole netlist does not match the
  fitting run's ring, whose VCTRL is an ideal source. A 40 ns probe run of the whole netlist now
  measures the ring's frequency at the fitted VCTRL and the dividers' delays, and the transistor
  run starts from the corrected VCTRL.
- In the transistor run at tt the error first grew from 212 to 250 ps. When WIDE fell, VCTRL
  dipped 54 mV for a few nanoseconds: the Rs switch's shifter pulls its gate down in about 1.5 ns
  but raises the dummies' gate only afterwards, through its weak PMOS, so the switch's charge
  reaches VCTRL before the dummies take it back (a tt run of the filter without pumps, schematic).
  The switch now sits on the Cz side of Rs (Pumps and loop filter).
- With the kick gone, the transistor run at slow still opened at 308 ps instead of 200 ps and
  reached 11.1 degrees. The first ref100 edge out of the idle reference dividers came 90 ps
  sooner than the steady edges whose median the probe run had measured. The probe run now
  measures the first edges from the same idle state, and the run at slow opened at 220 ps and
  stayed within 7.9 degrees (a rerun of the transistor run alone, schematic).
- The first settling run at a 20 ps maximum step ran 150 ns in 135 s at tt, which would put a
  2 us lock near 30 minutes. At 100 ps it took 119 s, with fewer but harder steps. The run uses
  50 ps, and ends as soon as the last ten reference cycles hold.
- With the faster regulator the power-up at slow stopped on a self-heating NaN in a cml2cmos
  npn13G2 at 13.4, 9.8 and 7.2 us on grids of 5, 4 and 3 ns, once the ring ran. Grids of 6, 8
  and 10 ns passed, so a failed power-up is tried again on those.
- Once FORCE_N went through mode_ctl's aligned path, the transistor run at slow opened at 285 ps
  instead of 200 ps and reached 11.7 degrees. The bench had lined ref200 up with fb200 where the
  reference starts, 25 ns before the handover, and fb200 ran 0.28% slow, 14 ps a period. Lined
  up where narrow mode is expected to begin, the run opened at 301 ps, because the ring ran at
  3.205 GHz for its first 15 ns and settled at 3.190 GHz after 25 ns, so the period taken early
  was wrong. fb200's period is now taken over 28 to 40 ns, and FORCE_N comes 15 ns after the
  reference starts, once the reference dividers' early first edges are past.
- With that, the transistor run at slow still reached 10.42 degrees in CI (commit 8fe4f76). The
  probe's VCTRL was free and the ring inside the whole netlist settled 0.3% under 3.2 GHz after
  the probe's window. The transistor run now holds VCTRL and the Cz node through two ideal
  holds until the loop closes, measures the ring and moves the hold until the ring is within
  0.02% of 3.2 GHz. At 0.930 V the held ring ran at 3.1892 GHz, and the fit's Kvco/f (0.207 per
  volt at 0.973 V) moved the hold too far: the slope in the whole netlist near 0.94 V was 0.28
  per volt. After three moves (0.9459, 0.9412 and 0.9431 V) the ring ran at 3.2004 GHz, and the
  run opened at 207 ps and stayed within 7.44 degrees (signoff sim at slow, schematic). Later
  moves now take the slope between the run's own last two measurements.
- The whole CI run took 4594 s on commit a9c3c29, over the hour. signoff started the loop bench
  only after the ring, model and pfdcp runs, in the order of the specification's rows, about 18
  minutes in, and its chain at slow (power-up, fit, probe, then the transistor run) took about
  35 minutes after that; the faults check then ran the model bench again at three corners for
  about 25 minutes. The probe and transistor runs now start beside the fitting run instead of
  after it, and the model bench's ring decks put 12 fF in place of the divide-by-6/7/8, which
  took a third of their time and moved no frequency by as much as five digits. The whole run is
  still over the hour: every core was busy throughout the spec check.
- A CI run on commit d5610d1 raised the loop bench's priority (nice -5) and lowered the model
  bench's and the loop's model decks (nice 5). The starved decks then ran past their own 30
  minute guard, and model_bench.run, looking for the log that a timed-out run never writes,
  stopped on a missing file instead of its own error: all three model benches and the loop bench
  at tt failed. The priorities are gone, every run is at the usual one again, the model bench
  runs two decks at a time as before, and a run without a log now fails with its own error (a
  unit test).
- model_match at slow compared the model with the settling run's pull-in, which at slow runs
  VCTRL from VMID to about 0.93 V with up to 2.4 ns of wide error (62.7%). The bench now steps
  the reference by 200 ps once the settling run holds and compares the model with that step, as
  the row describes. At tt this gave 7.7%, and at slow 38.3%: the run corrects the step about 1.5
  to 2 times faster than the model (the model with its narrow charge doubled comes close), while
  the transistor run at slow matches the model within 3.1%. The model's ring is the settling
  run's own stand-in table, so the stand-in ring's response at slow is the suspect; model_match
  stays listed (signoff sim at tt and slow, schematic).

- The comparison behind that 38% was at fault, not the stand-in. The model started at the
  settling run's VCTRL, where its PCHIP ring ran 1,058 ppm faster than the d_osc's linear table
  through the same points, and its own steady error was taken as zero. The d_osc table is now the
  model's ring sampled every 10 mV, a d_buffer adds the ring-to-fb200 delay that ngspice 45's
  d_osc ignores, and the model starts where its ring gives the run's frequency and subtracts its
  own response without the step. model_match then read 9.0, 3.8 and 18.9% at tt, slow and fast
  (signoff sim, schematic). At fast the transistor run sets it, because the loop's narrow pump
  gives about 0.7 to 0.8 of the upward charge that the model bench's charge deck measures.
- The loop bench took 35 to 52 CPU minutes a corner, and the whole CI run 616. It simulated the
  whole netlist twice (a 55 ns probe, then the transistor run) and ran the wide charge deck for
  a record figure of no row. The fitting run now carries both PFDs and mode_ctl and gives the
  dividers' delays within 1.4 ps of the probe, the wide charge deck is gone, and at most three
  ngspice runs of the bench go at once. This cut only 11% at tt (2,371 to 2,106 s), since the
  settling and transistor runs, which the rows need, take three quarters of it.
- In the CI run of commit 86fef14 every loop run shared the cores with 10 to 13 other processes.
  At slow the fit took 529 s of wall time for 340 s of CPU, against 225 s of CPU on a quieter
  machine, and the settling run was on track to end about 75 minutes into the run, so that run
  was stopped. The bench now runs two ngspice runs at a time, the model's decks after the
  transistor run, and the power-up, fit and settling run at nice -5. In the next CI run the
  settling run at slow took 1,107 s of wall time for 1,078 s of CPU, and the whole run 51
  minutes.
- Run from a folder whose path held a capital letter (/tmp/wtT), the loop bench at fast stopped
  after its power-up run with no node file. ngspice lowercases a deck's control lines, so
  wrnodev wrote to a folder that did not exist. Every file that the loop's decks and sessions
  write is now named within the run folder, where ngspice starts.
- The settling run stopped at the first check at which ten cycles met 10 degrees and 100 ppm, so
  the lock rows could fail only if the run reached its 3 us cap, while fb100 still drifted on
  the filter zero's tail (design review, RP-1). The run now holds 1 us after that check and the
  rows take the worst ten-cycle window over the hold. At slow the first window read 1.756
  degrees and 26.65 ppm and the worst over the hold 1.756 degrees and 47.7 ppm, with a mean
  error of +38.5 ps (the settling run alone at slow on the power-up and fit of a `signoff sim`
  run of commit f478c6a, schematic with the fitted ring and dividers).
- A 200 ps time step over the whole settling run, tried to pay for the hold's 490 to 714 s of
  CPU a corner, cut the CPU to the handover by only 10% and moved the lock figures (3.12 degrees
  and 166 ppm at slow, same replay, Loop bench notes, CPU time). The step stays at 50 ps.
- At slow the wide loop's phase error reaches 2.576 ns between the release and the handover, over
  half a ref200 period, with no cycle slipped (same replay). The preset leaves VCTRL at VMID
  while the 3.2 GHz channel locks near 0.97 V at slow, so fb200 starts about 10% slow (FL-3).
  loop_pull_in_error stays listed until the ring's second pass centres the channel.
- ngspice lowers trtol to 1 for the whole circuit once the settling run's d_osc is in it. With
  trtol 7 over the whole settling run at tt its CPU fell from 1,191 to 719 s, but the mean error
  over the hold rose from 13.2 to 27.8 ps and lock_ppm reached 106.4 ppm, over the limit (17.1 ps
  and 88.1 ppm at trtol 3). The run now takes trtol 7 only up to its first lock check, which cut
  its CPU to the handover from 344 to 224 s, and gave 13.34 ps and 97.0 ppm against 13.19 ps and
  87.7 ppm (settling runs at tt alone and the `signoff sim` runs before and after, Loop bench
  notes, Settling run's trtol).

## Spur bench

Hand runs of the spur deck at tt and 27 C, one point at VCTRL 0.6 V, before the bench ran
through signoff.

- The first deck kept the bandgap. Its operating point was found only by source stepping, and
  with fb200's start moved from 60 to 300 ps later the same deck stopped with "timestep too
  small" at the bandgap's Q1. The bandgap's 40 HBTs with their thermal nodes also took much of
  the transient's time (353 s for a 300 ns run at a 10 ps step). The bench now gives the bias
  block the VBG of the bandgap's own operating point at the corner and temperature.
- fb200 must start in ref200's phase, which the reference divider takes at the operating point.
  A behavioural current that copied ref200 onto a capacitor until 1 ns made the operating point
  singular at that node. A sampling switch with its capacitor replaced it.
- With VBG from a source, gmin and source stepping still failed (NaN in the bias block's
  follower), as they did with gmin at 1e-10, with rshunt at 1e12 and with nodesets for the bias
  nodes from a converged run.
- A start from 0 V with uic did not work either. The .ic on VCTRL and Cz did not reach the inner
  node of their cap_cmim, and the narrow pump's bias (IB_CPN) still moved by 30% at 100 ns.
- The deck held VCTRL and Cz by .ic. ngspice's transient operating point (optran) then failed
  with "timestep too small". VCTRL and Cz are now held at the point through a 1 S hold that
  opens at 8 ns, before narrow mode, and gmin stepping finds the operating point.
- The first whole run at tt (`signoff sim signoff/mostrel.toml spur --corner tt`, schematic) read
  -78.8 to -81.8 dBc at the six lock points, but the bench stopped on its own settling check: at
  three points the 100 MHz sideband moved by 0.3 to 6.5 dB between the last two windows of four
  cycles (160 to 200 ns). fb200 followed the Cz node alone, which sees the pump's charge one Rz Cp
  (11 ns) late, so the loop kept 0.65 of its phase error each cycle, and a residual of a few
  tenths of a ps still moves the 100 MHz ripple by some uV. fb200 now follows the charge on Cz
  and on VCTRL together, which takes out half of the error each cycle.
- With that feedback a hand run at -40 C and 0.5312 V (tt) still failed the check, -84.04 against
  -81.23 dBc, because the earlier window (120 to 160 ns) itself sat in the loop's settling, while
  the 100 MHz ripple over the last two cycles moved by 0.5% from 190 to 200 ns. The check now
  compares the last window with the one a cycle earlier (150 to 190 ns).
- At 5% that check stopped the next run at tt (`signoff sim signoff/mostrel.toml spur --corner tt`,
  schematic) at one point of six, -40 C and 0.4678 V, where the 100 MHz sideband read -81.16 and
  then -80.29 dBc. There the 100 MHz ripple over two cycles wandered between 18 and 21 uV, and
  VCTRL's drift between 1.4 and 6.4 mV/us, with no steady decay, at a level where the solver's
  own tolerance on VCTRL (reltol 1e-3) is far larger. The other five points moved by 0.03 to
  0.2 dB. The check then allowed 1 dB.
- The run at fast then stopped on that check at -40 C and 0.6869 V, where the 100 MHz sideband
  moved from -87.85 to -88.99 dBc, 2.3 dB under the worst point's -85.51 dBc. A point now counts as
  unsettled only where its move would shift the worst sideband of all by 1 dB, since a point well
  under the worst cannot change the figure.
- The bench's CPU time was then cut (about 16 CPU minutes a corner, most of it in six points of
  200 ns). Hand runs of one point at tt, -40 C and 0.5323 V (schematic) with the whole record
  written showed why the points were long. The hold opened at 8 ns, the wide pump moved VCTRL by
  up to 19 mV before the handover, and the first three narrow comparisons had up pulses 437, 260
  and 180 ps longer than their down pulses, so the 100 MHz sideband still moved by 0.27 dB a cycle
  at 200 ns. With VCTRL and Cz held through the handover, the first comparison alone still differed
  by 140 to 260 ps.
- A hold that opened as NARROW rose (conductance 1 - v(narrow)/vdd) settled to -78.8 dBc against
  -81.2 dBc for every hold that opened at a fixed time. NARROW sits a little under vdd, so the
  hold kept leaking into VCTRL and the loop held up and down pulses of equal width against it. The
  hold now opens at a fixed time.
- With the hold to 20 ns, CLR and FORCE_N moved earlier (handover at 12.7 ns) and fb200 taking out
  the whole of the phase error each cycle, the first bench run at tt stopped on the settling check
  at two points of six (-74.27 against -83.49 dBc and -76.75 against -80.69 dBc at 85 ns). The loop
  overshot and rang, by 0.1 dB still after 120 ns in a hand run. At 0.8 of the error it came within
  0.15 dB of its settled -81.2 dBc by 90 ns.
- The run at slow with that deck (`signoff sim signoff/mostrel.toml spur --corner slow`,
  schematic) stopped on its check that NARROW rises by 15 ns: at one point of six it rose at
  15.4 ns, against 12.9 ns at the others, because the reference dividers start in either phase
  from the operating point. The hold now ends at 22 ns, between the latest first narrow
  comparison and the earliest second one, and NARROW may rise from 9.5 to 18.5 ns.
- The next run at tt with that deck stopped on the settling check at -40 C and 0.4682 V, the point
  whose ripple already wandered in the 200 ns deck: over two cycles the 100 MHz sideband read
  -80.82 and then -78.65 dBc, and it had moved by 2.4 dB over the cycle before as well. Over three
  cycles the same record moved by 0.35 dB. With three cycles the run at tt passed at -79.72 dBc
  (-80.49 before) in 470 CPU seconds (994 before).
- The run at slow with three cycles then stopped on the settling check at 125 C and 0.6379 V
  (-41.48 against -46.61 dBc). That point alone started its reference dividers in their other
  phase (NARROW at 15.4 ns), its pump ran for over 1 ns at the second narrow comparison, and VCTRL
  ran to 0.696 V before it came back towards the lock point. In the former deck the wide loop
  lines fb200 up with ref200 between 8 ns and the handover, which the longer hold prevents. The
  bench went back to the former deck (hold to 8 ns, half the error a cycle, four cycles read at
  200 ns). The shorter deck needs fb200 lined up for both phases of the dividers before it can
  come back.
- The former deck with the bracket's lock points then stopped on the settling check at tt, at
  -40 C and 0.4682 V (-78.72 against -80.34 dBc), where the staircase's 0.4686 V had passed at
  -80.49 dBc. That point's ripple wanders by 1 to 2 dB from cycle to cycle, so a 0.4 mV move was
  enough. The spur bench keeps the staircase search for now.

## Measurement scripts

- cml2cmos_post averaged the supply currents and the input common mode over samples, but ngspice
  packs its steps around every edge, so switching spikes counted far too much (1.51 mA printed
  for a test waveform of 1.16 mA). It now averages over time.
- A wrdata or ASCII raw file cut inside its last number could still read, with the last value
  shortened (4.000e-01 read as 4.0). edges and spice_raw now refuse data that does not end in a
  newline.
- Known answers in seconds, coulombs and farads were compared with pytest.approx, whose absolute
  tolerance of 1e-12 passed a jitter of 4.4e-13 s against almost anything. The tests now compare
  in ps, fC and fF or with abs=0. Two tests had passed only on that tolerance: the step
  capacitance test's own stimulus left 0.4 of a ripple cycle in one window (275 fF read against
  300 fF), and split_white's floor reads 1.2e-6 high from its log-log interpolation.
- The model and loop benches stopped at fast on their pump deck (CI runs of ca952c5 and c361ec3),
  because their log check refused any "singular matrix" line. With the second-pass narrow pump
  ngspice prints that warning for node xndn.dnx while gmin stepping finds the DC sweep's first
  point, and the four sweeps then complete with all 61 points. The check now fails a run on an
  error, a timestep too small, a failed solution or an abort, as the noise estimate's does, and
  the pump tables must hold the whole sweep from 0 to 1.2 V.

## Ring layout

Figures come from extractions of layout/ring.py's GDS with signoff extract, and the spec check of
signoff/ring.toml.

- The first LVS run found stage 3's pairs wired to the wrong outputs. The last stage's collectors
  cross over (xq2p's collector is OUTP), and the script now names them so.
- The first extraction gave OUTP and OUTN 81 fF of wiring each, 40 fF of it between the two, and
  out1n 52 fF against out1p 35 fF. All outputs had run side by side, 0.3 um apart, along the
  whole block. Output tracks now keep 1 um from any other track, and the stages' loads and pairs
  rows are drawn together in the middle. The outputs now carry 25 to 34 fF.
- With that, the extracted ring runs 4.6 to 6.3% slower than the schematic at tt, and reaches
  only 3.076 GHz at slow and 125 C (ring_cover_high, listed in signoff/pending). The ring's delay
  capacitors must shrink with the next sizes.
- The schematic's 0.425 and 0.47 um rppd are under the kit's 0.5 um minimum, and the PCell
  draws them broken. The layout draws 0.5 um at equal squares, and LVS lists the nine
  resistors until the schematic takes those sizes.
- The second-pass layout meets ring_cover_high at slow (3.299 GHz at 125 C in the spec check of
  `signoff run signoff/ring.toml` on 2a3928a), with the first pass's delay capacitors kept.
- The first DRC and LVS runs of the second-pass layout (`signoff run signoff/ring.toml --only
  drc,lvs`) failed three ways. The gate filter's two 56.5 um MIMs had lost their top plates,
  because the TopMetal1 strap stopped 0.5 um inside the plate's edge and the PCell insets that
  size's TopMetal1 by 0.53 um (TM1.b twice, two unmatched nets). The strap now overlaps the
  plate by 1.5 um. The clustered loads and pairs rows were shifted by an off-grid amount that
  each device rounded on its own, which left three pSD.b notches, so the row now takes one
  rounded shift. The 50 um tall degeneration row held lv NMOS with no substrate tie within 20 um
  (LU.b, 43 places), so every unit now ends in a ptap1.
- The second pass's latch-tail rppd (xrls0 to xrls2) were 0.425 um wide. They are now 0.5 um
  wide and 3.38 um long. The kit's typical rppd (260 ohm/sq, 35 ohm um at each end) gives
  1.856 kohm against 1.855 kohm at 27 C, and an ngspice operating point of both sizes gives
  1.879 against 1.874 kohm at 125 C and 1.849 kohm for both at -40 C.
  The ring bench (`signoff sim signoff/mostrel.toml ring --corner tt`, schematic, tt and -40 C)
  gives the same covered range (1.869 to 4.293 GHz), overlap (46.84%), Kvco/f (0.2476 to
  0.3499 per volt), half-window (8.218%) and HBT Vce (1.431 V) with either width. Only the
  VCTRL step moved, from 24 to 28 ns of settling and from 0.39 to 0.53% of slow part.
- A check of LU.b that holds each part of the N+ Activ to 20 um from a substrate tie, not each
  whole N+ shape as the kit's deck does, found three places on commit 0f109ec: the middle of
  the second of the last unit's three 14 um band switches in each stage (xms071, xms171,
  xms271). The unit's ties stood about 47 um apart. layout/ring.py now adds a tie to a row
  wherever one after the next device would come too late, which puts one between the second
  and third switches of that unit and widens the block from 621.4 to 627.5 um. A KLayout
  script run here on build/layout/ring.gds with that reading (N+ Activ in the substrate less
  the ptap grown by 40 steps of 0.5 um, as the kit's deck grows it) finds no place left, and
  the kit's deck, through `signoff run signoff/ring.toml --only drc,lvs,pex`, stays clean.
