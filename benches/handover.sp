Handover to narrow mode with S asserted at four phases of ref100

.param t0=60.9n

vsup vdd 0 {vdd}
vctl vctrl 0 0.6
vclr clr_s 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rclr clr_s clr 50

* REFERENCE PATH
* 400 MHz through 50 ohm, divided to ref200 and ref100
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clk_s clk400 50
xref2 vdd 0 clk400 0 ref200 tspc_div2
xref4 vdd 0 ref200 0 ref100 tspc_div2

* FEEDBACK PATH
* At wide lock fb200 is aligned with ref200, so it comes from a divider on the same clock.
xfb2 vdd 0 clk400 0 fb200 tspc_div2

* FOUR HANDOVERS
* S rises at t0 plus 0, 2.5, 5 and 7.5 ns, where t0 is a rising edge of ref100 at tt.
vs0 s0_s 0 pwl(0 0 {t0} 0 {t0+50p} {vdd})
vs1 s1_s 0 pwl(0 0 {t0+2.5n} 0 {t0+2.55n} {vdd})
vs2 s2_s 0 pwl(0 0 {t0+5n} 0 {t0+5.05n} {vdd})
vs3 s3_s 0 pwl(0 0 {t0+7.5n} 0 {t0+7.55n} {vdd})
rs0 s0_s s0 50
rs1 s1_s s1 50
rs2 s2_s s2 50
rs3 s3_s s3 50

xmode0 vdd 0 s0 ref200 ref100 clr 0 0 narrow0 wide0 fbrst0 mode_ctl
xfb4_0 vdd 0 fb200 fbrst0 fb100_0 tspc_div2
xpfd0 vdd 0 ref100 fb100_0 fbrst0 upn0 upnb0 dnn0 dnnb0 pfd
xcp0 vdd 0 ib0 narrow0 upn0 upnb0 dnn0 dnnb0 vctrl cp_narrow
ib0 0 ib0 20u

xmode1 vdd 0 s1 ref200 ref100 clr 0 0 narrow1 wide1 fbrst1 mode_ctl
xfb4_1 vdd 0 fb200 fbrst1 fb100_1 tspc_div2
xpfd1 vdd 0 ref100 fb100_1 fbrst1 upn1 upnb1 dnn1 dnnb1 pfd
xcp1 vdd 0 ib1 narrow1 upn1 upnb1 dnn1 dnnb1 vctrl cp_narrow
ib1 0 ib1 20u

xmode2 vdd 0 s2 ref200 ref100 clr 0 0 narrow2 wide2 fbrst2 mode_ctl
xfb4_2 vdd 0 fb200 fbrst2 fb100_2 tspc_div2
xpfd2 vdd 0 ref100 fb100_2 fbrst2 upn2 upnb2 dnn2 dnnb2 pfd
xcp2 vdd 0 ib2 narrow2 upn2 upnb2 dnn2 dnnb2 vctrl cp_narrow
ib2 0 ib2 20u

xmode3 vdd 0 s3 ref200 ref100 clr 0 0 narrow3 wide3 fbrst3 mode_ctl
xfb4_3 vdd 0 fb200 fbrst3 fb100_3 tspc_div2
xpfd3 vdd 0 ref100 fb100_3 fbrst3 upn3 upnb3 dnn3 dnnb3 pfd
xcp3 vdd 0 ib3 narrow3 upn3 upnb3 dnn3 dnnb3 vctrl cp_narrow
ib3 0 ib3 20u

* WIDE-SIDE LOADS
* cp_wide's enable inverter and the Rs switch's level shifter, 200 um Metal2 each
xlw0 lw0 wide0 vdd 0 sg13g2_inv_2
xlw1 lw1 wide1 vdd 0 sg13g2_inv_2
xlw2 lw2 wide2 vdd 0 sg13g2_inv_2
xlw3 lw3 wide3 vdd 0 sg13g2_inv_2
cw_wide0 wide0 0 20f
cw_wide1 wide1 0 20f
cw_wide2 wide2 0 20f
cw_wide3 wide3 0 20f

.tran 20p 100n
.control
set filetype=binary
run
write handover.raw
.endc
.end
