.subckt loop_filter VDD12 VREG VSS VCTRL VMID WIDE PRESET

* FILTER
xrz VCTRL nz VSS rppd w=2u l=69.4u b=0 $ Rz 9 kohm at tt
xcz nz VSS cap_cmim w=182.5u l=182.5u $ Cz 50 pF
xcp VCTRL VSS cap_cmim w=28.9u l=28.9u $ Cp 1.25 pF
xrs VCTRL ns VSS rppd w=2u l=30.7u b=0 $ Rs 4.0 kohm at tt
Cw_vctrl VCTRL VSS 20f $ 200 um Metal3
Cw_nz nz VSS 10f $ 100 um Metal3

* RS SWITCH
* The switch sits on the Cz side of Rs, so most of its channel charge lands on Cz. Charge left
* on ns while ns floats crosses Rs onto Cp as a VCTRL step, so a small hold switch keeps ns on
* Cz until the main switch and its dummy have settled, and opens last.
* An hv NMOS with its gate at VREG keeps over 1.4 V of gate drive across the lock window
xmsw ns main_gate nz VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ on-resistance under 200 ohm, slow and cold
xmhold ns hold_gate nz VSS sg13_hv_nmos w=3u l=0.45u ng=1 $ about 1.1 kohm at tt against Rs, little charge of its own
xmswd1 ns dummy_gate ns VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ the main switch's share at ns, sized on the kick case
xmswd2 nz dummy_delayed nz VSS sg13_hv_nmos w=32u l=0.45u ng=8 $ the rest, so that Cz ends where it started

* SWITCH ORDER
* WIDE falling opens the main switch, turns on the ns dummy and then the Cz dummy, and opens the
* hold switch last. WIDE rising closes the hold switch, then swaps the main switch and the ns
* dummy together, and the Cz dummy turns off after its delay. Each step waits for the gate
* before it, so the order holds at every corner.
* Command
xmcommand1n wide_command widehn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ small, three gates
xmcommand1p wide_command widehn VREG VREG sg13_hv_pmos w=1.2u l=0.45u ng=1 $ as xmcommand1n, for the weaker holes
xmcommand2n wide_command_n wide_command VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ as xmcommand1n
xmcommand2p wide_command_n wide_command VREG VREG sg13_hv_pmos w=1.2u l=0.45u ng=1 $ as xmcommand1p
* Main gate
xmoffn1 main_off wide_command main_stack VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ series pair, twice xmoffp1
xmoffn2 main_stack hold_gate VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ as xmoffn1
xmoffp1 main_off wide_command VREG VREG sg13_hv_pmos w=1u l=0.45u ng=1 $ one small gate to drive
xmoffp2 main_off hold_gate VREG VREG sg13_hv_pmos w=1u l=0.45u ng=1 $ as xmoffp1
xmmainn main_gate main_off VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ weak, the main gate falls in about 1 ns
xmmainp main_gate main_off VREG VREG sg13_hv_pmos w=1.2u l=0.45u ng=1 $ weak, the hold switch carries ns meanwhile
* Dummy gate
* It falls as the main gate starts to rise, but rises only once the main gate is low
xmdummyn1 dummy_gate wide_command dummy_stack VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ the 8u dummy and one small gate
xmdummyn2 dummy_stack hold_gate VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as xmdummyn1
xmdummyn3 dummy_gate main_gate VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as xmdummyn1
xmdummyp1 dummy_high wide_command VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 $ series pair, twice xmdummyn1
xmdummyp2 dummy_high hold_gate VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 $ as xmdummyp1
xmdummyp3 dummy_gate main_gate dummy_high VREG sg13_hv_pmos w=2u l=0.45u ng=1 $ as xmdummyp1
* Hold gate, once the dummy has settled
xmdelay1n dummy_delayed_n dummy_gate VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ slow on purpose, lets the dummy settle
xmdelay1p dummy_delayed_n dummy_gate VREG VREG sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as xmdelay1n
xmdelay2n dummy_delayed dummy_delayed_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ the 32u dummy on Cz
xmdelay2p dummy_delayed dummy_delayed_n VREG VREG sg13_hv_pmos w=2.5u l=0.45u ng=1 $ as xmdelay2n
xmholdn1 hold_gate wide_command_n hold_stack VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ the 3u hold switch
xmholdn2 hold_stack dummy_delayed VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ as xmholdn1
xmholdp1 hold_gate wide_command_n VREG VREG sg13_hv_pmos w=1u l=0.45u ng=1 $ as xmholdn1
xmholdp2 hold_gate dummy_delayed VREG VREG sg13_hv_pmos w=1u l=0.45u ng=1 $ as xmholdn1

* PRESET SWITCH
xmpre VCTRL preseth VMID VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ same as the Rs switch
* A second switch presets Cz itself, so the preset settles in 0.15 us rather than through Rz
xmpre2 nz preseth VMID VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ same as the Rs switch

* LEVEL SHIFTERS
* WIDE and PRESET to the VREG domain, lv devices stay on VDD12
xwide1 widen WIDE VDD12 VSS sg13g2_inv_1 $ drives two small hv gates
xwide2 widei widen VDD12 VSS sg13g2_inv_1
xmlw1 wideh widen VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ pulls down against the cross-coupled PMOS at 1.14 V of gate drive
xmlw2 widehn widei VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ matches xmlw1
xmlw3 wideh widehn VREG VREG sg13_hv_pmos w=0.6u l=0.45u ng=1 $ weak, loses to the pull-down
xmlw4 widehn wideh VREG VREG sg13_hv_pmos w=0.6u l=0.45u ng=1 $ matches xmlw3
xpre1 presetn PRESET VDD12 VSS sg13g2_inv_1
xpre2 preseti presetn VDD12 VSS sg13g2_inv_1
xmlp1 preseth presetn VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as xmlw1
xmlp2 presethn preseti VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as xmlw1
xmlp3 preseth presethn VREG VREG sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as xmlw3
xmlp4 presethn preseth VREG VREG sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as xmlw3

.ends loop_filter
