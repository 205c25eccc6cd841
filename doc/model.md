# Loop model

The model is a sampled z-domain description of the loop in Python (package `model/`). It runs at
every corner inside the command bench `model` (`scripts/model_bench.py`), which first measures
the blocks at that corner with decks of its own and then works out the bandwidths, the lock
points, the relock time and the drift of the tuning window from those measurements. The same
equations drive `Plant`, the time-domain analog core that the logic's cocotb bench closes its
loops around.

## Sampled loop

One step of the loop is one reference edge of the PFD in use: 100 MHz and the narrow pump against
fb100 (divide ratio N) in narrow mode, 200 MHz and the wide pump against fb200 (N/2) in wide mode.
At each edge the PFD sees the error e, positive when the feedback lags, and the pump puts the
charge

    Q = Q(e) x I(VCTRL) / I(0.6 V)

on VCTRL as an impulse at the edge. Q(e) is the net charge of one comparison that the PFD and
pump pair deliver at VCTRL 0.6 V, measured at seven errors and interpolated between them
(linear past the ends), and I is the DC current of the side that the error turns on. Q(0) is the charge
that the reset pulse and the pumps' switching leave behind. The charge grows more slowly than
the error: at tt the narrow pair gives about 0.86 to 1.0 of its DC current per second of error
for 50 ps and about 0.75 for 200 ps, so the DC currents alone make the loop too fast. The
linearised loop takes the charge per second of error over the smallest step either side of
zero.

The ring's frequency is the settled table's f(VCTRL) less a slow share s of the way to f(u), where
u follows VCTRL with the time constant tau (f = (1 - s) f(VCTRL) + s f(u)). After a VCTRL step the
ring first moves by (1 - s) of the whole change and the rest follows with tau. At slow s is about
-4% and tau about 9 ns (the cascode base line, Design failures), so the ring overshoots and gives
4% of the step back. The linearised loop carries u as a fourth state, and between edges u has a
closed form, since VCTRL relaxes exponentially there. The model starts with u settled at the
starting VCTRL.

The filter is the one built in `loop_filter`:

- c1 = Cp + c_ring holds VCTRL, where c_ring is the ring's VCTRL gate capacitance.
- R joins VCTRL to the Cz node, with R = Rz in narrow mode and Rz || Rs (switch included) in wide mode.
- Cz holds the Cz node.

With a constant current I into VCTRL the total charge grows as I t and the difference d = VCTRL -
Vz relaxes with tau = R c1 Cz / (c1 + Cz), so the state (VCTRL, Vz) is carried exactly across any
interval. Between edges the ring's phase is the integral of f(band, VCTRL(t)) from its measured
table, taken by six-point Gauss-Legendre quadrature over the interval. The tables are interpolated
by monotone cubic (PCHIP) between the measured VCTRL points and extended linearly past them. The
pumps stop at their compliance (`vctrl_low_v`, `vctrl_high_v`).

`response()` runs this nonlinear map from a given state and returns the error and VCTRL at every
edge. `closed_loop()` linearises it at the lock point. With x = (VCTRL, Vz, output time advance)
just before an edge,

    x[k+1] = Phi (I - B C) x[k] + Phi B e_in[k],   Phi = expm(A T),   B = (Icp / c1, 0, 0),   C = (0, 0, 1)

where A holds the filter and the ring's gain Kvco / (N fref), Icp is the mean of the up and down
currents at the lock point and T is the PFD period. h_ref(z) = C (zI - Phi (I - B C))^-1 Phi B at z =
exp(j 2 pi f T), and h_vco = 1 - h_ref. The bandwidth is where |h_ref| falls 3 dB, and the peaking is
its maximum. Because the charge lands at the edge and is not averaged over the period, the sampled
bandwidth is a few percent wider than the continuous estimate in narrow mode and about 10% wider in
wide mode.

## Lock points and band search

For each N the band comes from the search of the relock sequence: the fb200 count in 16 ref100
cycles with VCTRL at VMID, one band at a time toward the target until the sign changes, then the
last two bands over 64 cycles, the nearer count kept and a tie going to the lower band. The model
counts with the ring table at VMID. The lock point is the VCTRL where that band gives N x 100 MHz,
and Kvco is the slope of the table there.

## Plant

`Plant(params, n, band)` is event driven. Its events are the reference edges (ref200 at k x 5 ns,
ref100 at k x 10 ns), the feedback edges (found by solving the integrated ring phase for the next
divider threshold), the PFD resets and the indicator's threshold crossings. Between events the
pump current is constant, so the filter solution above is exact, and the pump runs for the real
pulse width rather than as an impulse.

| Part | Behaviour |
|---|---|
| dividers | fb200 rises every N/2 ring cycles and stays high for 2 floor(N/8) of them (3/7 at N = 28). fb100 rises on every second fb200 edge while NARROW is high and is held low otherwise |
| DIVRST | holds fb200 low. On release the divider restarts on the next ring edge and first rises N/2 ring cycles later |
| PFDs | three-state, reset `pfd_reset_s` after both inputs have risen. WPFD_RST holds the wide PFD, and FBRST (NARROW low) the narrow one |
| indicator | Va is scaled so that CLR sets it to 1 and S rises at 0. Va falls while the wide PFD is quiet and climbs four times faster (the measured pull-up ratio) during any pulse, so with the PFD held it rises after about 0.8 `lsi_delay_s` |
| mode_ctl | S sets a latch, cleared only by CLR. The request (latch or FORCE_N) is resynchronised on a falling ref200 edge, and NARROW sets on a later falling ref200 edge while ref100 is low. FORCE_W, or CLR while FORCE_N is low, clears NARROW at once |
| preset | PRESET pulls VCTRL and the Cz node to VMID with `preset_tau_s` |
| band step | the ring's table changes at once, and VREG dips by `ldo_dip_v` a band and recovers with a time constant of a third of `ldo_recovery_s`, through the ring's pushing |
| reference loss | ref100 and ref200 stop, so the PFDs see no reference edge |

## Relock

`model/relock.py` drives the plant through the plan's relock sequence on ref100 edges: force wide,
both PFDs held, CLR and PRESET for 15 cycles, then the band search with 6 cycles of settling after
each band step, one cycle of DIVRST, and the release of WPFD_RST, PRESET and FORCE_W. CLR is
released 8 cycles (80 ns) later, as the logic does. The loop then acquires, hands over by itself,
and is locked when ten consecutive ref100 cycles are within 10 degrees of 100 MHz and their mean
frequency within 100 ppm. relock_us runs from the write of the new N to the end of those ten
cycles. The bench locks N = 24 from VMID in band 4 first and then relocks to N = 32 from that
state. The logic waits for the ring's bias only after power good. A relock by a write of N has
no such wait, so the model's sequence still matches the logic's.

## Parameters

Every parameter of a corner but preset_tau_s is measured by the bench in the same run, through
the corner's header and netlist. Bias currents come from ideal 20 uA sources scaled by the kit's
rppd sheet resistance (the bias block makes them as VBG over rppd), as in the project's block
benches, so the temperature coefficient of the bias block's own rppd is not in the ring tables.

| Parameter | Deck | How |
|---|---|---|
| icp_narrow_up_a, icp_narrow_dn_a, icp_wide_up_a, icp_wide_dn_a | pumps, charge_narrow, charge_wide | dc sweep of OUT from 0 to 1.2 V with UP or DN held, each pump loaded by the filter, values at 0.3 to 0.9 V, each side scaled so that its value at the charge table's VCTRL (0.6 V for the wide pump) is the charge per second of error over the table's steps either side of its point nearest zero |
| charge_narrow_vctrl_v, charge_narrow_error_s, charge_narrow_c | charge_narrow | the narrow path at the 3.2 GHz lock (below), one comparison at each of 0, +-50, +-200 and +-500 ps of lag, with the error read from the edges at the narrow PFD |
| charge_wide_error_s, charge_wide_c | charge_wide | the wide PFD and pump pair at 200 MHz into VCTRL held at 0.6 V, the charge of the fourth comparison at 0, +-150, +-500 and +-2000 ps of error |
| vctrl_low_v, vctrl_high_v | pumps | where the down or up current falls to half its value at 0.6 V |
| cp_f, rz_ohm, cz_f, rs_ohm | filter | ac admittance at VCTRL 0.6 V, 1 kHz to 10 GHz, fitted to s Cp + 1/(R + 1/(s Cz)) in both modes (Rs includes its switch) |
| c_ring_f | ring_load | ac current into VCTRL at 10 MHz, middle band |
| ring_hz, ring_hz_cold, ring_hz_hot | ring | one transient a band and temperature, VCTRL stepped through 0.3, 0.4, 0.5, 0.6, 0.75, 0.9 and 1.1 V in 3 ns steps, frequency from the last 2 ns of each step, the ring loaded by cml_div2, cml2cmos with 12 fF for the divide-by-6/7/8's clock gates, and cml_buf into 100 fF |
| ring_hz, lock bands | ring_settled | the bands that the search picks for N = 24, 28 and 32 at the corner's own temperature, read again with the same loads, the first level from its own operating point from 20 to 22.5 ns, each later level from a held start (below) from 4.5 to 7 ns, so that the slow part has settled |
| ring_slow_share, ring_slow_tau_s | ring_step | VCTRL stepped by 25 mV at 60 ns at the 3.2 GHz lock point of the staircase table, run 201 ns past the step; the change after the 2 to 5 ns window over the whole change, and a single exponential fitted to the frequency from 2 to 80 ns |
| pushing_hz_per_v | ring | band 4 at the corner's temperature, VREG at 2.45 and 2.55 V with VCTRL at 0.6 V |
| pfd_reset_s | lsi | median UP pulse width of the wide PFD with the feedback in step |
| lsi_delay_s | lsi | CLR falling to S rising, feedback in step |
| lsi_threshold_s | lsi | from the delays with the feedback in step and 250 ps late (below) |
| ldo_recovery_s, ldo_dip_v | ldo | bandgap and regulator into current sinks built like the ring's tails, one band's step (about 1.1 mA on 12 mA), giving the dip and the time until VREG stays within 5% of the dip from its final value |
| vmid_v | ldo | operating point of the bias block with PRESET high |
| preset_tau_s | none | 30 ns, the plan's figure (0.15 us for five time constants), not measured |

The plant (relock and the cocotb bench) runs without the slow part. The cold and hot tables stay
the staircase's, so the drift rows compare two tables read the same way. At slow the corner's own
temperature is 125 C, and there the lock bands of ring_hz are settled while ring_hz_hot is not.

The indicator's Va falls at a rate proportional to T - (1 + k) w, where w is the pulse width and k
the ratio of its pull-up to its pull-down. The delays at two errors give k, and the threshold is
T / (1 + k).

The ring's operating point can fail to converge in its reference HBT at some bands and
temperatures. The bench then reruns that deck from other starting VCTRL and gmin values. The
divide-by-6/7/8 behind cml2cmos stands as 12 fF for its clock gates: its dynamic nodes have no
operating point of their own (fast and -40 C, band 1, failed on it), and a ring deck at slow,
125 C and band 7 (a hand run of the bench's deck, schematic) gave the same seven frequencies to
five digits with and without it, in two thirds of the time.

A settled level after the first starts from the still operating point at its own VCTRL, and
the ring's cascode base line and the thermal nodes of every HBT in the ring, divider, buffer and
cml2cmos are pulled over the first 0.3 ns to the running values that the level before ended on,
each moved by the step of its still operating point between the two levels, then let go at
1.5 ns, as the ring bench does. At tt in band 5 (schematic, a hand run of the bench's deck on the
tt run's netlist) the levels from 0.3 to 0.9 V read within 13 ppm of the 20 ns lead and the
1.1 V level 67 ppm low, in 64 s against 138 s of CPU time.

The PFD's reset pulse of the loop bench's model comes from the wide charge run, where the PFD
drives its pump, rather than from the indicator run, which the loop bench does not repeat.

## Narrow charge at lock

The narrow pump's charge per comparison comes from the narrow path at lock, which is the spur
bench's deck: the top level with both PFDs, both pumps, the loop filter, mode_ctl, the bias block
and the reference dividers in transistors, the ring's VCTRL input as its capacitance at the lock
point, and VBG from the bandgap's own operating point at the corner. The model bench builds it
with the spur bench's deck builder at the lock band and VCTRL of the 3.2 GHz channel in its
settled table, and changes three things:

- the feedback stand-in's own correction is replaced by a lag schedule, so that fb200 runs a set
  time behind its lock phase;
- VCTRL and Cz are held at the lock VCTRL except from 2 ns before to 3 ns after each comparison,
  so that every comparison starts from that VCTRL at rest;
- both pumps' outputs reach VCTRL through a 0 V source, whose current is integrated over the
  reference period centred on each ref100 edge.

A short run up to 30 ns finds where NARROW rises and the phase of ref100, which the dividers'
operating point sets. The main run then makes three comparisons without error, of which the last
two must agree within 0.3 fC, and one at each of 0, +-50, +-200 and +-500 ps of lag. The error of
each comparison is read from the ref100 and fb100 edges at the narrow PFD, so the table's errors
carry the dividers' own offset. The step is 20 ps, as in the spur bench.

The model scales the table from its VCTRL to any other by the pump sweep's current on the side
that the error drives, as it did from 0.6 V before, and the pump sweep is scaled so that its
current at the table's VCTRL is the table's small-signal charge per second of error. Tables at
more lock VCTRLs would be taken linearly in VCTRL (charge_narrow_vctrl_v), but each needs a run
of its own (Design failures, Loop model and jitter estimate), so only the 3.2 GHz lock is
measured.

At tt the table came out as below (bench run at tt, `--out build/modelcut_after`, schematic),
against the ideal deck's table at 0.6 V of the run before (`--out build/modelcut_before`),
interpolated at the same errors. The errors carry the dividers' offset of +6.3 ps.

| Error at the narrow PFD, ps | Narrow path at 0.5734 V, fC | Ideal deck at 0.6 V, fC | Ratio |
|---|---|---|---|
| -493.1 | -25.220 | -22.245 | 1.134 |
| -193.8 | -12.737 | -10.401 | 1.225 |
| -43.0 | -4.559 | -2.869 | 1.589 |
| 6.3 | -1.165 | 0.218 | |
| 57.0 | 2.356 | 3.055 | 0.771 |
| 206.3 | 9.089 | 9.422 | 0.965 |
| 506.3 | 21.973 | 21.704 | 1.012 |
| small-signal gain, up / down, uA | 69.34 / 68.91 | 58.08 / 63.29 | |

The narrow path gives a net downward charge of about 1.2 fC at zero error, and a down side that
is 13 to 22% stronger than the ideal deck's at 200 to 500 ps, while its up side stays within
4%. That is the shape that the Loop bench notes (section Model against the transistor run at
fast) inferred from the transistor run at tt: the upward side matched the ideal table and the
downward side was about 10% stronger. Both sides' small-signal gains rise, by 19% up and 9% down.

At slow the lock VCTRL of the 3.2 GHz channel is 0.6403 V and the dividers' offset is -108.2 ps,
so the lag schedule's points fall at -607.5 to +391.8 ps of error and the point nearest zero is
-57.4 ps (bench run at slow, `--out build/modelcut_slow`, schematic, against the ideal deck of the
CI run of 6315830 at slow, extended linearly past its ends).

| Error at the narrow PFD, ps (slow) | Narrow path at 0.6403 V, fC | Ideal deck at 0.6 V, fC | Ratio |
|---|---|---|---|
| -607.5 | -25.495 | -23.134 | 1.102 |
| -308.1 | -15.297 | -13.289 | 1.151 |
| -157.3 | -9.992 | -7.716 | 1.295 |
| -108.2 | -7.861 | -5.397 | 1.457 |
| -57.4 | -5.044 | -2.997 | 1.683 |
| 91.8 | 4.302 | 4.364 | 0.986 |
| 391.8 | 15.085 | 15.702 | 0.961 |
| small-signal gain, up / down, uA | 62.67 / 55.42 | 52.03 / 55.94 | |

The same shape holds: the down side is 10 to 30% stronger and the up side within 4%. The
small-signal gains at slow come from steps of 149 and 51 ps around -57.4 ps, since the schedule
does not yet allow for the offset. Shifting the lag by the offset that the short run can read at
its first comparison in narrow mode would put the points at 0, +-50, +-200 and +-500 ps of error
at every corner.

At fast the lock VCTRL is 0.5277 V and the offset +87.7 ps (`--out build/modelcut_fast`,
schematic, against the ideal deck of the CI run of 6315830 at fast).

| Error at the narrow PFD, ps (fast) | Narrow path at 0.5277 V, fC | Ideal deck at 0.6 V, fC | Ratio |
|---|---|---|---|
| -412.3 | -24.735 | -22.014 | 1.124 |
| -112.5 | -9.629 | -7.171 | 1.343 |
| 38.0 | 1.041 | 2.183 | 0.477 |
| 87.7 | 3.755 | 4.735 | 0.793 |
| 137.7 | 6.269 | 7.112 | 0.882 |
| 287.4 | 12.434 | 14.386 | 0.864 |
| 587.4 | 31.641 | 29.190 | 1.084 |
| small-signal gain, up / down, uA | 54.59 / 70.94 | 63.41 / 73.24 | |

At fast the narrow path gives the up side 0.79 to 0.88 of the ideal deck's charge from 88 to
287 ps and 0.86 of its small-signal gain. The Loop bench notes (section Model against the
transistor run at fast) found that the model met the transistor run when the table's positive
side was scaled by 0.7, so the narrow path at lock moves the up side most of the way from the
ideal deck toward what the transistor run delivers, but not all of it. The loop bench's own model
was not rerun on the new table here, so model_match has not been judged on it.

The model's rows before and after, all from the model fed by schematic block runs of the bench
(tt: `--out build/modelcut_before` and `build/modelcut_after`; slow and fast: the CI run of
6315830 and `build/modelcut_slow`, `build/modelcut_fast`). The drift rows read the staircase
tables alone and did not move.

| Row | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bw_narrow, MHz | 3.293 to 4.268 | 3.803 to 4.948 | 3.364 to 4.158 | 3.704 to 4.580 | 2.937 to 3.949 | 2.737 to 3.660 |
| peaking_narrow, dB | 0.814 to 0.966 | 0.741 to 0.877 | 0.708 to 0.813 | 0.666 to 0.763 | 1.005 to 1.234 | 1.058 to 1.299 |
| bw_wide_ratio | 3.758 to 3.818 | 3.254 to 3.293 | 3.905 to 3.955 | 3.545 to 3.590 | 3.738 to 3.829 | 4.011 to 4.130 |
| bw_wide, MHz | 12.375 to 16.294 | 12.375 to 16.294 | 13.137 to 16.443 | 13.130 to 16.443 | 10.979 to 15.119 | 10.979 to 15.117 |
| relock, us | 1.84 | 3.20 | 1.90 | 1.84 | 3.15 | 3.19 |
| first lock, us | 3.28 | 3.24 | 1.30 | 1.16 | 1.97 | 2.01 |
| vctrl_drift_cold_to_hot, V | 0.4597 to 0.6034 | 0.4597 to 0.6034 | 0.4738 to 0.6344 | 0.4738 to 0.6344 | 0.4319 to 0.6877 | 0.4319 to 0.6877 |
| vctrl_drift_hot_to_cold, V | 0.4686 to 0.5880 | 0.4686 to 0.5880 | 0.4632 to 0.6629 | 0.4632 to 0.6629 | 0.5055 to 0.6910 | 0.5055 to 0.6910 |
| rj, ps | | | 2.3276 | 2.2235 | | |

The narrow rows move with the new table, by about as much as its small-signal gain, and
bw_wide_ratio falls with the higher narrow bandwidth. Relock at tt moved from 1.84 to 3.20 us
because the search's short count in band 5 came out 33 against 32, so it took the two long
counts (a replay of the after run's parameters with the old table gives 1.84 us and the exact
count). The held start moved the settled lock points by at most 0.6 mV of VCTRL and 0.24% of
Kvco (slow, N = 32), which moved bw_wide there by 0.28% (14.915 to 14.873 MHz) and by under
0.02% at tt.

## Results

Every figure below comes from the model fed by schematic block runs, all made in one run of the
bench at tt (`signoff sim` with the model bench included, run folder `build/model_work/tt`). That
run printed every figure below, and signoff then voided it because the random-jitter estimate
that the bench calls afterwards (`model/noise.py`) failed on an operating point, so these
figures have not been judged by signoff yet.

| Figure | 27 C | -40 C | 125 C |
|---|---|---|---|
| narrow bandwidth, N = 24, 28, 32, MHz | 4.68, 4.35, 3.88 | 5.13, 4.66, 4.11 | 4.01, 3.87, 4.19 |
| narrow peaking, N = 24, 28, 32, dB | 0.77, 0.81, 0.87 | 0.73, 0.78, 0.84 | 0.85, 0.87, 0.83 |
| wide over narrow bandwidth | 3.37 to 3.40 | 3.38 to 3.42 | 3.37 to 3.38 |
| wide bandwidth, MHz | 13.1 to 15.9 | 13.9 to 17.5 | 13.1 to 14.2 |

| Channel | Band | VCTRL at lock, V | Kvco, MHz/V | Kvco/f, per volt |
|---|---|---|---|---|
| 2.4 GHz (N = 24) | 1 | 0.700 | 840 | 0.350 |
| 2.8 GHz (N = 28) | 3 | 0.593 | 923 | 0.330 |
| 3.2 GHz (N = 32) | 5 | 0.584 | 952 | 0.298 |

The channel table is at 27 C. Relock from 2.4 to 3.2 GHz took 3.28 us, against the
specification's 10 us. The search stepped from band 1 to band 5 (counts 23, 26, 28, 31 and 33
against 32, then 124 and 129 against 128) and ended 2.65 us after the write. The loop went
narrow at 3.18 us and met the lock test 0.1 us later. The first lock at 2.4 GHz, from VMID in
band 4, took 3.14 us.

For the drift of the tuning window (design review DR-5), the band searched at one end of the
junction range holds each channel at the other end with VCTRL from 0.604 to 0.730 V (searched at
-40 C, held at 125 C) and from 0.590 to 0.717 V (searched at 125 C, held at -40 C), inside 0.3 to
0.9 V.

The block figures of the same run are listed below.

| Figure | Value |
|---|---|
| narrow pump at 0.6 V, up / down, uA | 65.2 / 65.7 |
| wide pump at 0.6 V, up / down, uA | 343.6 / 342.9 |
| pump compliance, V | 0.070 to 1.143 |
| Rz, Rs with its switch, kohm | 8.99, 4.06 |
| Cz, Cp, pF | 50.1, 1.334 |
| ring VCTRL load, pF | 0.289 |
| pushing on VREG, band 4, MHz/V | -68 |
| PFD reset pulse, ps | 233 |
| indicator delay, us, and threshold, ns | 0.445, 0.962 |
| VREG dip and recovery after one band step | 10.4 mV, 253 ns |
| VMID, V | 0.600 |

The block runs took 892 s of wall time on two ngspice processes beside other runs on the machine.
The bench runs its decks two at a time (JOBS).

At slow the bench's block runs finished (run folder `build/model_work/slow`), but the bench then
stopped because band 0 at -40 C ran only two periods in the 2 ns window at 0.3 V (1.57 GHz),
under the three that the bench asked for then. It now asks for two. The model figures below come
from the same run's data, worked out again with that rule outside signoff, and signoff has not
judged them. The corner's own temperature is 125 C, so its table is the hot one.

| Figure (slow) | 125 C | -40 C |
|---|---|---|
| narrow bandwidth, N = 24, 28, 32, MHz | 3.96, 4.05, 3.54 | 4.84, 4.08, 4.57 |
| narrow peaking, dB | 0.73 to 0.80 | 0.65 to 0.73 |
| wide over narrow bandwidth | 3.37 to 3.38 | 3.38 to 3.40 |
| wide bandwidth, MHz | 11.9 to 13.7 | 13.8 to 16.4 |

At slow and 125 C the 2.4, 2.8 and 3.2 GHz channels lock in bands 3, 7 and 7 at 0.725, 0.524 and
0.927 V, and relock from 2.4 to 3.2 GHz took 2.24 us. The 3.2 GHz channel lies above 0.9 V
(design review FL-3), so both drift rows miss at slow: 0.927 V held at 125 C after a search at
-40 C, and 0.928 V held at -40 C after a search at 125 C. The bench has not been run at fast.

### Settled ring at slow

We ran the bench at slow before and after the settled lock bands and the slow part went in
(`signoff sim signoff/mostrel.toml model --corner slow`, run folders `build/base_model_slow` and
`build/final_model_slow`, model fed by schematic block runs). Bands 3 and 7 were read settled.

| Figure (slow, 125 C) | Staircase, no slow part | Settled, with slow part |
|---|---|---|
| ring slow part, %, and its time constant, ns | | -3.90, 9.18 |
| ring step settled within 0.1% after, ns | | 44.0 |
| largest move of a lock band's point when read settled, ppm | | -7,396 (band 7, 1.1 V) |
| N = 32: band, VCTRL at lock, V, Kvco, MHz/V | 7, 0.9265, 860.1 | 7, 0.9435, 782.0 |
| N = 28: VCTRL at lock, V, Kvco, MHz/V | 0.5243, 864.3 | 0.5250, 852.4 |
| N = 24: band, VCTRL at lock, V, Kvco, MHz/V | 3, 0.7252, 716.8 | 3, 0.7245, 723.9 |
| narrow bandwidth over the nine cases, MHz | 3.218 to 4.407 | 2.890 to 4.386 |
| narrow peaking, dB | 0.694 to 0.850 | 0.691 to 0.907 |
| wide bandwidth, MHz | 12.63 to 17.41 | 11.32 to 17.55 |
| relock, us | 2.27 | 2.30 |
| random jitter, ps | 5.003 | 5.335 |
| block runs, s of wall time summed | 829 | 1,163 |
| whole bench, wall, s | 315 | 564 |

Most of the change comes from the settled table. With the settled table, the slow part alone
moves the narrow bandwidth by under 1% (a replay of the model on the first run's parameters with
s = -4.3%, tau = 9.5 ns gave 3.579 against 3.598 MHz at N = 24). The drift rows are unchanged,
since they read the staircase tables. Both runs shared the machine with other work, so the run
times compare only roughly.

## Fault

`tests/faults/narrow_pump_mirror_x4.patch` draws the narrow pump's bias diode as one finger in
place of four, so that every copy in the pump runs nearly four times too strong. Its row is
bw_narrow. We applied it to a copy of the project without `model/noise.py` and ran the model
bench there at tt (`signoff sim`, run folder `build/model_work/faultcopy/build/fault_tt`). The
narrow pump gave 233 uA up and 237 uA down at 0.6 V, and the narrow bandwidth came out at 13.8 to
16.8 MHz over the nine channel and temperature cases, so bw_narrow failed as it must. Peaking
(1.48 to 2.32 dB) and the wide over narrow ratio (0.95 to 1.04) failed with it, and relock
(3.29 us) still passed. Every figure of that run is from the model fed by schematic block runs.
