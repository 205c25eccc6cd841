Divide-by-6/7/8 and divide-by-2: highest dividing frequency under a chirped clock

* SUPPLY AND CONTROLS
* the rail ramps from 0 V so the operating point is the trivial one
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vrst rst 0 pwl(0 0 0.5n {vdd} 2.1n {vdd} 2.15n 0)
Vsel_hi sel_hi 0 pwl(0 0 0.5n {vdd})

* CHIRPED CLOCK
* 1.8 to 3.3 GHz over 30 ns, squared by tanh with a gain that keeps the edges near 50 ps
Bchirp chirp_src 0 v = {vdd}/2*(1+tanh(7e9/(1.8e9+5e16*time)*sin(2*pi*(1.8e9*time+0.5*5e16*time*time))))
Rchirp chirp_src chirp 50
Xc6 vdd 0 chirp rst 0 0 cout6 tspc_div678
Xc7 vdd 0 chirp rst sel_hi 0 cout7 tspc_div678
Xc8 vdd 0 chirp rst 0 sel_hi cout8 tspc_div678
Xc2 vdd 0 chirp rst cout2 tspc_div2

* LOADS
* each output drives a divide-by-2 and a PFD flip-flop's clock
Xlc6 vdd 0 cout6 rst lc6 tspc_div2
Xfc6 fc6 fc6n cout6 0 vdd vdd 0 sg13g2_dfrbp_1
Xlc7 vdd 0 cout7 rst lc7 tspc_div2
Xfc7 fc7 fc7n cout7 0 vdd vdd 0 sg13g2_dfrbp_1
Xlc8 vdd 0 cout8 rst lc8 tspc_div2
Xfc8 fc8 fc8n cout8 0 vdd vdd 0 sg13g2_dfrbp_1
Xlc2 vdd 0 cout2 rst lc2 tspc_div2
Xfc2 fc2 fc2n cout2 0 vdd vdd 0 sg13g2_dfrbp_1

* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
tran 5p 30n
wrdata fmax_wave.txt v(chirp) v(cout6) v(cout7) v(cout8) v(cout2) v(rst)
write fmax.raw
.endc
.end
