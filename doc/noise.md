# Random-jitter estimate

Random jitter is judged at the slow corner, from 10 kHz to 40 MHz, against the specification's
8 ps rms (6 ps stretch). ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate: device noise comes from .noise at frozen bias points,
the ring's response to it from charge kicks in a transient, and the loop's shaping from the
sampled loop model. No figure on this page is a measured or simulated jitter of a running
loop.

The model bench calls `model.noise.rj_estimate(params, header=..., netlist=..., workdir=...,
corner=...)` with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST and prints its total as
`rj_ps`. The function runs its own decks in `workdir`, two ngspice processes at a time
(NOISE_JOBS). Any failed run, missing file or unread line raises, and the bench then prints no
`rj_ps`. `model.noise.plot_phase_noise` draws the result by source.

At slow the estimate's 21 ngspice runs took 16.3 minutes of CPU and 13.9 minutes of wall time in
the model bench run of the Results below, beside the bench's block runs and other simulations
on the 8 cores (load average near 11). The CPU time was sampled from /proc once a second for each
run. An earlier run of the same decks on commit 4565bf6, at a load average near 12, took 16.8
minutes of CPU and 16.5 minutes of wall time.

| Runs | CPU each, s | Wall each under that load, s |
|---|---|---|
| Start-up (isf_probe, isf_probe_trim) | 23 to 26 | 52 to 55 |
| Kicked and unkicked transients (isf_kick, isf_ref) | 155 to 157 | 327 |
| Seven sense runs | 17 to 19 | 21 to 41 |
| Eight bias points | 55 to 71 | 57 to 71 |
| Support and gate decks | 7 and 0.6 | 7 and under 1 |

Each bias point solves its operating point ten times (nine .noise runs and one .ac), and at slow
each solve takes about 6.5 s of gmin stepping. The bias points were also run at tt and fast as a
check, at each corner's own band and VCTRL from model/tt_params.toml and model/fast_params.toml
(schematic), with the start-up run's own last cycle standing in for the run without kicks. The
tt header for this check was written with the kit's typical sections at 27 C, 1.2 V and 3.3 V,
and the fast one taken from a model bench run at fast. At fast, eight .op decks converged in
0.5 to 2 s each. At tt, the eight whole bias point decks of commit cd831aa took 217 s of wall
time two at a time. Seven converged at the default gmin and bp_1 at gmin 1e-11 after its first
try failed.

## The ring

### Deck

The ring is a copy of the `ring` cell with its inner outputs (out1p to out2n), the tail
bias line (stack) and the VCTRL shift line (vshift) brought out as ports. It drives cml_div2 into cml2cmos and cml_buf into
100 fF each side, with the top level's wire loads on its outputs and on VCTRL. The
divide-by-6/7/8 is left out because its dynamic nodes have no DC operating point, and a
12 fF capacitor stands for its clock gates on the converter's output. VREG (2.5 V) and the
20 uA bias currents are bench sources. Their noise is counted separately below.

The band and VCTRL come from `model.loop.channel` for N = 32: the band that the search picks
and the VCTRL where that band gives 3.2 GHz in the ring bench's table. A 6 ns start-up run
then trims VCTRL by one secant step when the ring misses 3.2 GHz by more than 5 MHz, because
this deck loads the divider with cml2cmos where the ring bench has a capacitor.

### Impulse sensitivity

One transient carries 32 charge kicks, one every four cycles from 3 ns. Each is a triangular
current pulse 10 ps wide into one ring output, the six outputs in turn. The phase of each kick
in its own node's cycle is planned from the start-up run in steps of 7/24 of a cycle, so the
24 kicks of 2 fC cover 24 distinct phases and each node gets four of them spread over its
cycle. The first eight are each followed, four cycles later, by a 4 fC kick at the same phase
for the linearity check. A second transient with the same sources at zero charge keeps the
same time points.

The phase step of a kick is the change in the lag of ring_p minus ring_n's rising crossings
between the two runs, from the last cycle before the kick to the last cycle before the next
one, where the step has settled. Divided by the charge it gives the node's sensitivity in
rad/C against the kick's phase in its node's own cycle, measured on the kicked run. The three
stages are alike, so the 24 kicks are pooled into one sensitivity function, fitted with six
harmonics. The impulse sensitivity function (ISF) is this sensitivity times q_max, which we
take as the node capacitance times the single-ended peak-to-peak swing.

### Noise currents over the cycle

At 8 points over the first half of the last cycle of the run without kicks, every ring output,
the stack line and the vshift line are held by sources at their sampled voltages, and the other nodes find
their own operating point. A current-controlled source of 1 V/A senses each held current, and
.noise (1 kHz to 1 GHz) gives the noise current into p, into n and into p minus n for each
stage. This is the current that the stage's own devices, its tail and the next stage's inputs
put into the node, with no loop around the ring. The second half of the cycle is the first
with p and n swapped. The level at 200 MHz is taken as white, and the excess over it as
low-frequency noise.

From ngspice's default start these operating points fail at slow: the npn13G2 self-heating
turns NaN at the mirror nodes while Newton searches, and with the transient fallback each
failed try took about two minutes, so a bias point deck ran 19 to 27 minutes before it failed. Each bias point therefore starts from a snapshot. The
start-up run keeps every node over its last 2 ns, and every node that no source holds gets a
.nodeset from that run at the same phase of its last whole cycle. The held voltages themselves
still come from the run without kicks. The transient fallback is switched off (`optran` with a
step of zero), because its end state need not be a DC solution. The search is then bounded by
ngspice's own Newton, gmin and source stepping, and the deck stops at the first operating point
that fails. A point that fails runs again at gmin 1e-11, and then a quarter of a step later at
both gmin values. A fourth failure stops the estimate with the reason for each try. The sense
runs below hold their voltages exactly, so a failed one runs again at gmin 1e-11 and then 1e-10
instead.

The free-running ring's phase noise is found as follows, with g the sensitivity in rad/C and S
the single-sided current densities.

- White noise gives L(f) = sum over stages of mean over the cycle of (g_p^2 S_p + g_n^2 S_n +
  2 g_p g_n C_pn) / (2 (2 pi f)^2), with C_pn = (S_p + S_n - S_d) / 2.
- Low-frequency noise gives L(f) = sum over nodes of (mean over the cycle of g sqrt(S_excess))^2
  / (2 (2 pi f)^2). This is the Gamma_dc form with a modulation that never changes sign.

The white form is L = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi f)^2) for cyclostationary noise
(A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE
Journal of Solid-State Circuits, 1998), written in the sensitivity, so q_max drops out.

## Other sources

| Source | How it is found |
|---|---|
| Tail bias line | .noise of the stack node with the bandgap, bias and regulator in place and the ring's outputs held at their cycle means, times the ring's gain from stack, from two runs with stack held 10 mV each way |
| VCTRL shift line | .noise of the vshift node from the same deck, with VCTRL held at the lock point, so it carries the two followers, xpsrc and what reaches them from pgate and VREG, times the ring's gain from vshift, from two runs with vshift held 10 mV each way |
| Regulator | .noise of VREG from the same deck (regulator with the ring and a resistor for the other 8 mA of VREG load), times the ring's pushing from two runs with VREG 25 mV each way |
| Rz | 4kTRz, carried to VCTRL by Cp plus the ring's gate capacitance against Rz and Cz, times Kvco |
| Narrow pump | .noise of cp_narrow's output current with UP and DN on, OUT held at the lock VCTRL and its bias from the bias block, seen only during the reset pulse (its share of the 10 ns period), referred to the input by 2 pi / Icp |
| Reference path and feedback dividers | per-edge jitter of one kit inverter transition (sg13g2_inv_1 between two of its kind, 10 fF of wire), from the noise current at its switching point over the current that moves the node, times the square root of the transitions in each path (10 and 15) |

Every sense run holds both lines at their cycle means in the run without kicks and steps one
quantity alone. Each is a deck of its own (5 ns, the last 2.5 ns read). The ring's gain from VCTRL
(Kvco, for Rz) comes from the ring bench's table and so includes the path through vshift.

The pump's output noise is gated by the reset pulse, so its low-frequency part passes by the
duty squared and the white floor by the duty. Edge jitter is white and sampled at 100 MHz.

## Loop shaping

`model.loop.closed_loop` gives h_ref and h_vco of the sampled narrow loop at the lock band and
VCTRL. The ring, tail bias line, VCTRL shift line, regulator and Rz are shaped by |h_vco|^2,
and the pump, reference and feedback edges, as phase at the PFD, by |32 h_ref|^2. Each L(f) is integrated
from 10 kHz to 40 MHz as 2 times the integral of L, and the rms phase becomes time at 3.2 GHz.
The total is the integral of the sum.

## Results

These are estimates from the schematic netlists with their wire loads, shaped by the model. The
first column comes from the model bench, `signoff sim signoff/mostrel.toml model --corner slow
--out build/model_slow -j 2`, on commit cd831aa, the second-pass ring with the VCTRL shift line.
It printed rj_ps = 2.3239 and the rj_source lines in the table, and doc/phase_noise_slow.png is
its plot. The bench took 24.0 minutes of wall time in all. Every bias point converged at its
planned phase and the default gmin. The run of 4565bf6 gave the same figures and plot. The
intermediate figures below come from the same run's noise folder and params.toml, read again by
`model.noise.analyse` with no new ngspice runs, which gives the same total.

The other columns are older runs of rings without the shift line. The 72c6da5 column came from
the model bench at slow, and its breakdown from `.venv/bin/python -m model.noise` on that run's
params.toml, header and cell netlist. The 691b65b columns are the estimate before the tail line's
filter, from `.venv/bin/python -m model.noise` with PARAMS from the model bench's own runs and
the ring table from the ring bench at slow, and with model/tt_params.toml at tt. Between
691b65b and 72c6da5 cml_div2 changed too, and no run separates that from the filter.

| Source | slow, cd831aa, ps rms | slow, 72c6da5, ps rms | slow, 691b65b, ps rms | tt, 691b65b, ps rms |
|---|---|---|---|---|
| Ring devices | 1.69 | 1.74 | 1.52 | 1.71 |
| Tail bias line (stack) | 1.18 | 1.19 | 3.93 | 0.14 |
| Narrow pump | 0.71 | 0.55 | 0.56 | 0.55 |
| Rz | 0.56 | 0.54 | 0.57 | 0.43 |
| VCTRL shift line | 0.46 | | | |
| Regulator | 0.31 | 0.19 | 0.18 | 0.19 |
| Feedback dividers | 0.10 | 0.10 | 0.11 | 0.05 |
| Reference path | 0.08 | 0.08 | 0.09 | 0.04 |
| Total | 2.32 | 2.25 | 4.30 | 1.86 |

The total at slow is 2.32 ps against the specification's 8 ps and the stretch 6 ps. The tail
bias line gives 1.18 ps of it, 25.9% of the jitter power, and the ring's own devices 52.7%. The
VCTRL shift line adds 4.0%.

| Intermediate figure at slow, cd831aa | Value |
|---|---|
| Band and VCTRL of the estimate | band 7, 0.5905 V after the start-up trim (0.6405 V from the bench's ring table) |
| Ring in the deck | 3.224 GHz |
| Node capacitance and swing (ring_p) | 297 fF, 0.531 V peak-to-peak |
| Gamma_rms and Gamma_dc | 0.92 and -0.087 |
| Kicks: 4 fC against 2 fC, rms difference | 3.8% of the rms sensitivity |
| Kicks: scatter about the six-harmonic fit | 7.3% |
| Free-running ring, L(1 MHz) | -91.2 dBc/Hz (white alone -91.3 dBc/Hz) |
| Gain from the stack line, from the vshift line | 0.87 GHz/V, 0.93 GHz/V |
| Pushing on VREG with both lines held | -119 MHz/V |
| Stack line noise at 10 kHz, 1 MHz, 100 MHz | 342, 34.3, 2.9 nV/rtHz |
| Vshift line noise at 10 kHz, 1 MHz, 100 MHz | 136, 12.5, 6.9 nV/rtHz |
| VREG noise at 10 kHz, 1 MHz, 100 MHz | 521, 67, 1.5 nV/rtHz |
| Narrow pump current noise with both switches on, at 10 kHz, 1 MHz, 100 MHz | 83, 14, 10.0 pA/rtHz |
| Narrow pump current and noise duty | 53.9 uA, 2.98% |
| One inverter transition, rms | 0.084 ps |

## The tail bias line

Before the filter the line set most of the total at slow. Its node's 2.4 pF capacitor corners
near 20 MHz, well above the narrow loop's bandwidth, so the noise reached every tail within the
band that counts. The stack noise is much the same at tt (114 nV/rtHz at 1 MHz on 691b65b), but
there the ring's gain from the stack line is -32 MHz/V in band 5 at 0.583 V.

We broke the line's noise down by device with one `.noise` of v(stack) at 1 MHz on a copy of
the support deck that the model bench writes at slow (spec/model/slow/noise). The copy keeps the
circuit and asks one noise point with each device's contribution in place of the three spectra,
and takes about 3 s of CPU. Before the filter, on the support deck of the CI run of commit
8653e37, it gave 108.3 nV/rtHz in all:

| Device | nV/rtHz at 1 MHz | Share of the power |
|---|---|---|
| xring.xqref, the ring's reference diode | 80.0 | 54.6% |
| xbias.xmo1, the ring's 20 uA copy in the bias block | 42.0 | 15.0% |
| xring.xqcopy, the tenfold copy | 30.4 | 7.9% |
| xbias.xmr | 27.8 | 6.6% |
| xbias.xma2 to xma5, xrb, xrref and the bandgap | 9.7 to 14.6 each | about 13% together |
| xring.xpcopy | 12.9 | 1.4% |
| xring.xpdiode | 12.8 | 1.4% |
| xring.xrstack | 7.7 | 0.5% |

About 97% of that came from devices ahead of xpcopy's gate. The ring now has 80 kohm of rppd
from the mirror diode to xpcopy's gate and 9.6 pF of cap_cmim from the gate to VREG, a corner
near 200 kHz, 16 times under the least narrow bandwidth at slow (3.38 MHz in the 72c6da5 run).
The tails do not draw through the filter, and the capacitor to VREG keeps xpcopy's Vsg when VREG
moves. On the support deck of the 72c6da5 run the same copy gives 29.0 nV/rtHz in all:

| Device | nV/rtHz at 1 MHz | Share of the power |
|---|---|---|
| xring.xpcopy | 12.9 | 19.9% |
| xring.xqref | 12.8 | 19.4% |
| xring.xrgate, the filter's resistor | 12.1 | 17.5% |
| the 24 cascodes of the tail bank, through their base current | 3.1 to 4.5 each | 17.9% together |
| the bias block | 9.6 together | 11.0% |
| xring.xrstack | 7.7 | 7.1% |
| xring.xqcopy | 4.9 | 2.8% |
| the three latch tails (xqls0 to xqls2) | 4.6 together | 2.5% |

Near the narrow bandwidth, where the line's share of rj is made, the filter leaves about
18 nV/rtHz (19.1 at 3.2 MHz, 18.0 at 4.6 MHz), set by xpcopy, xrstack, the cascodes and what
xqref leaves through the filter. The estimate before the 72c6da5 run had scaled the density down
to about 0.6 ps, and that run gave 1.19 ps (1.18 ps on cd831aa, with 34.3 nV/rtHz at 1 MHz).

Two more runs check the filter against the loop's timing (schematic).

- Band step. The ldo_step bench carries its own copy of the ring's base line, so we ran a copy
  of its deck with the filter added to both of its base lines, at slow and at tt, and wrote the
  stack nodes out (26 s of CPU each). A band step moves the stack by 11.4 to 13.7 mV at slow
  through the tails' base current, and the stack comes within 1 mV of its new value 20 to 25 ns
  after each step (17 to 21 ns without the filter). At tt the step is 5.3 to 5.8 mV and takes
  10 to 13.5 ns (8 to 10.5 ns without). Both are inside the band search's 60 ns.
- Start-up. A copy of the loop bench's power-up deck (every source from 0 V over 2 us, uic,
  15 us, the whole netlist), with the stack and gate nodes written out, took 34 s of CPU at slow
  on an 8 ns grid. The gate capacitor rises with VREG and holds xpcopy off until it discharges, so
  the stack comes within 1% of its final 1.2526 V at 9.6 us against 7.4 us without the filter,
  and is within 0.1 mV of the unfiltered run at 15 us. At tt (5 ns grid, 51 s of CPU) it comes within 1%
  at 7.2 us against 5.2 us, and the two agree at 15 us. With 160 kohm (100 kHz) it was still
  7.4 mV short at 15 us. The ring stays at its balanced point in this deck with or without the
  filter; the loop bench's later runs start it with a kick from the power-up state. The loop
  bench itself was not run.

## Not modelled

- The reference clock is taken as clean.
- Only narrow-mode lock is estimated. The slow corner was run at 125 C alone, with no mismatch.
- The ring's bias points hold every output, so the inner nodes take their DC value at each
  point rather than their state in the cycle.
- Correlation between stages (a base resistance that feeds two stages) and between the p and n
  sides of the low-frequency noise is not carried.
- The ring decks use ideal 20 uA bias currents and an ideal VREG. Their noise enters only
  through the tail bias line and the pushing, each as a frequency modulation below the ring's
  rate. With the bias block in place the stack line sits at 1.235 V against 1.296 V with the
  ideal current, and the gains are taken at the latter.
- VREG noise reaches the ring directly, through the stack line's mirror and through the
  followers onto vshift. The three parts are added as if independent, and the pushing is taken
  with both lines held.
- The vshift and stack lines share xpsrc's and xpcopy's gate (pgate), so what the filter leaves
  of the mirror's noise is correlated between them. This correlation is not carried.
- The TSPC dividers, the kit flip-flops and the CML divider are not simulated edge by edge. Their
  jitter is the inverter transition's times a count of transitions.
- The pump's noise while both switches are off, the flicker noise of Rz and the noise of Cz, Cp
  and the Rs switch are left out.
- The netlists are schematics with estimated wire loads. Nothing here comes from an extracted
  layout.
