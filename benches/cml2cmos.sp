CML to CMOS converter: receiver common mode, duty and ratings at 1.6 and 2.0 GHz (VREG from the vreg parameter)


* SUPPLIES
* the rails ramp from 0 V so the operating point is the trivial one, VREG over 20 ns as a
* regulator start-up (far slower in silicon) would. Each converter has its
* own sources so that its currents can be read apart from the divider loads.
Vdd vdd 0 pwl(0 0 0.5n {vdd})
V33 vdd33 0 pwl(0 0 0.5n {vdd33})
Vreg_a vreg_a 0 pwl(0 0 20n {vreg})
Vdd_a vdd_a 0 pwl(0 0 0.5n {vdd})
Vreg_b vreg_b 0 pwl(0 0 20n {vreg})
Vdd_b vdd_b 0 pwl(0 0 0.5n {vdd})
Vreg_c vreg_c 0 pwl(0 0 20n {vreg})
Vdd_c vdd_c 0 pwl(0 0 0.5n {vdd})
Vreg_d vreg_d 0 pwl(0 0 20n {vreg})
Vdd_d vdd_d 0 pwl(0 0 0.5n {vdd})
Vrst rst 0 pwl(0 0 0.5n {vdd} 25n {vdd} 25.05n 0)

* BIAS
Iba vdd33 ib_a 20u
Ibb vdd33 ib_b 20u
Ibc vdd33 ib_c 20u
Ibd vdd33 ib_d 20u

* CML STIMULUS
* levels ride on each converter's VREG, as the divider's own outputs do
* a: 1.6 GHz, smallest swing (0.25 V) from VREG; b: 2.0 GHz, the same;
* c: 1.6 GHz, largest swing (0.9 V) from 0.15 V under VREG; d: 2.0 GHz, the same
Vpa pa vreg_a pulse(0 -0.25 21n 50p 50p {0.5/1.6e9-50p} {1/1.6e9})
Vna na vreg_a pulse(-0.25 0 21n 50p 50p {0.5/1.6e9-50p} {1/1.6e9})
Vpb pb vreg_b pulse(0 -0.25 21n 50p 50p {0.5/2.0e9-50p} {1/2.0e9})
Vnb nb vreg_b pulse(-0.25 0 21n 50p 50p {0.5/2.0e9-50p} {1/2.0e9})
Vpc pc vreg_c pulse(-0.15 -1.05 21n 50p 50p {0.5/1.6e9-50p} {1/1.6e9})
Vnc nc vreg_c pulse(-1.05 -0.15 21n 50p 50p {0.5/1.6e9-50p} {1/1.6e9})
Vpd pd vreg_d pulse(-0.15 -1.05 21n 50p 50p {0.5/2.0e9-50p} {1/2.0e9})
Vnd nd vreg_d pulse(-1.05 -0.15 21n 50p 50p {0.5/2.0e9-50p} {1/2.0e9})
Rpa pa inp_a 50
Rna na inn_a 50
Rpb pb inp_b 50
Rnb nb inn_b 50
Rpc pc inp_c 50
Rnc nc inn_c 50
Rpd pd inp_d 50
Rnd nd inn_d 50

* CONVERTERS
Xca vreg_a vdd_a 0 ib_a inp_a inn_a out_a cml2cmos
Xcb vreg_b vdd_b 0 ib_b inp_b inn_b out_b cml2cmos
Xcc vreg_c vdd_c 0 ib_c inp_c inn_c out_c cml2cmos
Xcd vreg_d vdd_d 0 ib_d inp_d inn_d out_d cml2cmos

* LOADS
* each converter clocks a divide-by-6/7/8 set to 8
Xda vdd 0 out_a rst 0 vdd div_a tspc_div678
Xdb vdd 0 out_b rst 0 vdd div_b tspc_div678
Xdc vdd 0 out_c rst 0 vdd div_c tspc_div678
Xdd vdd 0 out_d rst 0 vdd div_d tspc_div678

* Device-internal nodes of the compact models are left out of the raw file, which is a sixth
* of the size without them; every node of the netlist and its subcircuits is kept.
.save nointernals
.control
tran 5p 45n
wrdata c2c_wave.txt v(out_a) v(out_b) v(out_c) v(out_d) v(xca.ap) v(xcb.ap) v(xcc.ap) v(xcd.ap) v(xca.an) v(xcb.an) v(xcc.an) v(xcd.an) i(vreg_b) i(vdd_b)
write c2c.raw
.endc
.end
