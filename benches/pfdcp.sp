Narrow PFD and pump static phase error, loop closed through a voltage-controlled delay

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE AND RESET
* 100 MHz, 50 ps edges, through 50 ohm. RST holds the PFDs cleared over the first edge.
vrst rsts 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
bref refs 0 v = {vdd}*0.5*(1+tanh(70*sin(6.283185307e8*(time-2n))))

* LOOPS
* FB is REF delayed by 10 ns/V of VCTRL error from each set point, so the loop holds VCTRL
* within a few mV of it and the edge offset at the PFD is the static phase error. The 1.5 pF
* capacitor stands in for the filter and gives a loop gain of 0.4 a cycle.
rref3 refs ref3 50
bfb3 fbs3 0 v = {vdd}*0.5*(1+tanh(70*sin(6.283185307e8*(time-2n+1e-8*(v(vc3)-0.3)))))
rfb3 fbs3 fb3 50
ib3 vdd ib3 20u
rrst3 rsts rst3 50
xpfd3 vdd 0 ref3 fb3 rst3 up3 upb3 dn3 dnb3 pfd
xcp3 vdd 0 ib3 vdd up3 upb3 dn3 dnb3 vc3 cp_narrow
cl3 vc3 0 1.5p
.ic v(vc3)=0.3

rref6 refs ref6 50
bfb6 fbs6 0 v = {vdd}*0.5*(1+tanh(70*sin(6.283185307e8*(time-2n+1e-8*(v(vc6)-0.6)))))
rfb6 fbs6 fb6 50
ib6 vdd ib6 20u
rrst6 rsts rst6 50
xpfd6 vdd 0 ref6 fb6 rst6 up6 upb6 dn6 dnb6 pfd
xcp6 vdd 0 ib6 vdd up6 upb6 dn6 dnb6 vc6 cp_narrow
cl6 vc6 0 1.5p
.ic v(vc6)=0.6

rref9 refs ref9 50
bfb9 fbs9 0 v = {vdd}*0.5*(1+tanh(70*sin(6.283185307e8*(time-2n+1e-8*(v(vc9)-0.9)))))
rfb9 fbs9 fb9 50
ib9 vdd ib9 20u
rrst9 rsts rst9 50
xpfd9 vdd 0 ref9 fb9 rst9 up9 upb9 dn9 dnb9 pfd
xcp9 vdd 0 ib9 vdd up9 upb9 dn9 dnb9 vc9 cp_narrow
cl9 vc9 0 1.5p
.ic v(vc9)=0.9

* lv_vmax_v is taken from each listed net to the rails, where every lv bulk sits.
.control
tran 20p 160n 0 20p
let vhalf = 0.5*v(vdd)[0]
meas tran d3_10 trig v(ref3) val=$&vhalf rise=10 targ v(fb3) val=$&vhalf rise=10
meas tran d3_11 trig v(ref3) val=$&vhalf rise=11 targ v(fb3) val=$&vhalf rise=11
meas tran d3_12 trig v(ref3) val=$&vhalf rise=12 targ v(fb3) val=$&vhalf rise=12
meas tran d3_13 trig v(ref3) val=$&vhalf rise=13 targ v(fb3) val=$&vhalf rise=13
meas tran d3_14 trig v(ref3) val=$&vhalf rise=14 targ v(fb3) val=$&vhalf rise=14
meas tran d3_15 trig v(ref3) val=$&vhalf rise=15 targ v(fb3) val=$&vhalf rise=15
let spe3 = abs(d3_10+d3_11+d3_12+d3_13+d3_14+d3_15)/6*1e12
meas tran d6_10 trig v(ref6) val=$&vhalf rise=10 targ v(fb6) val=$&vhalf rise=10
meas tran d6_11 trig v(ref6) val=$&vhalf rise=11 targ v(fb6) val=$&vhalf rise=11
meas tran d6_12 trig v(ref6) val=$&vhalf rise=12 targ v(fb6) val=$&vhalf rise=12
meas tran d6_13 trig v(ref6) val=$&vhalf rise=13 targ v(fb6) val=$&vhalf rise=13
meas tran d6_14 trig v(ref6) val=$&vhalf rise=14 targ v(fb6) val=$&vhalf rise=14
meas tran d6_15 trig v(ref6) val=$&vhalf rise=15 targ v(fb6) val=$&vhalf rise=15
let spe6 = abs(d6_10+d6_11+d6_12+d6_13+d6_14+d6_15)/6*1e12
meas tran d9_10 trig v(ref9) val=$&vhalf rise=10 targ v(fb9) val=$&vhalf rise=10
meas tran d9_11 trig v(ref9) val=$&vhalf rise=11 targ v(fb9) val=$&vhalf rise=11
meas tran d9_12 trig v(ref9) val=$&vhalf rise=12 targ v(fb9) val=$&vhalf rise=12
meas tran d9_13 trig v(ref9) val=$&vhalf rise=13 targ v(fb9) val=$&vhalf rise=13
meas tran d9_14 trig v(ref9) val=$&vhalf rise=14 targ v(fb9) val=$&vhalf rise=14
meas tran d9_15 trig v(ref9) val=$&vhalf rise=15 targ v(fb9) val=$&vhalf rise=15
let spe9 = abs(d9_10+d9_11+d9_12+d9_13+d9_14+d9_15)/6*1e12
let spe_ps = max(spe3, max(spe6, spe9))
print spe_ps
let vhi = v(vdd)
let vhi = max(vhi, v(vc3))
let vhi = max(vhi, v(up3))
let vhi = max(vhi, v(dn3))
let vhi = max(vhi, v(xcp3.np))
let vhi = max(vhi, v(xcp3.nn))
let vhi = max(vhi, v(xcp3.dummy))
let vhi = max(vhi, v(xcp3.vbp))
let vhi = max(vhi, v(vc6))
let vhi = max(vhi, v(up6))
let vhi = max(vhi, v(dn6))
let vhi = max(vhi, v(xcp6.np))
let vhi = max(vhi, v(xcp6.nn))
let vhi = max(vhi, v(xcp6.dummy))
let vhi = max(vhi, v(xcp6.vbp))
let vhi = max(vhi, v(vc9))
let vhi = max(vhi, v(up9))
let vhi = max(vhi, v(dn9))
let vhi = max(vhi, v(xcp9.np))
let vhi = max(vhi, v(xcp9.nn))
let vhi = max(vhi, v(xcp9.dummy))
let vhi = max(vhi, v(xcp9.vbp))
let vlo = 0*v(vdd)
let vlo = min(vlo, v(vc3))
let vlo = min(vlo, v(up3))
let vlo = min(vlo, v(dn3))
let vlo = min(vlo, v(xcp3.np))
let vlo = min(vlo, v(xcp3.nn))
let vlo = min(vlo, v(xcp3.dummy))
let vlo = min(vlo, v(xcp3.vbp))
let vlo = min(vlo, v(vc6))
let vlo = min(vlo, v(up6))
let vlo = min(vlo, v(dn6))
let vlo = min(vlo, v(xcp6.np))
let vlo = min(vlo, v(xcp6.nn))
let vlo = min(vlo, v(xcp6.dummy))
let vlo = min(vlo, v(xcp6.vbp))
let vlo = min(vlo, v(vc9))
let vlo = min(vlo, v(up9))
let vlo = min(vlo, v(dn9))
let vlo = min(vlo, v(xcp9.np))
let vlo = min(vlo, v(xcp9.nn))
let vlo = min(vlo, v(xcp9.dummy))
let vlo = min(vlo, v(xcp9.vbp))
let lv_vmax_v = max(vecmax(vhi), vecmax(v(vdd) - vlo))
print lv_vmax_v
.endc

.end
