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
way (Design failures), how the closed loop is run (Loop bench notes), how the static phase
error is read at every lock point (Static phase error bench), how the reference spur is read at
lock (Reference spur bench), the time steps at which the rating rows are read (Device ratings),
every row's figures (Results) and where CI's time goes (CI time).

## Results

Every figure in this table comes from one clean-clone CI run, `bash .ci/run` on commit d21f5c3
(8 cores, empty HOME, CI=true), which ended SIGNOFF OPEN with every failing item listed in
signoff/pending. Each cell is the worst value over that corner's runs (both ends
of the junction range, mismatch samples, VREG points). From says whether the figure comes from
the schematic, from the settling run's schematic with its fitted ring and dividers, from the
sampled loop model fed by schematic block runs at that corner, or from the RTL. No figure here
comes from an extracted layout: the drawn ring's rows are judged by signoff/ring.toml (Ring
layout). The loop rows come from the loop bench's two runs in place of a full transistor lock: a
settling run with the ring and dividers up to fb200 as one behavioural stand-in fitted at the
corner, which holds its lock for 1 us and reports the worst ten cycles of the hold, and a
ten-cycle run with every block in transistors (Loop bench notes). The ring rows run at both ends
of the junction range at every corner. Random jitter is an estimate. Every row of that run is
in doc/results.md.

| Row | Limit | Unit | tt | slow | fast | From | Open |
|---|---|---|---|---|---|---|---|
| ring_cover_low | at most 2.4 | GHz | 1.92 | 1.603 | 2.343 | schematic |  |
| ring_cover_high | at least 3.2 | GHz | 4.288 | 3.566 | 5.225 | schematic |  |
| ring_band_overlap | at least 30 | % | 42.58 | 42.44 | 42.87 | schematic |  |
| ring_kvco_f_min | at least 0.2175 | 1/V | 0.2327 | 0.2303 | 0.2289 | schematic |  |
| ring_kvco_f_max | at most 0.377 | 1/V | 0.349 | 0.3399 | 0.3738 | schematic |  |
| ring_pushing | at most 150 | MHz/V | 81.26 | 144.7 | 58.88 | schematic |  |
| relock | at most 10 | us | 3.16 | 1.83 | 3.1 | model |  |
| bw_narrow | 2.5 to 5.5 | MHz | 5.221 | 4.713 | 3.097 | model |  |
| peaking_narrow | at most 1.5 | dB | 0.8477 | 0.7491 | 1.188 | model |  |
| bw_wide | at most 20 | MHz | 16.29 | 16.44 | 15.12 | model |  |
| rj | at most 8 | ps |  | 2.176 |  | model |  |
| static_phase_error | at most 60 | ps | 25.3 |  |  | schematic |  |
| static_phase_error_corners | at most 60 | ps | 9.63 | 13.05 | 16.78 | schematic |  |
| static_phase_error_window_low | at most 60 | ps | 14.53 |  |  | schematic |  |
| pfd_reset_pulse | 150 to 300 | ps | 213.4 | 284.5 | 165.6 | schematic |  |
| lsi_delay_0ps | 0.3 to 0.6 | us | 0.4356 | 0.5213 | 0.35 | schematic |  |
| handover_first_up | at most 0.5 | ns | 0.2861 | 0.3803 | 0.2105 | schematic |  |
| lsi_lv_rating | at most 1.32 | V | 1.259 | 1.199 | 1.318 | schematic |  |
| handover_lv_rating | at most 1.32 | V | 1.267 | 1.207 | 1.325 | schematic | listed |
| tspc_lv_rating | at most 1.32 | V | 1.518 | 1.445 | 1.576 | schematic | listed |
| c2c_lv_rating | at most 1.32 | V | 1.239 | 1.181 | 1.299 | schematic |  |
| chain_lv_rating | at most 1.32 | V | 1.538 | 1.538 | 1.567 | schematic | listed |
| loop_lv_rating | at most 1.32 | V | 1.491 | 1.403 | 1.565 | schematic | listed |
| cpn_mismatch | at most 5 | % | 0.973 | 0.7823 | 2.028 | schematic |  |
| ldo_vreg_full_load | 2.45 to 2.55 | V | 2.501 | 2.513 | 2.494 | schematic |  |
| ldo_psrr | at least 14 | dB | 30.04 | 23.47 | 27.9 | schematic |  |
| ldo_band_dip | at most 25 | mV | 12.59 | 13.78 | 12.02 | schematic |  |
| ldo_band_recovery | at most 60 | ns | 132.4 | 195.2 | 89.72 | schematic | listed |
| bandgap_vbg | 1.023 to 1.065 | V | 1.044 | 1.05 | 1.041 | schematic |  |
| power | at most 70 | mW | 49.87 |  |  | schematic |  |
| lock_phase | at most 10 | deg | 0.7952 | 0.4575 | 0.9418 | settling run, fitted ring and dividers |  |
| lock_freq | at most 100 | ppm | 58.23 | 65.26 | 72.59 | settling run, fitted ring and dividers |  |
| loop_handover | 0.2 to 1 | us | 0.4999 | 0.6001 | 0.4698 | settling run, fitted ring and dividers |  |
| loop_transistor_phase | at most 10 | deg | 7.21 | 7.275 | 7.209 | schematic |  |
| model_match | at most 20 | % | 6.58 | 7.74 | 12.72 | model |  |
| logic_failures | at most 0 | cases | 0 |  |  | RTL |  |
| reset_unknowns | at most 0 | outputs | 0 |  |  | RTL |  |
| ring_half_window | at least 5.1 | % | 7.663 | 7.486 | 7.634 | schematic |  |
| ring_hbt_vce_max | at most 1.5 | V | 1.359 | 1.366 | 1.405 | schematic |  |
| ring_step_settle | at most 100 | ns | 7.5 | 41 | 39.5 | schematic |  |
| ref_spur | at most -35 | dBc | -78.51 | -73.06 | -81.81 | schematic |  |
| loop_static_phase_error | at most 60 | ps | 8.96 | 9.11 | 3.94 | settling run, fitted ring and dividers |  |
| loop_pull_in_error | at most 2.5 | ns | 0.984 | 0.98 | 1.34 | settling run, fitted ring and dividers |  |

Temperatures are the corners' own (tt 27 C, slow 125 C, fast -40 C) unless a row runs both ends
of the junction range. The full transistor lock at tt is outside CI (`make loop-full`). Its last
run, on the netlists of commit a9c3c29 (first-pass ring), handed over 0.505 us after the release
and locked within 0.75 degrees and 70.7 ppm with 49.4 mW (Loop bench notes,
doc/lock_transient_full_tt.png).

The open rows, with their reasons, are in signoff/pending. Still open are the lv rating of
tspc_div678's dynamic nodes (tspc, chain and the loop), the handover bench's rating at its 5 ps
step, the regulator's recovery after a band step, the drift margin of two channels' tuning
windows, and the pfdcp bench's time step. The drawn ring follows the second-pass schematic and
meets DRC, LVS and its extracted rows (Ring layout), but the loop does not run on its extraction
yet. The logic's flow, the ldo_ring bench and the datasheet are not built yet.

## Set-up and use

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Python 3 with
venv (the Makefile installs numpy, scipy, matplotlib, pytest, cocotb and gdstk into .venv), a
Python with KLayout's module named by $PYTHON_EXE (the ring's layout script draws the kit's PCells
through it), and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine these two commands do all the set-up:

```
make          # main job: the closed loop at tt, 20 to 25 minutes, and build/lock_transient_tt.png
make check    # the test command: unit tests, signoff run on each configuration, the open list
```

The main job shows each run of the loop bench as it starts and ends, with its CPU time. CI runs
`bash .ci/run`, which calls `make check` and prints its wall and CPU time with a table of CPU by
bench. The clean-clone run of commit d21f5c3 took 77.2 minutes and 579.8 CPU minutes on 8 cores,
over the hour that CI is held to (CI time).

`make layout` draws the ring from layout/ring.py into build/layout/, and `make check` does so
before it runs the configurations. `make tables` regenerates the kit tables and `make plots` the
ring's tuning curves. `make logic`
runs the logic's bench alone. `make loop-full` runs the whole loop in transistors at tt through
the handover, which takes hours and stays outside CI. model/tt_params.toml, slow_params.toml and
fast_params.toml, the parameter sets that the logic bench uses, are written by the model bench at
each corner (`make model-params`). The plots
in doc/ change only when the notes move to a new run.
