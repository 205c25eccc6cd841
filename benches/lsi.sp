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

* Steps of 10 ps at most, as in the pfd bench. At the default 0.1 ns the trapezoidal rule rings
* on the PFD's 20 to 30 ps edges and reads 0.13 V past the rail at fast.
.tran 0.1n {0.64u + 0.62u*held} 0 10p
* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
set filetype=binary
run
write lsi.raw
.endc
.end
