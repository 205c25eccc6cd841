Loop filter switch on-resistance over the lock window

* SUPPLY
vdd vdd 0 {vdd}
vreg vreg 0 2.5

* RS SWITCH
* VCTRL carries a 1 MHz test signal. The on-resistance is Rs times the ratio of the drops across
* the switch and across Rs, and Rs is read from an identical rppd beside the filter.
vc3 vc3 0 dc 0.3 ac 1
vc6 vc6 0 dc 0.6 ac 1
vc9 vc9 0 dc 0.9 ac 1
vm3 vm3 0 0.6
vm6 vm6 0 0.6
vm9 vm9 0 0.6
xlf3 vdd vreg 0 vc3 vm3 vdd 0 loop_filter
xlf6 vdd vreg 0 vc6 vm6 vdd 0 loop_filter
xlf9 vdd vreg 0 vc9 vm9 vdd 0 loop_filter
vrep rep 0 dc 0 ac 1
xrep rep 0 0 rppd w=2u l=30.7u b=0

* PRESET SWITCH
* 10 uA through the preset switch into VMID held at the same voltage
ip3 0 vp3 10u
ip6 0 vp6 10u
ip9 0 vp9 10u
vq3 vq3 0 0.3
vq6 vq6 0 0.6
vq9 vq9 0 0.9
xlp3 vdd vreg 0 vp3 vq3 0 vdd loop_filter
xlp6 vdd vreg 0 vp6 vq6 0 vdd loop_filter
xlp9 vdd vreg 0 vp9 vq9 0 vdd loop_filter

.control
op
let pre3 = (v(vp3)-v(vq3))/10e-6
let pre6 = (v(vp6)-v(vq6))/10e-6
let pre9 = (v(vp9)-v(vq9))/10e-6
let preset_switch_max_ohm = max(pre3, max(pre6, pre9))
print preset_switch_max_ohm
let lv_vmax_v = max(v(vdd), max(v(vp9), v(vq9)))
print lv_vmax_v
ac lin 1 1meg 1meg
let rs = 1/real(i(vrep))
let rs3 = abs(rs*real((v(vc3)-v(xlf3.ns))/(v(xlf3.ns)-v(xlf3.nz))))
let rs6 = abs(rs*real((v(vc6)-v(xlf6.ns))/(v(xlf6.ns)-v(xlf6.nz))))
let rs9 = abs(rs*real((v(vc9)-v(xlf9.ns))/(v(xlf9.ns)-v(xlf9.nz))))
let rs_switch_max_ohm = max(rs3, max(rs6, rs9))
print rs_switch_max_ohm
.endc

.end
