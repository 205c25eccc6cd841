# Ring layout

The ring of spice/ring.spice is drawn by layout/ring.py, with its three stages, their
thermometer tail banks and band switches, the cascode-base bias with its gate filter, and the
VCTRL shift line. The script places the kit's npn13G2 cell from sg13g2_pr.gds and the kit's
PCells for rppd, cap_cmim, sg13_lv_nmos, sg13_hv_nmos, sg13_hv_pmos, ptap1 and ntap1, wires
them, and writes build/layout/ring.gds. The PCells come from KLayout's Python module
($PYTHON_EXE) through layout/pcells.py, so the drawn rppd carry EXTBlock and every device is one
the kit's decks know. `make layout` draws it, and `make check` does so before every
`signoff run`. No GDS is committed.

The script reads spice/ring.spice each time it runs. Every device's model, nets and sizes (w,
l, ng, Nx, and the rppd and cap_cmim sizes) come from its instance line, so a new size or a
rewired switch string is drawn without an edit to the script. Only the placement and routing
are written by hand: which row each instance takes, its order in the row, and the edge that
each terminal leaves from. The tail units are found by their names (xqc, xrf, xmv, xrd, xmw,
xrg and xms, then the stage and unit digits). Each unit's switches have their terminals put on
the row's edges by following the series strings down from the unit's switched ground, so every
net between two switches stays on one edge. An instance that has no place stops the script
with its name, and so does a device the script can't draw (an NMOS with its body off VSS, a
bent rppd).

![Ring layout](ring_layout.png)

## Floorplan

The block is 627.5 um by 189.0 um. Rows run from the top down:

- loads: the delay capacitors, load resistors and soft clamps of each stage;
- pairs: the latch and input pairs, p half and n half mirrored about the stage's centre, and
  the bias mirror's hv PMOS (xpdiode, xpcopy);
- bank: each stage's eight cascodes with its latch tail in the middle, and the bias npn
  (xqref, xqcopy, xqstack);
- degeneration: each unit's fixed share, lifted share (xmv, xrd) and direct share (xmw, xrg),
  with a substrate tie after every unit, then the latch-tail rppd; in the bias column xrstack
  and the VCTRL shift line (xpsrc, xmnf, xrsink, xmpf);
- switches: each unit's band switches, with a substrate tie between units and one more between
  the last unit's second and third switches, and in the bias column the 158 um xrgate, laid on
  its side;
- store: the stack capacitor and the two halves of the gate filter's capacitor.

The bias devices take the left column and the three stages the next three, all alike. The
stages' loads and pairs rows are drawn side by side in the middle of the block, over their wider
tail banks, so the output wires stay short. The degeneration row is as tall as the longest rppd
(xrd02, 48.4 um). The hv PMOS keep 3 um from their neighbours, because xmpf's well is tied to
vup and the others' to VREG.

LU.b asks every part of an NMOS's N+ Activ to lie within 20 um of a substrate tie. The rows
written in the script end each unit with a tie, and as the script lays a row out it adds a tie
before any device after which a tie would come too late, keeping 19 um from a tie to each end
of every NMOS, pin pads included. In the switch row this adds one tie a stage, between xms071
and xms070 (and their like in the other stages): the last unit's three switches are 14 um wide
each, and without it the middle of the second would lie more than 20 um from the ties at either
end of the unit. A device too wide to be tied from both sides stops the script with its name.
tests/test_ring_layout.py holds the rule to rows with known answers.

Every terminal is brought to the top or bottom edge of its row. Between two rows lies a channel
of horizontal Metal3 tracks, one a net, packed by the left-edge rule. Pins of the row below
reach their track on Metal2, pins of the row above on Metal4, so the stubs never meet. Nets that
reach more than one channel (VSS, VREG, stack, mirror and pgate) join on Metal4 trunks at the
block's left side, and VSS at its right side too. The cap_cmim top plates leave on TopMetal1 and
their bottom plates on Metal5.

The outputs run only in the channel under the loads row, 1 um apart. VCTRL, vshift, vup and the
band lines run only in the channel between the degeneration and switch rows, with the switched
grounds, and VCTRL keeps 2 um from its neighbours.

Every net is labelled on each of its Metal3 tracks, with the schematic's name, so the ports are
labelled on metal and benches can probe the inner nets of the drawn ring.

## Checks

LVS reads spice/ring.spice without its estimated wire loads (the C elements), which the
extraction replaces. `make layout` writes that copy to build/layout/ring.spice. The schematic
and the layout are drawn from one file, so LVS catches the script's wiring, not a netlist that
has moved on.

The drawn-ring configuration, signoff/ring.toml, has one bench. The analog kind holds every
cell of a bench to its own layout, and cml_div2 and cml_buf are not drawn yet, so the bench
loads the extracted ring with one capacitor a side in place of both cells' inputs. It runs the
eight bands at VCTRL 0.3 and 0.9 V, and layout/ring_bench_post.py takes the covered range
and the band overlap from these points with the functions of scripts/ring_post.py. Each run
starts from the still operating point and is read from 2.5 ns to its end, 7 ns in band 0 and
0.25 ns earlier for each band up, which leaves every record at slow and -40 C at least the 6.6
periods of band 0. The locked
rows ask for both ends of the junction range at each of the three corners, so the bench runs six
times.

The stand-in is 44 fF a side. It was set on the first-pass ring, whose schematic it held within
1.1% of the ring loaded by cml_div2 and cml_buf in bands 0, 3 and 7. That trial
has not been rerun on the second-pass ring.

The configuration's fault, ring_tail_via_missing, leaves out the Via3 that joins the second
stage's pair emitters to their tail track, and redraws the layout with `make layout`. LVS
catches it: the pair's emitters form nets of their own.

## Results

`signoff run signoff/ring.toml -j 6` on commit e7f34e6 ended SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | clean |
| lvs | 247 devices and 136 nets match |
| pex | done, 1357 capacitors |
| spec | ring_cover_low, ring_cover_high and ring_band_overlap met at every corner and temperature |
| faults | ring_tail_via_missing caught by lvs |

Extracted layout, stand-in loads (the spec check of that run):

| Row | Limit | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|---|
| ring_cover_low, GHz | at most 2.4 | 1.735 | 1.765 | 1.466 | 1.487 | 2.092 | 2.123 |
| ring_cover_high, GHz | at least 3.2 | 3.963 | 4.004 | 3.327 | 3.301 | 4.774 | 4.863 |
| ring_band_overlap, % | at least 30 | 47.10 | 42.71 | 45.32 | 42.53 | 48.56 | 43.04 |

The schematic with its wire estimates, loaded by cml_div2 and cml_buf, covered 1.869 to 4.293
GHz at tt and -40 C and 1.924 to 4.376 GHz at tt and 125 C, with 46.84% and 42.49% of overlap
(`signoff sim signoff/mostrel.toml ring --corner tt`, on the commit that widened xrls0 to
xrls2). The extracted ring's range ends sit 7.2 to 8.5% lower. Part of that is the drawn
wiring, and part may be the stand-in, which was not set on this ring.

Tuning of the extracted ring at tt, from the same run, in GHz:

| Band | -40 C, 0.3 V | -40 C, 0.9 V | 125 C, 0.3 V | 125 C, 0.9 V |
|---|---|---|---|---|
| 0 | 1.735 | 2.093 | 1.765 | 2.057 |
| 1 | 1.898 | 2.299 | 1.919 | 2.249 |
| 2 | 2.087 | 2.535 | 2.098 | 2.471 |
| 3 | 2.288 | 2.759 | 2.285 | 2.682 |
| 4 | 2.497 | 2.997 | 2.484 | 2.911 |
| 5 | 2.748 | 3.272 | 2.729 | 3.219 |
| 6 | 3.025 | 3.582 | 3.009 | 3.614 |
| 7 | 3.280 | 3.963 | 3.308 | 4.004 |

The wiring capacitance that the extraction adds, against the schematic's estimates
(`signoff extract signoff/ring.toml` on the GDS of commit e7f34e6):

| Net | Extracted, fF | Schematic estimate, fF |
|---|---|---|
| out1p, out1n | 25.9, 28.7 | 10 each |
| out2p, out2n | 31.8, 32.4 | 10 each |
| OUTP, OUTN | 35.4, 35.0 | 10 each |
| tail0 to tail2 | 27.7 to 34.1 | 8 each |
| latch0 to latch2 | 10.4 to 28.8 | 3 each |
| stack | 236.6 | 20 |
| VCTRL | 107.4 | 15 |
| vshift | 202.6 | 30 |
| vup | 28.2 | 3 |
| pgate | 118.4 | 5 |
| mirror | 53.3 | 3 |

Of this, 6.9 to 10.3 fF lies between each output and its complement. The extraction finds no
capacitance between any output and VCTRL, vshift or a band line. VCTRL couples to B1 by 8.9 fF,
to B2 by 1.8 fF and to vshift by 12.7 fF, along the shared channel.

## Run time

| Step | Time |
|---|---|
| `make layout` (PCells and GDS) | 1.2 s of CPU |
| drc | 10 s |
| lvs | 3 s |
| pex, or `signoff extract` | 3 s |
| one bench run of the extracted ring | 12 to 13 min of CPU |
| spec check, six bench runs with `-j 6` | 633 s of wall time |
| whole `signoff run signoff/ring.toml -j 1`, with the 0.6 V points | 79.8 min of CPU (80.4 min of wall time) |

The drc, lvs, pex and spec times are those that `signoff run signoff/ring.toml -j 6` printed on
commit e7f34e6; the layout and single-run CPU times and the whole serial run (commit 2a3928a)
come from earlier runs of this block. The extracted second-pass ring holds every MOS finger as
a device of its own, so one bench run takes about five times the 155 s of the first-pass ring.
The three rows read only each band's lowest and highest frequency, at VCTRL 0.3 and 0.9 V, so
the bench runs those points only; the serial run above still ran the 0.6 V points too, a third
more runs. The machine carried other simulations during the serial run.
