Rating case: one converter and one divide-by-2
Vreg vreg 0 pwl(0 0 1n 2.5)
X1 vreg 0 a y cml2cmos
X2 vdd 0 a z tspc_div2
.control
tran 1p 2n
.endc
.end
