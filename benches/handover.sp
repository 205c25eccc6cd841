Handover to narrow mode by S, FORCE_N and a released FORCE_W, each at four phases of ref100

.param t0=10.9n
.param twide={t0+24.1n}

vsup vdd 0 {vdd}
vctl vctrl 0 0.6
vclr clr_s 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rclr clr_s clr 50

* REFERENCE CLOCK
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 1.2n 2.5n)
rclk clk_s clk400 50

* DIVIDER RESET
* The reference dividers and the fb200 dividers leave reset together in the low phase of clk400
* before its edge at 10.5 ns, so ref200 and fb200 start aligned and ref100 is in phase in every
* group. With RST tied low the start phase came from the operating point, which differed between
* groups and between corners.
vrst divrst_s 0 pwl(0 {vdd} 9.5n {vdd} 9.55n 0)
rrst divrst_s divrst 50

* DIVIDERS
* Each group of four handovers has its own reference and feedback dividers, so that every
* divider carries the same load as in a single handover. At wide lock fb200 is aligned with
* ref200, so it comes from a divider on the same clock. t0 is the first rising edge of ref100
* after the reset, at tt.
xref2 vdd 0 clk400 divrst ref200 tspc_div2
xref4 vdd 0 ref200 divrst ref100 tspc_div2
xfb2 vdd 0 clk400 divrst fb200 tspc_div2
xref2_fn vdd 0 clk400 divrst ref200_fn tspc_div2
xref4_fn vdd 0 ref200_fn divrst ref100_fn tspc_div2
xfb2_fn vdd 0 clk400 divrst fb200_fn tspc_div2
xref2_fw vdd 0 clk400 divrst ref200_fw tspc_div2
xref4_fw vdd 0 ref200_fw divrst ref100_fw tspc_div2
xfb2_fw vdd 0 clk400 divrst fb200_fw tspc_div2

* OVERRIDE TO WIDE
* FORCE_W rises at twide on the S and FORCE_N groups, once all of them are narrow and 3 ns after
* the last first UP pulse has ended at slow. The run stops 3 ns later, past the slowest fall of
* NARROW that the row accepts. twide keeps the clk400 phase chosen for the earlier dynamic fb100
* dividers, whose nodes peaked as FBRST rose. The static tspc_div2 drives or holds every node.
vfwa fwa_s 0 pwl(0 0 {twide} 0 {twide+50p} {vdd})
rfwa fwa_s fwa 50

* HANDOVER BY S
* S rises at t0 plus 0, 2.5, 5 and 7.5 ns.
vs0 s0_s 0 pwl(0 0 {t0} 0 {t0+50p} {vdd})
vs1 s1_s 0 pwl(0 0 {t0+2.5n} 0 {t0+2.55n} {vdd})
vs2 s2_s 0 pwl(0 0 {t0+5n} 0 {t0+5.05n} {vdd})
vs3 s3_s 0 pwl(0 0 {t0+7.5n} 0 {t0+7.55n} {vdd})
rs0 s0_s s0 50
rs1 s1_s s1 50
rs2 s2_s s2 50
rs3 s3_s s3 50

xmode0 vdd 0 s0 ref200 ref100 clr fwa 0 narrow0 wide0 fbrst0 mode_ctl
xfb4_0 vdd 0 fb200 fbrst0 fb100_0 tspc_div2
xpfd0 vdd 0 ref100 fb100_0 fbrst0 upn0 upnb0 dnn0 dnnb0 pfd
xcp0 vdd 0 ib0 narrow0 upn0 upnb0 dnn0 dnnb0 vctrl cp_narrow
ib0 0 ib0 20u

xmode1 vdd 0 s1 ref200 ref100 clr fwa 0 narrow1 wide1 fbrst1 mode_ctl
xfb4_1 vdd 0 fb200 fbrst1 fb100_1 tspc_div2
xpfd1 vdd 0 ref100 fb100_1 fbrst1 upn1 upnb1 dnn1 dnnb1 pfd
xcp1 vdd 0 ib1 narrow1 upn1 upnb1 dnn1 dnnb1 vctrl cp_narrow
ib1 0 ib1 20u

xmode2 vdd 0 s2 ref200 ref100 clr fwa 0 narrow2 wide2 fbrst2 mode_ctl
xfb4_2 vdd 0 fb200 fbrst2 fb100_2 tspc_div2
xpfd2 vdd 0 ref100 fb100_2 fbrst2 upn2 upnb2 dnn2 dnnb2 pfd
xcp2 vdd 0 ib2 narrow2 upn2 upnb2 dnn2 dnnb2 vctrl cp_narrow
ib2 0 ib2 20u

xmode3 vdd 0 s3 ref200 ref100 clr fwa 0 narrow3 wide3 fbrst3 mode_ctl
xfb4_3 vdd 0 fb200 fbrst3 fb100_3 tspc_div2
xpfd3 vdd 0 ref100 fb100_3 fbrst3 upn3 upnb3 dnn3 dnnb3 pfd
xcp3 vdd 0 ib3 narrow3 upn3 upnb3 dnn3 dnnb3 vctrl cp_narrow
ib3 0 ib3 20u

* HANDOVER BY FORCE_N
* S stays low, CLR stays high, and FORCE_N rises at t0 plus 0, 2.5, 5 and 7.5 ns.
vfn0 fn0_s 0 pwl(0 0 {t0} 0 {t0+50p} {vdd})
vfn1 fn1_s 0 pwl(0 0 {t0+2.5n} 0 {t0+2.55n} {vdd})
vfn2 fn2_s 0 pwl(0 0 {t0+5n} 0 {t0+5.05n} {vdd})
vfn3 fn3_s 0 pwl(0 0 {t0+7.5n} 0 {t0+7.55n} {vdd})
rfn0 fn0_s fn0 50
rfn1 fn1_s fn1 50
rfn2 fn2_s fn2 50
rfn3 fn3_s fn3 50

xmode_fn0 vdd 0 0 ref200_fn ref100_fn vdd fwa fn0 narrow_fn0 wide_fn0 fbrst_fn0 mode_ctl
xfb4_fn0 vdd 0 fb200_fn fbrst_fn0 fb100_fn0 tspc_div2
xpfd_fn0 vdd 0 ref100_fn fb100_fn0 fbrst_fn0 upn_fn0 upnb_fn0 dnn_fn0 dnnb_fn0 pfd
xcp_fn0 vdd 0 ib_fn0 narrow_fn0 upn_fn0 upnb_fn0 dnn_fn0 dnnb_fn0 vctrl cp_narrow
ib_fn0 0 ib_fn0 20u

xmode_fn1 vdd 0 0 ref200_fn ref100_fn vdd fwa fn1 narrow_fn1 wide_fn1 fbrst_fn1 mode_ctl
xfb4_fn1 vdd 0 fb200_fn fbrst_fn1 fb100_fn1 tspc_div2
xpfd_fn1 vdd 0 ref100_fn fb100_fn1 fbrst_fn1 upn_fn1 upnb_fn1 dnn_fn1 dnnb_fn1 pfd
xcp_fn1 vdd 0 ib_fn1 narrow_fn1 upn_fn1 upnb_fn1 dnn_fn1 dnnb_fn1 vctrl cp_narrow
ib_fn1 0 ib_fn1 20u

xmode_fn2 vdd 0 0 ref200_fn ref100_fn vdd fwa fn2 narrow_fn2 wide_fn2 fbrst_fn2 mode_ctl
xfb4_fn2 vdd 0 fb200_fn fbrst_fn2 fb100_fn2 tspc_div2
xpfd_fn2 vdd 0 ref100_fn fb100_fn2 fbrst_fn2 upn_fn2 upnb_fn2 dnn_fn2 dnnb_fn2 pfd
xcp_fn2 vdd 0 ib_fn2 narrow_fn2 upn_fn2 upnb_fn2 dnn_fn2 dnnb_fn2 vctrl cp_narrow
ib_fn2 0 ib_fn2 20u

xmode_fn3 vdd 0 0 ref200_fn ref100_fn vdd fwa fn3 narrow_fn3 wide_fn3 fbrst_fn3 mode_ctl
xfb4_fn3 vdd 0 fb200_fn fbrst_fn3 fb100_fn3 tspc_div2
xpfd_fn3 vdd 0 ref100_fn fb100_fn3 fbrst_fn3 upn_fn3 upnb_fn3 dnn_fn3 dnnb_fn3 pfd
xcp_fn3 vdd 0 ib_fn3 narrow_fn3 upn_fn3 upnb_fn3 dnn_fn3 dnnb_fn3 vctrl cp_narrow
ib_fn3 0 ib_fn3 20u

* HANDOVER BY RELEASING FORCE_W
* FORCE_W is high from the start and S rises at 7.5 ns, which sets the latch. FORCE_W then falls
* at t0 plus 0, 2.5, 5 and 7.5 ns.
vsfw sfw_s 0 pwl(0 0 7.5n 0 7.55n {vdd})
rsfw sfw_s sfw 50
vfw0 fw0_s 0 pwl(0 {vdd} {t0} {vdd} {t0+50p} 0)
vfw1 fw1_s 0 pwl(0 {vdd} {t0+2.5n} {vdd} {t0+2.55n} 0)
vfw2 fw2_s 0 pwl(0 {vdd} {t0+5n} {vdd} {t0+5.05n} 0)
vfw3 fw3_s 0 pwl(0 {vdd} {t0+7.5n} {vdd} {t0+7.55n} 0)
rfw0 fw0_s fw0 50
rfw1 fw1_s fw1 50
rfw2 fw2_s fw2 50
rfw3 fw3_s fw3 50

xmode_fw0 vdd 0 sfw ref200_fw ref100_fw clr fw0 0 narrow_fw0 wide_fw0 fbrst_fw0 mode_ctl
xfb4_fw0 vdd 0 fb200_fw fbrst_fw0 fb100_fw0 tspc_div2
xpfd_fw0 vdd 0 ref100_fw fb100_fw0 fbrst_fw0 upn_fw0 upnb_fw0 dnn_fw0 dnnb_fw0 pfd
xcp_fw0 vdd 0 ib_fw0 narrow_fw0 upn_fw0 upnb_fw0 dnn_fw0 dnnb_fw0 vctrl cp_narrow
ib_fw0 0 ib_fw0 20u

xmode_fw1 vdd 0 sfw ref200_fw ref100_fw clr fw1 0 narrow_fw1 wide_fw1 fbrst_fw1 mode_ctl
xfb4_fw1 vdd 0 fb200_fw fbrst_fw1 fb100_fw1 tspc_div2
xpfd_fw1 vdd 0 ref100_fw fb100_fw1 fbrst_fw1 upn_fw1 upnb_fw1 dnn_fw1 dnnb_fw1 pfd
xcp_fw1 vdd 0 ib_fw1 narrow_fw1 upn_fw1 upnb_fw1 dnn_fw1 dnnb_fw1 vctrl cp_narrow
ib_fw1 0 ib_fw1 20u

xmode_fw2 vdd 0 sfw ref200_fw ref100_fw clr fw2 0 narrow_fw2 wide_fw2 fbrst_fw2 mode_ctl
xfb4_fw2 vdd 0 fb200_fw fbrst_fw2 fb100_fw2 tspc_div2
xpfd_fw2 vdd 0 ref100_fw fb100_fw2 fbrst_fw2 upn_fw2 upnb_fw2 dnn_fw2 dnnb_fw2 pfd
xcp_fw2 vdd 0 ib_fw2 narrow_fw2 upn_fw2 upnb_fw2 dnn_fw2 dnnb_fw2 vctrl cp_narrow
ib_fw2 0 ib_fw2 20u

xmode_fw3 vdd 0 sfw ref200_fw ref100_fw clr fw3 0 narrow_fw3 wide_fw3 fbrst_fw3 mode_ctl
xfb4_fw3 vdd 0 fb200_fw fbrst_fw3 fb100_fw3 tspc_div2
xpfd_fw3 vdd 0 ref100_fw fb100_fw3 fbrst_fw3 upn_fw3 upnb_fw3 dnn_fw3 dnnb_fw3 pfd
xcp_fw3 vdd 0 ib_fw3 narrow_fw3 upn_fw3 upnb_fw3 dnn_fw3 dnnb_fw3 vctrl cp_narrow
ib_fw3 0 ib_fw3 20u

* WIDE-SIDE LOADS
* cp_wide's enable inverter and the Rs switch's level shifter, 200 um Metal2 each
xlw0 lw0 wide0 vdd 0 sg13g2_inv_2
xlw1 lw1 wide1 vdd 0 sg13g2_inv_2
xlw2 lw2 wide2 vdd 0 sg13g2_inv_2
xlw3 lw3 wide3 vdd 0 sg13g2_inv_2
xlw_fn0 lw_fn0 wide_fn0 vdd 0 sg13g2_inv_2
xlw_fn1 lw_fn1 wide_fn1 vdd 0 sg13g2_inv_2
xlw_fn2 lw_fn2 wide_fn2 vdd 0 sg13g2_inv_2
xlw_fn3 lw_fn3 wide_fn3 vdd 0 sg13g2_inv_2
xlw_fw0 lw_fw0 wide_fw0 vdd 0 sg13g2_inv_2
xlw_fw1 lw_fw1 wide_fw1 vdd 0 sg13g2_inv_2
xlw_fw2 lw_fw2 wide_fw2 vdd 0 sg13g2_inv_2
xlw_fw3 lw_fw3 wide_fw3 vdd 0 sg13g2_inv_2
cw_wide0 wide0 0 20f
cw_wide1 wide1 0 20f
cw_wide2 wide2 0 20f
cw_wide3 wide3 0 20f
cw_wide_fn0 wide_fn0 0 20f
cw_wide_fn1 wide_fn1 0 20f
cw_wide_fn2 wide_fn2 0 20f
cw_wide_fn3 wide_fn3 0 20f
cw_wide_fw0 wide_fw0 0 20f
cw_wide_fw1 wide_fw1 0 20f
cw_wide_fw2 wide_fw2 0 20f
cw_wide_fw3 wide_fw3 0 20f

* Steps of 5 ps. The kicks that set the rating row last 20 to 40 ps, and at fast the row read
* 1.3178, 1.3210 and 1.3261 V at 20, 10 and 5 ps. Steps set by the truncation error took half the
* time but read the PFD's rst_b 22 mV low as FBRST rises.
.tran 5p {twide+3n}

* OPERATING POINT
* gmin stepping is skipped. Both of its kinds fail on this deck before source stepping finds the
* point, and they took 1600 of its 1900 iterations, about a minute of CPU.
.option gminsteps=0

* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
set filetype=binary
run
write handover.raw
.endc
.end
