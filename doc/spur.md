# Reference spur bench

The spur bench (`scripts/spur_bench.py`, a command bench) holds the narrow PFD, cp_narrow and the
loop filter in lock, driven as the loop drives them, and turns the ripple on VCTRL into sidebands
with the ring's gain at the same lock point. Its row is ref_spur on spur.spur_dbc.

## Lock points and gain

The bench finds its lock points with `scripts/lockpoints.py`, as the pfdcp bench does (Static
phase error bench, Lock points): every channel (2.4, 2.8 and 3.2 GHz) at -40 and 125 C, each in the
band that the relock search picks from the ring's own tuning at the corner. Kvco at a point is the
slope of that band's tuning curve there, on the same monotone cubic that gives the lock VCTRL. The
window's ends are not run, because the loop never rests there.

The pfdcp bench has moved to short tuning runs and a two-step bracket for each lock point, which
moved the points by about 1 mV at tt. The spur bench keeps the staircase (`find_staircase`, opened
through the same `open_bench`): at the bracket's 0.4682 V in place of 0.4686 V, the point at -40 C
and 2.8 GHz, whose ripple wanders (Design failures, Spur bench), failed the settled check at tt.

## Deck

Each temperature has one deck, which holds its three lock points in turn (alterparam and reset).
The two decks run side by side.

- The netlist is the top level (`spice/mostrel.spice`) less the bandgap, the regulator, the ring,
  cml_buf, cml_div2, cml2cmos and tspc_div678. So the reference dividers (xref2, xref4), the
  feedback divide-by-2 (xfb2), both PFDs, both pumps, lsi, mode_ctl, the bias block and the loop
  filter are all transistors, with the top level's wire loads.
- The wide PFD runs on ref200 and fb200 with its pump disabled by WIDE, as in narrow mode.
- EN of the narrow pump is NARROW from mode_ctl. CLR is high until 5 ns, FORCE_N rises at 10 ns,
  and mode_ctl hands over on its own aligned ref200 edge (near 22 ns).
- VBG is the bandgap's own operating point at the corner and temperature, from a small deck that
  also measures the ring's VCTRL input. The bandgap's 40 HBTs made the operating point fail and
  the transient slow (Design failures, Spur bench).
- The ring's VCTRL input is a capacitor equal to its ac load at 100 MHz, measured on the ring at
  the point's band and VCTRL (0.22 to 0.25 pF at tt). VREG is a 2.5 V source, since it only drives
  the filter's switch gates here, and the ring, divider, buffer and cml2cmos bias outputs each
  see 10 kohm.
- REF_CLK is a 400 MHz pulse with 50 ps edges through 50 ohm. fb200 comes from a tanh-shaped
  200 MHz source through 50 ohm, which stands for the ring and its dividers. Its edges move with
  the charge on the filter (Cz and VCTRL), by half of the phase error each cycle, so the loop
  finds its own static phase error. It starts in ref200's phase, which a sampled copy of ref200
  at the operating point gives.
- VCTRL and Cz are held at the lock point through 1 S until 8 ns. Each point runs 200 ns at a
  20 ps step, and VCTRL is written from 149 ns.

## Measurement

The ripple is read over the last four reference cycles (160 to 200 ns). The drift over the window,
from the means of its first and last cycles, is taken out, and the first five harmonics of
100 MHz are read by a discrete Fourier sum on a uniform grid. Each harmonic k of amplitude Vk
gives sidebands of Kvco Vk / (2 k fref) (narrowband FM). The bench prints the worst sideband over
harmonics and points as spur_dbc, and for the record each point's VCTRL, Kvco, worst sideband and
its harmonic.

The bench fails where a point is not settled, that is where its strongest sideband moved between
the last window and the one a cycle earlier (150 to 190 ns) by as much as would move the worst
sideband of all by 1 dB. The figure is therefore read to about 1 dB. The ripple sits at tens of
uV, where the solver's tolerance on VCTRL and the loop's last tenths of a ps both show. The bench
also fails on a missing or short record, a record that left narrow mode, a VBG outside 0.95 to
1.15 V or a ring load outside 0 to 10 pF.

## Results

Each figure below is from `signoff sim signoff/mostrel.toml spur --corner CORNER -j 1` on the
schematic, with tt and slow run at commit 23f5f4b and fast at commit 98e0041. The two differ only
in the settled check, which passes every point of the tt and slow runs either way. VCTRL is in
volts, Kvco in MHz/V and the worst sideband of each point in dBc. The 100 MHz harmonic is the
strongest at every point.

| Corner | Channel | -40 C band | -40 C VCTRL | -40 C Kvco | -40 C sideband | 125 C band | 125 C VCTRL | 125 C Kvco | 125 C sideband |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 2 | 0.5312 | 848.1 | -80.86 | 2 | 0.5062 | 686.7 | -83.18 |
| tt | 2.8 GHz | 4 | 0.4678 | 959.8 | -80.29 | 4 | 0.4589 | 790.3 | -81.28 |
| tt | 3.2 GHz | 5 | 0.5874 | 982.2 | -80.49 | 5 | 0.6030 | 885.2 | -81.68 |
| slow | 2.4 GHz | 4 | 0.5626 | 821.4 | -76.05 | 4 | 0.5722 | 693.4 | -77.16 |
| slow | 2.8 GHz | 6 | 0.4639 | 889.5 | -75.34 | 6 | 0.4747 | 803.6 | -75.28 |
| slow | 3.2 GHz | 7 | 0.6634 | 968.3 | -75.02 | 7 | 0.6352 | 1038.3 | -74.65 |
| fast | 2.4 GHz | 0 | 0.5009 | 788.8 | -87.66 | 0 | 0.4264 | 611.3 | -88.66 |
| fast | 2.8 GHz | 1 | 0.6869 | 868.2 | -88.99 | 1 | 0.6834 | 699.6 | -89.74 |
| fast | 3.2 GHz | 3 | 0.5249 | 1058.6 | -85.51 | 3 | 0.5168 | 856.1 | -88.20 |

| Corner | spur_dbc | VBG at -40 and 125 C, V | Ring VCTRL load, fF | bench_cpu_s | bench_wall_s |
|---|---|---|---|---|---|
| tt | -80.29 | 1.0427, 1.0436 | 220 to 252 | 973 | 570 |
| slow | -74.65 | 1.0462, 1.0502 | 231 to 250 | 1077 | 720 |
| fast | -85.51 | 1.0408, 1.0397 | 213 to 236 | 982 | 504 |

ref_spur is met at every corner with 39 dB or more to spare. The ripple on VCTRL is a spike of
a few mV at each comparison, spread over many harmonics at about 20 uV each, so the 100 MHz
harmonic, which the FM conversion divides least, sets the figure.

Step. In hand runs at tt and 27 C with the first deck (bandgap in place, fb200 on Cz alone, VCTRL
0.6 V, 0.33 pF ring load), the 100 MHz ripple over the last two cycles read 26.72 uV at a 10 ps
step and 25.14 uV at 20 ps, 0.5 dB apart.

What the bench leaves out:
- The ring is a capacitor at VCTRL. Its running oscillation, its supply and its own coupling onto
  VCTRL are not in the deck, and neither is the regulator.
- fb200 is not phase-modulated by the ripple, as the ring would do. Over one reference cycle
  that is a second-order effect on the pump's timing.
- No mismatch samples are run, since the row sets none.

## CPU time

A run takes 973 to 1077 CPU seconds at a corner (bench_cpu_s). Each of the two spur decks took
about 6.5 CPU minutes in the first run at tt (read from ps), so about 130 s for each point of
200 ns at a 20 ps step. The ring decks that find the lock points and the two small load decks
take the rest. Over CI's three corners the bench adds about 50 CPU minutes, and a run took 8 to
12 minutes of wall time on a loaded machine (504 to 720 s by bench_wall_s).
