Loop filter switch on-resistance over the lock window, and the VCTRL kick when WIDE switches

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

* HANDOVER KICK
* PRESET holds VCTRL and Cz at 0.6 V for the operating point and falls at 10 ns. From then on
* VCTRL floats on Cp and Cz, with the ring's control input beside it. WIDE falls at 60 ns and
* rises at 140 ns, each time from the mode logic's output inverter.
vkpreset kpreset_in 0 pulse(0 {vdd} 10n 100p 100p 1 2)
xkpreset kpreset kpreset_in vdd 0 sg13g2_inv_1
vkwide kwide_in 0 pulse(0 {vdd} 60n 100p 100p 80n 1)
xkwide kwide kwide_in vdd 0 sg13g2_inv_2
vkmid kmid 0 0.6
xlfk vdd vreg 0 kvctrl kmid kwide kpreset loop_filter
Cring kvctrl 0 0.33p

.control
op
let pre3 = (v(vp3)-v(vq3))/10e-6
let pre6 = (v(vp6)-v(vq6))/10e-6
let pre9 = (v(vp9)-v(vq9))/10e-6
let preset_switch_max_ohm = max(pre3, max(pre6, pre9))
print preset_switch_max_ohm
let lv_op = max(v(vdd), max(v(vp9), v(vq9)))
set lv_op = "$&lv_op"
ac lin 1 1meg 1meg
let rs = 1/real(i(vrep))
let rs3 = abs(rs*real((v(xlf3.ns)-v(xlf3.nz))/(v(vc3)-v(xlf3.ns))))
let rs6 = abs(rs*real((v(xlf6.ns)-v(xlf6.nz))/(v(vc6)-v(xlf6.ns))))
let rs9 = abs(rs*real((v(xlf9.ns)-v(xlf9.nz))/(v(vc9)-v(xlf9.ns))))
let rs_switch_max_ohm = max(rs3, max(rs6, rs9))
print rs_switch_max_ohm

* KICK
* Each excursion is taken from VCTRL's mean over the nanosecond before the edge.
tran 5p 170n 0 20p
let before_fall = (time ge 59n) * (time lt 60n)
let before_rise = (time ge 139n) * (time lt 140n)
let after_fall = (time ge 60n) * (time le 80n)
let after_rise = (time ge 140n) * (time le 160n)
let level_fall = mean(v(kvctrl) * before_fall) / mean(before_fall)
let level_rise = mean(v(kvctrl) * before_rise) / mean(before_rise)
let kick_fall_mv = 1e3 * vecmax(abs(v(kvctrl) - level_fall) * after_fall)
let kick_rise_mv = 1e3 * vecmax(abs(v(kvctrl) - level_rise) * after_rise)
print kick_fall_mv kick_rise_mv

* LV RATING
* The block's lv inverters in the kick run, from the rails and from input to output
let lv_tran = 0
foreach net kwide xlfk.widen xlfk.widei kpreset xlfk.presetn xlfk.preseti
  let lv_tran = max(lv_tran, max(vecmax(v($net)), vecmax(v(vdd) - v($net))))
end
let lv_tran = max(lv_tran, max(vecmax(abs(v(kwide) - v(xlfk.widen))), vecmax(abs(v(xlfk.widen) - v(xlfk.widei)))))
let lv_tran = max(lv_tran, max(vecmax(abs(v(kpreset) - v(xlfk.presetn))), vecmax(abs(v(xlfk.presetn) - v(xlfk.preseti)))))
let lv_vmax_v = max($lv_op, lv_tran)
print lv_vmax_v
.endc

.end
