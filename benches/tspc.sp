TSPC dividers: ratios and reset latency

* SUPPLY AND CONTROLS
* the rail ramps from 0 V so the operating point is the trivial one
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vrst rst 0 pwl(0 0 0.5n {vdd} 3.1n {vdd} 3.15n 0)
Vsel_hi sel_hi 0 pwl(0 0 0.5n {vdd})

* FIXED CLOCKS
* 2.1 GHz for the divide-by-6/7/8 (the slow corner's top, with 10%), 500 MHz for the divide-by-2
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {0.5/2.1e9-50p} {1/2.1e9})
Rclk clk_src clk 50
Vclk2 clk2_src 0 pulse(0 {vdd} 1n 50p 50p {0.5/500e6-50p} {1/500e6})
Rclk2 clk2_src clk2 50

X6 vdd 0 clk rst 0 0 out6 tspc_div678
X7 vdd 0 clk rst sel_hi 0 out7 tspc_div678
X8 vdd 0 clk rst 0 sel_hi out8 tspc_div678
X2 vdd 0 clk2 rst out2 tspc_div2

* LOADS
* each output drives a divide-by-2 and a PFD flip-flop's clock
Xl6 vdd 0 out6 rst l6 tspc_div2
Xf6 f6 f6n out6 0 vdd vdd 0 sg13g2_dfrbp_1
Xl7 vdd 0 out7 rst l7 tspc_div2
Xf7 f7 f7n out7 0 vdd vdd 0 sg13g2_dfrbp_1
Xl8 vdd 0 out8 rst l8 tspc_div2
Xf8 f8 f8n out8 0 vdd vdd 0 sg13g2_dfrbp_1
Xl2 vdd 0 out2 rst l2 tspc_div2
Xf2 f2 f2n out2 0 vdd vdd 0 sg13g2_dfrbp_1

* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
tran 8p 16n
wrdata tspc_wave.txt v(clk) v(out6) v(out7) v(out8) v(clk2) v(out2) v(rst)
write tspc.raw
.endc
.end
