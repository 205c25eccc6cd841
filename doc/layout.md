# Ring layout

The ring of spice/ring.spice, with its tail banks, tail resistors and bias stack, is drawn by
layout/ring.py. The script places the kit's npn13G2 cell from sg13g2_pr.gds and the kit's PCells
for rppd, cap_cmim, sg13_lv_nmos, sg13_hv_pmos, ptap1 and ntap1, wires them, and writes
build/layout/ring.gds. The PCells come from KLayout's Python module ($PYTHON_EXE) through
layout/pcells.py, so the drawn rppd carry EXTBlock and every device is one the kit's decks know.
`make layout` draws it, and `make check` does so before every `signoff run`. No GDS is committed.

![Ring layout](ring_layout.png)

## Floorplan

The block is 440.6 um by 132.2 um. Rows run from the top down:

- loads: the delay capacitors, load resistors and soft clamps of each stage;
- pairs: the latch and input pairs, p half and n half mirrored about the stage's centre;
- bank: each stage's cascodes and latch tail, and the bias diodes and mirror;
- degeneration: the fixed-share and degeneration rppd and the VCTRL devices;
- switches: the band switches and the substrate ties;
- store: the bias stack's 40 um capacitor.

The bias devices take the left column and the three stages the next three, all alike. The
stages' loads and pairs rows are drawn side by side in the middle of the block, over their wider
tail banks, so the output wires stay short. The latch tails sit outside the band bank, as in the
schematic.

Every terminal is brought to the top or bottom edge of its row. Between two rows lies a channel
of horizontal Metal3 tracks, one a net, packed by the left-edge rule. Pins of the row below
reach their track on Metal2, pins of the row above on Metal4, so the stubs never meet. VREG, VSS
and the stack line reach more than one channel, and join on Metal4 trunks at the block's sides.
The cap_cmim top plates leave on TopMetal1 and their bottom plates on Metal5.

The outputs run only in the channel under the loads row, 1 um apart. VCTRL and the band lines run
only in the channel between the degeneration and switch rows, three rows away, and VCTRL keeps
2 um from its neighbours. The extraction finds no capacitance between any output and VCTRL or a
band line.

Every net is labelled on each of its Metal3 tracks, with the schematic's name, so the ports are
labelled on metal and benches can probe the inner nets of the drawn ring.

The sizes are constants at the top of the script, and the devices are placed from one table a
stage and one for the bias. A new band weight or device width needs an edit there only.

## Checks

LVS reads spice/ring.spice without its estimated wire loads (the C elements), which the
extraction replaces. `make layout` writes that copy to build/layout/ring.spice.

The drawn-ring configuration, signoff/ring.toml, has one bench. The analog kind holds every
cell of a bench to its own layout, and cml_div2 and cml_buf are not drawn yet, so the bench
loads the extracted ring with one capacitor a side in place of both cells' inputs. It runs the
eight bands at VCTRL 0.3, 0.6 and 0.9 V, and layout/ring_bench_post.py takes the covered range
and the band overlap from these points with the functions of scripts/ring_post.py. The locked
rows ask for both ends of the junction range at each of the three corners, so the bench runs six
times.

The stand-in is 44 fF a side. A trial deck ran the schematic ring twice side by side, once
loaded by cml_div2 and cml_buf as in the ring bench and once by the stand-in, in bands 0, 3 and 7
at VCTRL 0.3 and 0.9 V. At slow, band 0 at 0.3 V was too slow for the trial's eight
crossings.

| Corner | Stand-in against the real loads |
|---|---|
| tt, 27 C, 45 fF | -0.5 to +0.2% |
| slow, 125 C, 44 fF | +0.2 to +0.8% |
| fast, -40 C, 44 fF | -1.1 to -0.4% |

## Results

`signoff run signoff/ring.toml -j 2` on commit 9f4cb36 ended SIGNOFF OPEN, with the failing items
listed in signoff/pending. Its spec figures equal those of the run on 7888f32, whose GDS has the
same shapes.

| Check | Result |
|---|---|
| drc | clean |
| lvs | 9 rppd differ in size, all else matches (below) |
| pex | done, 620 capacitors |
| spec | ring_cover_low met, ring_cover_high and ring_band_overlap missed |

The schematic's xrls0 to xrls2 (0.425 um wide) and xrf01, xrd01 and their copies in the other
stages (0.47 um) are narrower than the kit's 0.5 um rppd (Rppd.a), and the PCell draws a broken
device at such a width. The layout draws them 0.5 um wide with the same squares (l of 2.59, 7.77
and 6.38 um). With those three sizes put in a copy of the schematic, LVS matches every device
and port. All figures below come from that copy's extraction, which is the netlist that the
spec check also simulated.

Extracted layout, stand-in loads (the spec check of that run):

| Row | Limit | tt -40 C | tt 125 C | slow -40 C | slow 125 C | fast -40 C | fast 125 C |
|---|---|---|---|---|---|---|---|
| ring_cover_low, GHz | at most 2.4 | 1.769 | 1.775 | 1.508 | 1.498 | 2.116 | 2.134 |
| ring_cover_high, GHz | at least 3.2 | 3.710 | 3.722 | 3.106 | 3.076 | 4.482 | 4.511 |
| ring_band_overlap, % | at least 30 | 34.51 | 32.23 | 24.66 | 29.70 | 42.14 | 34.53 |

The overlap at slow and -40 C is short at the band 1 to 2 step, as on the schematic (24.13% in
the project's results), so it is not the layout's doing. The top of the range at slow and 125 C
falls to 3.076 GHz, against 3.243 GHz at slow in the project's results (schematic, real loads),
because the drawn wiring is heavier than the schematic's estimates.

Tuning at tt and 27 C, from `signoff sim ... ring --corner tt --at temp=27`, with the stand-in
loads in both. The schematic is spice/ring.spice with its wire estimates.

| Band | 0.3 V sch | 0.3 V ext | 0.6 V sch | 0.6 V ext | 0.9 V sch | 0.9 V ext | Change |
|---|---|---|---|---|---|---|---|
| 0 | 1.902 | 1.781 | 2.090 | 1.962 | 2.316 | 2.182 | -6.3 to -5.8% |
| 1 | 2.136 | 2.007 | 2.344 | 2.209 | 2.591 | 2.451 | -6.1 to -5.4% |
| 2 | 2.433 | 2.294 | 2.659 | 2.515 | 2.921 | 2.774 | -5.7 to -5.0% |
| 3 | 2.599 | 2.456 | 2.832 | 2.685 | 3.099 | 2.949 | -5.5 to -4.8% |
| 4 | 2.879 | 2.730 | 3.119 | 2.967 | 3.396 | 3.239 | -5.2 to -4.6% |
| 5 | 2.997 | 2.846 | 3.239 | 3.085 | 3.540 | 3.373 | -5.0 to -4.7% |
| 6 | 3.157 | 3.002 | 3.406 | 3.244 | 3.772 | 3.586 | -4.9% |
| 7 | 3.251 | 3.094 | 3.517 | 3.348 | 3.930 | 3.732 | -5.0 to -4.8% |

Frequencies are in GHz. The wiring capacitance that the extraction adds, against the
schematic's estimates:

| Net | Extracted, fF | Schematic estimate, fF |
|---|---|---|
| out1p, out1n | 24.9, 27.7 | 10 each |
| out2p, out2n | 30.8, 31.4 | 10 each |
| OUTP, OUTN | 34.4, 34.0 | 10 each |
| tail0 to tail2 | 28.1 to 34.3 | 5 each |
| latch0 to latch2 | 10.8 to 27.9 | 3 each |
| stack | 206.8 | 20 |
| VCTRL | 60.9 | 15 |

Of this, 6.5 to 9.9 fF lies between each output and its complement. The ring needs at least 4%
more speed before the drawn ring can meet ring_cover_high at slow, for example from smaller
delay capacitors.

## Run time

| Step | CPU time |
|---|---|
| drc (`signoff run signoff/ring.toml --only drc`) | 18 s |
| lvs | 2 s |
| pex, or `signoff extract` | 2 s |
| `make layout` (PCells and GDS) | 2 s |
| one bench run, tt and 27 C, extracted | 155 s |
| whole `signoff run signoff/ring.toml -j 2` | 17.5 and 18.2 min in two runs (10.9 and 10.8 min of wall time) |

The machine carried other simulations during these runs.
