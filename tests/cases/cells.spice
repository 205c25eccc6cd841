.subckt cml2cmos VREG VSS IN OUT
XQ1 VREG IN OUT VSS npn13G2 Nx=1
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

.subckt tspc_div2 VDD VSS CLK Q
XM1 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
