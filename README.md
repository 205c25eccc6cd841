# Mostrel

Mostrel is a 2.4 to 3.2 GHz clock PLL with its own low-dropout regulator, on IHP SG13G2, for the
PHY of a wide stacked-memory interface. A three-stage differential HBT ring runs from a regulated
2.5 V rail and is tuned by a voltage-controlled tail and an eight-band tail bank. The loop uses
dual-loop adaptive bandwidth: a wide loop at 200 MHz pulls the ring in, and a lock-status
indicator then hands the loop once to a narrow loop at 100 MHz, which sets the jitter and the
spur. A band search in logic picks the band before each lock.

```
 REF_CLK 400M --[div2]-- ref200 --> PFD wide --> CP wide --+--> lsi --> mode_ctl
                  |                                        |              | NARROW, WIDE, FBRST
                  +--[div2]-- ref100 --> PFD narrow --> CP narrow --+      v
                                             ^                      +--> loop filter (Rz, Rs switch, Cz, Cp, preset)
                                  fb100 [div2, aligned]                     | VCTRL
                                             ^                              v
                       fb200 <-- [div 6/7/8] <-- [CML to CMOS] <-- [CML div2] <-- ring (8 bands) --> [CML buffer] --> CLK_OUT
 VDD33 --> bandgap --> bias (currents, VMID)      VDD33 --> ldo --> VREG 2.5 V (ring, CML), PGOOD_N
```

Every analog block is a hand-written SPICE subcircuit in spice/, one block a file, sized from the
gm/ID and delay tables in tables/. spice/mostrel.spice joins them. The control logic,
mostrel_ctrl, is synthesisable SystemVerilog in rtl/, and the sampled z-domain loop model is the
Python package model/. The notes under doc/ give the pins of every block (Blocks and their pins),
the logic (Control logic), the model (Loop model), the random-jitter estimate (Random-jitter
estimate), the design review's findings and their tests (Design review), the failures met on the
way (Design failures) and how the closed loop is run (Loop bench notes).

## Results

Every figure below is from a schematic run of the named bench (`signoff sim signoff/mostrel.toml
BENCH --corner C`, and for the loop and the filter `signoff run signoff/mostrel.toml` on commit
3de0538), with the kit's models at tt (27 C), slow (ss, 1.14 V, 3.135 V, 125 C) and fast (ff,
1.26 V, 3.465 V, -40 C). The loop's settling run has a behavioural ring and dividers fitted at
each corner, and its transistor run has every block in transistors. The loop rows of this table
come from commit 3de0538, before the regulator's faster first stage and mode_ctl's aligned
overrides. No figure in this table comes from the model or from an extracted layout.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Ring range, GHz (at 27 C, 125 C and -40 C) | 1.90 to 3.95 | 1.59 to 3.25 | 2.27 to 4.76 | ring |
| Band overlap, % of a band | 34.8 | 29.3 | 41.5 | ring |
| Kvco/f over every band, per volt | 0.218 to 0.366 | 0.225 to 0.335 | 0.243 to 0.412 | ring |
| 3.2 GHz channel | band 5, VCTRL 0.57 V | band 7 | band 2 | ring |
| Pushing on VREG, MHz/V | 61 | 39 | 55 | ring |
| Ring edges per fb200 edge at N = 32, top band, VCTRL 1.1 V | 16 | 16 | 16 | chain |
| PFD reset pulse, ps | 213 | 285 | 166 | pfd |
| Indicator delay at 0 ps of error, us | 0.48 | 0.51 | 0.36 | lsi |
| First UP after the handover, ns | 0.22 | 0.29 | 0.17 | handover |
| Pump up/down mismatch, narrow / wide, % | 0.76 / 0.47 | 1.10 / 0.43 | 1.40 / 1.60 | cp |
| Rs switch on-resistance, ohm | 76 | 125 | 50 | loop_filter |
| VCTRL kick at the handover, mV | 1.80 | 2.02 | 1.69 | loop_filter |
| Static phase error, ps (no mismatch) | 18.2 | 20.9 | 9.4 | pfdcp |
| VREG at 20 mA, V | 2.501 | 2.514 | 2.494 | ldo |
| Regulator PSRR at 20 MHz, dB (first stage before FL-9) | 23.7 | 23.7 | 21.1 | ldo |
| VBG, V | 1.044 | 1.050 | 1.041 | bandgap |
| Loop, settling run: narrow mode begins after release, us | 0.43 | 0.82 | 0.35 | loop |
| Loop, settling run: phase error over the last ten cycles, deg | 0.35 | 2.56 | 0.34 | loop |
| Loop, settling run: frequency error, ppm | 28.1 | 34.8 | 13.4 | loop |
| Loop, transistor run: ring cycles in every fb100 period | 32 | 32 | 32 | loop |
| Loop, transistor run: opening and worst phase error, deg | 7.25 | 7.90 | 7.24 | loop |
| Loop, transistor run: Cz movement against the error, mV | 3.04 | 2.07 | 2.35 | loop |
| Power in lock (transistor run), mW | 48.4 | 43.7 | 49.8 | loop |

The closed loop runs at every corner as the two runs that the specification allows in place of
a full transistor lock (Loop bench notes). The settling run hands over to narrow mode by itself
and locks at every corner, and the ten transistor cycles count 32 ring cycles every fb100 period
and correct with the right sign. The lock plot is doc/lock_transient_tt.png. The whole loop in
transistors at tt (`make loop-full`, outside CI, on the netlist of commit a9c3c29) also handed
over by itself, 0.505 us after the release, and locked within 0.75 degrees and 70.7 ppm with
49.4 mW (doc/lock_transient_full_tt.png).

Later runs of single benches on the present netlists (`signoff sim signoff/mostrel.toml BENCH
--corner C`, schematic, and for the model the model fed by schematic block runs) gave the
figures below. Loop model, Random-jitter estimate, Control logic and Loop bench notes give more.

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Regulator PSRR at 20 MHz, dB | 30.0 | 23.5 | 27.9 | ldo |
| VREG dip on a band step, mV (within 1%, so no recovery time) | 13.4 | 16.2 | 11.8 | ldo_step |
| First UP after FORCE_N or a falling FORCE_W, ns | 0.22 | 0.29 | 0.17 | handover |
| Narrow bandwidth over N and both temperature ends, MHz (model) | 3.54 to 4.68 | 3.24 to 4.44 | 3.56 to 4.78 | model |
| Wide bandwidth, MHz (model) | 13.5 to 18.1 | 12.6 to 17.4 | 13.5 to 18.5 | model |
| Relock 2.4 to 3.2 GHz, us (model) | 3.47 | 2.27 | 1.49 | model |
| Random jitter, 10 kHz to 40 MHz, ps rms (estimate) | | 4.99 | | model |
| Logic bench, RTL against the model's plant | 20 cases, 0 failures, 0 unknown outputs after reset | | | logic |
| Loop, transistor run: VCTRL held until the ring runs at 3.2 GHz, V | 0.584 | 0.942 | 0.608 | loop |
| Loop, transistor run: opening and worst phase error, deg | 7.40 | 7.55 | 7.35 | loop |
| Loop, settling run: phase error over the last ten cycles, deg, and frequency error, ppm | 0.71, 42.6 | 2.58, 38.1 | 0.74, 74.5 | loop |
| Loop, settling run: narrow mode begins after release, us | 0.50 | 0.82 | | loop |
| Model against the runs, worse of the two, % of the step | 7.7 | 38.3 | 18.9 | loop |
| Power in lock (transistor run), mW | 49.5 | 48.0 | | loop |

The model figures and the logic bench's come from those benches inside `bash .ci/run` on a clean
clone of commit 8fe4f76, read from their run folders before that run had finished. The last six
rows come from the loop bench with the transistor run's VCTRL hold and the settling run's
reference step: at tt and fast inside `bash .ci/run` on a clean clone of commit 0bbf9aa, read
from the run folders (the narrow start at tt from `signoff sim` at tt on the same scripts; the
blank cells were not read before the run was stopped), and at slow
from `signoff sim signoff/mostrel.toml loop --corner slow` on the same scripts with a 60-cycle
step, because in that CI run the bench at slow did not finish within its 50 minutes. At slow
the model corrects the settling run's step about half as fast as the run does, while it matches
the ten transistor cycles within 3.1% (signoff/pending).

Rows still missed are listed in signoff/pending: the lv rating of the TSPC dividers' dynamic
nodes (also in the loop), band overlap at slow (24% at -40 C), Kvco/f at fast (0.41 per volt),
cml_div2's follower Vce (up to 1.84 V), the 3.2 GHz channel above 0.9 V at slow (the model's
drift rows) and the model's match at slow. The logic's flow, the
drawn ring and the datasheet are not built yet.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Python 3 with
venv (the Makefile installs numpy, scipy, matplotlib, pytest and cocotb into .venv), and
`signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine these two commands do all the set-up:

```
make          # main job: the closed loop at tt, and its lock-transient plot
make check    # the test command: unit tests, signoff run on each configuration, the open list
```

`make tables` regenerates the kit tables and `make plots` the ring's tuning curves. `make logic`
runs the logic's bench alone. `make loop-full` runs the whole loop in transistors at tt through
the handover, which takes hours and stays outside CI. model/tt_params.toml, the parameter set
that the logic bench uses, is written by the model bench at tt (`make model-params`). CI runs `bash .ci/run`, which calls `make check`.
