Lock-status indicator on the wide PFD at 0 ps, 60 ps and 1 ns of error, and with the PFD held

* RUNS
* held=0 runs the three free cases for 0.64 us, just past the longest delay that the delay rows
* accept. held=1 runs the held case alone for 1.26 us. Each run holds only its own instances,
* so the long run carries one indicator and the short run three.
.param held=0

vsup vdd 0 {vdd}

* REFERENCE
* 200 MHz through 50 ohm
vref ref_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rref ref_s ref 50

* FEEDBACK 1 NS LATE
vfb1n fb1n_s 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rfb1n fb1n_s fb1n 50

.if (held == 0)

* FREE CASES
* Feedback in step, 60 ps late and 1 ns late. CLR falls at 30 ns.
vrst rst 0 0
vclr clr_s 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)
rclr clr_s clr 50
vfb0 fb0_s 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vfb60 fb60_s 0 pulse(0 {vdd} 1.06n 50p 50p 2.45n 5n)
rfb0 fb0_s fb0 50
rfb60 fb60_s fb60 50

* IB_LSI is VBG over rppd in the bias block, so it follows the corner's rppd sheet resistance.
ib0 0 ib0 {20u*260/rsh_rppd}
ib60 0 ib60 {20u*260/rsh_rppd}
ib1n 0 ib1n {20u*260/rsh_rppd}

xpfd0 vdd 0 ref fb0 rst up0 upb0 dn0 dnb0 pfd
xlsi0 vdd 0 up0 dn0 ib0 clr s0 lsi
xpfd60 vdd 0 ref fb60 rst up60 upb60 dn60 dnb60 pfd
xlsi60 vdd 0 up60 dn60 ib60 clr s60 lsi
xpfd1n vdd 0 ref fb1n rst up1n upb1n dn1n dnb1n pfd
xlsi1n vdd 0 up1n dn1n ib1n clr s1n lsi

* The wide pump's input gates, with EN high, and the mode_ctl latch input on S
xlu0 lu0 up0 vdd vdd 0 sg13g2_nand2_2
xlub0 lub0 upb0 0 vdd 0 sg13g2_nor2_2
xld0 ld0 dnb0 0 vdd 0 sg13g2_nor2_2
xldb0 ldb0 dn0 vdd vdd 0 sg13g2_nand2_2
xlu60 lu60 up60 vdd vdd 0 sg13g2_nand2_2
xlub60 lub60 upb60 0 vdd 0 sg13g2_nor2_2
xld60 ld60 dnb60 0 vdd 0 sg13g2_nor2_2
xldb60 ldb60 dn60 vdd vdd 0 sg13g2_nand2_2
xlu1n lu1n up1n vdd vdd 0 sg13g2_nand2_2
xlub1n lub1n upb1n 0 vdd 0 sg13g2_nor2_2
xld1n ld1n dnb1n 0 vdd 0 sg13g2_nor2_2
xldb1n ldb1n dn1n vdd vdd 0 sg13g2_nand2_2
xls0 ls0 vdd s0 vdd vdd 0 sg13g2_dlhrq_1
xls60 ls60 vdd s60 vdd vdd 0 sg13g2_dlhrq_1
xls1n ls1n vdd s1n vdd vdd 0 sg13g2_dlhrq_1

.else

* HELD CASE
* WPFD_RST holds the PFD for 0.6 us, longer than any delay that the delay rows accept, so CLR
* released during the hold would raise S within it. WPFD_RST falls between a feedback edge and
* the next reference edge, and CLR 50 ns later. Feedback is 1 ns late.
vwrst wpfd_rst_s 0 pwl(0 {vdd} 603.5n {vdd} 603.55n 0)
rwrst wpfd_rst_s wpfd_rst 50
vclrh clr_held_s 0 pwl(0 {vdd} 653.5n {vdd} 653.55n 0)
rclrh clr_held_s clr_held 50
ibh 0 ibh {20u*260/rsh_rppd}

xpfdh vdd 0 ref fb1n wpfd_rst uph upbh dnh dnbh pfd
xlsih vdd 0 uph dnh ibh clr_held s_held lsi

xluh luh uph vdd vdd 0 sg13g2_nand2_2
xlubh lubh upbh 0 vdd 0 sg13g2_nor2_2
xldh ldh dnbh 0 vdd 0 sg13g2_nor2_2
xldbh ldbh dnh vdd vdd 0 sg13g2_nand2_2
xlsh lsh vdd s_held vdd vdd 0 sg13g2_dlhrq_1

.endif

* SAVED NODES
* The post reads the supply, CLR, WPFD_RST, S and the pins of every device in our own cells.
* Kit cells' inner nodes stay out, which cuts the raw file to a third.
.if (held == 0)
.save vdd ref rst clr fb0 fb60 fb1n
.save up0 upb0 dn0 dnb0 ib0 s0 xpfd0.rst_b xpfd0.up_q xpfd0.up_qn xpfd0.dn_q xpfd0.dn_qn xpfd0.up_rc xpfd0.dn_rc xpfd0.both_b xpfd0.clr xlsi0.sink xlsi0.pdiode xlsi0.source xlsi0.quiet xlsi0.va xlsi0.clr_b xlsi0.sp xlsi0.low_va xlsi0.sn xlsi0.high_va xlsi0.s_mid
.save up60 upb60 dn60 dnb60 ib60 s60 xpfd60.rst_b xpfd60.up_q xpfd60.up_qn xpfd60.dn_q xpfd60.dn_qn xpfd60.up_rc xpfd60.dn_rc xpfd60.both_b xpfd60.clr xlsi60.sink xlsi60.pdiode xlsi60.source xlsi60.quiet xlsi60.va xlsi60.clr_b xlsi60.sp xlsi60.low_va xlsi60.sn xlsi60.high_va xlsi60.s_mid
.save up1n upb1n dn1n dnb1n ib1n s1n xpfd1n.rst_b xpfd1n.up_q xpfd1n.up_qn xpfd1n.dn_q xpfd1n.dn_qn xpfd1n.up_rc xpfd1n.dn_rc xpfd1n.both_b xpfd1n.clr xlsi1n.sink xlsi1n.pdiode xlsi1n.source xlsi1n.quiet xlsi1n.va xlsi1n.clr_b xlsi1n.sp xlsi1n.low_va xlsi1n.sn xlsi1n.high_va xlsi1n.s_mid
.else
.save vdd ref fb1n
.save wpfd_rst clr_held uph upbh dnh dnbh ibh s_held xpfdh.rst_b xpfdh.up_q xpfdh.up_qn xpfdh.dn_q xpfdh.dn_qn xpfdh.up_rc xpfdh.dn_rc xpfdh.both_b xpfdh.clr xlsih.sink xlsih.pdiode xlsih.source xlsih.quiet xlsih.va xlsih.clr_b xlsih.sp xlsih.low_va xlsih.sn xlsih.high_va xlsih.s_mid
.endif

* STEPS
* The step follows the truncation error, with chgtol cut from 1e-14 to 1e-16 C so that the PFD's
* 20 to 30 ps edges on fF nodes count. Steps fall to 5 to 10 ps at every edge and reach 100 ps
* only while the PFD is held or between edges. At the default chgtol and 0.1 ns steps the
* trapezoidal rule rang on those edges and read 0.13 V past the rail at fast.
.tran 0.1n {0.64u + 0.62u*held} 0 100p
.option chgtol=1e-16
.control
set filetype=binary
run
write lsi.raw
.endc
.end
