PFD reset pulse at zero phase error and at 1 ns of error

vsup vdd 0 {vdd}
vrst rst 0 0

* REFERENCE AND FEEDBACK
* 100 MHz through 50 ohm, feedback in step or 1 ns late
vref ref_s 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vfb0 fb0_s 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vfb1 fb1_s 0 pulse(0 {vdd} 3n 50p 50p 4.95n 10n)
rref ref_s ref 50
rfb0 fb0_s fb0 50
rfb1 fb1_s fb1 50

xzero vdd 0 ref fb0 rst up0 upb0 dn0 dnb0 pfd
xlead vdd 0 ref fb1 rst up1 upb1 dn1 dnb1 pfd

* PUMP INPUTS
* The input gates of cp_wide, the heavier pump, with EN high
xlu0 lu0 up0 vdd vdd 0 sg13g2_nand2_2
xlub0 lub0 upb0 0 vdd 0 sg13g2_nor2_2
xld0 ld0 dnb0 0 vdd 0 sg13g2_nor2_2
xldb0 ldb0 dn0 vdd vdd 0 sg13g2_nand2_2
xlu1 lu1 up1 vdd vdd 0 sg13g2_nand2_2
xlub1 lub1 upb1 0 vdd 0 sg13g2_nor2_2
xld1 ld1 dnb1 0 vdd 0 sg13g2_nor2_2
xldb1 ldb1 dn1 vdd vdd 0 sg13g2_nand2_2
cw_up0 up0 0 5f $ 50 um Metal2 to the pump
cw_upb0 upb0 0 5f
cw_dn0 dn0 0 5f
cw_dnb0 dnb0 0 5f
cw_up1 up1 0 5f
cw_upb1 upb1 0 5f
cw_dn1 dn1 0 5f
cw_dnb1 dnb1 0 5f

.tran 10p 45n
* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
set filetype=binary
run
write pfd.raw
.endc
.end
