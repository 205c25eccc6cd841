Feedback chain at the ring's top frequency: ring, CML divide-by-2, converter, divide-by-8

* SUPPLIES
* VDD12 ramps so that the operating point holds the 1.2 V side at rest
Vdd vdd 0 pwl(0 0 1n {vdd})
V33 vdd33 0 {vdd33}
Vreg vreg 0 2.5
Vrst rst 0 pwl(0 0 1n {vdd} 4n {vdd} 4.05n 0)

* TOP BAND, VCTRL AT THE PUMPS' UPPER COMPLIANCE
Vctrl vctrl 0 1.1
Vband band 0 {vdd}

* BIAS
Ibr vdd33 ib_ring 20u
Ibd vdd33 ib_div 20u
Ibb vdd33 ib_buf 20u
Ibc vdd33 ib_c2c 20u

* CHAIN
* a current kick starts the ring from its balanced operating point
Ikick ring_p 0 pulse(0 1m 0.1n 20p 20p 100p)
Xring vreg 0 vctrl band band band ib_ring ring_p ring_n ring
Xbuf vreg 0 ib_buf ring_p ring_n clk_out_p clk_out_n cml_buf
Cload_p clk_out_p 0 100f
Cload_n clk_out_n 0 100f
Xdiv vreg 0 ib_div ring_p ring_n div_p div_n cml_div2
Xc2c vreg vdd 0 ib_c2c div_p div_n cmos cml2cmos
Xdiv8 vdd 0 cmos rst 0 vdd fb200 tspc_div678

* LOADS
* fb200 drives the feedback divide-by-2 and the wide PFD's flip-flop
Xfb100 vdd 0 fb200 rst fb100 tspc_div2
Xpfd pfd_q pfd_qn fb200 0 vdd vdd 0 sg13g2_dfrbp_1
Xpfd100 pfd100_q pfd100_qn fb100 0 vdd vdd 0 sg13g2_dfrbp_1

* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
tran 2.5p 30n
wrdata chain_wave.txt v(ring_p) v(ring_n) v(fb200) v(rst)
write chain.raw
.endc
.end
