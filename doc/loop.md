# Loop bench notes

The loop bench (`scripts/loop_bench.py`, bench `loop`) runs the whole transistor PLL through
spice/mostrel.spice at N = 32, from the preset band for 3.2 GHz, with VCTRL preset to VMID and
the divide-by-6/7/8 held in reset at the start. It keeps ngspice open in pipe mode, so the run can
stop, be measured and resume:

1. Each group of blocks (supply, oscillator, dividers, pumps and filter, PFDs, indicator,
   mode_ctl) gets its own operating point, with sources standing in for the nets that other groups
   drive. The whole netlist's operating point does not converge from scratch, so the main run's
   operating point starts from these node voltages (.ic). The ring gets a 30 mV kick.
2. The first 45 ns run with the reference held low. The last 30 ns of them are the timing slice
   of the full netlist (slice_steps_per_s).
3. The reference is started so that a ref200 edge leads an fb200 edge by 1 ns, and the wide PFD,
   the indicator and the mode latch are released just before it.
4. From 0.4 us after the release the run is checked every 50 ns, and it ends once narrow mode has
   begun and the last ten reference cycles are within 10 degrees and 100 ppm, or at 3 us.

It prints lock_deg, lock_ppm, power_mw (both supplies over the same ten cycles), lv_vmax_v and
hbt_vce_max_v over the whole run (our own cells' devices; kit standard cells are rated by the kit
and are not opened), narrow_start_us, wide_error_ns, run_us and cpu_s. The maximum time step is
10 ps, about 31 steps a cycle at 3.2 GHz. The lock figures are loop figures, set by the phase
detector, so the ring's numerical frequency error is corrected by the loop itself.

## Timing of the full netlist

| Run | Netlist | Steps a second |
|---|---|---|
| 20 ns batch slice at tt, 6 ps step, all blocks in transistors | 4,152 equations, 7.4 ms of device load an iteration, 2.4 iterations a step | 46 |
| trial with a behavioural ring and the other blocks in transistors, tt | 2,197 equations | 53 |

Both were run on this machine with one ngspice thread, with other simulations running beside them.
The slow and fast corners have not been timed yet. At 46 steps a second every corner is under the
250 steps a second at which the plan has the two-run substitute take the full run's place, so the
full run at tt takes about 40 minutes at the 10 ps step, and the substitute, which is not built yet,
is what the slow and fast corners need.

## Behavioural trial

Before the transistor blocks existed, a trial deck of our own (kept outside spice/ and the
configuration) closed the loop on XSPICE stand-ins: a d_osc ring of Kvco/f 0.29 per volt,
toggle-flip-flop dividers, PFDs with a 200 ps reset, ideal pumps of 65 and 340 uA, the plan's
filter, and an indicator charging 3 pF at 20 uA and discharging at 5 uA. From a 1 ns wide error
it handed over to narrow mode at 0.53 us and held the narrow phase error under 12 ps from 0.6 us.
A second trial put the transistor PFDs, pumps, filter, bias and regulator around the behavioural
ring, and ran at 53 steps a second.
