.subckt loop_filter VDD12 VREG VSS VCTRL VMID WIDE PRESET

* FILTER
xrz VCTRL nz VSS rppd w=2u l=69.4u b=0 $ Rz 9 kohm at tt
xcz nz VSS cap_cmim w=182.5u l=182.5u $ Cz 50 pF
xcp VCTRL VSS cap_cmim w=28.9u l=28.9u $ Cp 1.25 pF
xrs ns nz VSS rppd w=2u l=30.7u b=0 $ Rs 4.0 kohm at tt
Cw_vctrl VCTRL VSS 20f $ 200 um Metal3
Cw_nz nz VSS 10f $ 100 um Metal3

* RS SWITCH
* An hv NMOS with its gate at VREG keeps over 1.4 V of gate drive across the lock window
xmsw VCTRL wideh ns VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ on-resistance under 200 ohm, slow and cold
* Half-size dummies on each side take back the charge released when WIDE falls
xmswd1 VCTRL widehn VCTRL VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ half of the switch
xmswd2 ns widehn ns VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ half of the switch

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
