Bias: current copies against pin voltage, VMID, its output resistance, and its buffer switched by PRESET

* SUPPLIES
* The operating point and the sweep take the dc value. The first transient ramps VDD33 from 0 V,
* then steps the VMID load with PRESET high. The second holds VDD33 and toggles PRESET. VREG
* stands in for the regulator and ramps with VDD33, as its output would.
V33 vdd33 0 dc {vdd33} pwl(0 0 20u {vdd33} 80u {vdd33})
Vreg vreg 0 dc 2.5 pwl(0 0 20u 2.5 80u 2.5)
V12 vdd12 0 {vdd}

* PRESET
* From the logic through 50 ohm with 100 ps edges, high for the operating point and the first
* transient.
Vpreset preset_source 0 dc {vdd} pwl(0 {vdd} 80u {vdd})
Rpreset preset_source preset 50

* DEVICES UNDER TEST
Xbg vdd33 0 vbg bandgap
Xbias vdd33 0 vbg preset vmid pring pdiv pbuf pc2c pcpn pcpw plsi bias

* CURRENT LOADS
* Every receiving diode returns to lift, which the sweep moves so that each pin covers 0 to 1 V.
Vlift lift 0 0
Vm_ring pring dring 0
XQring dring dring lift lift npn13G2 Nx=1
Vm_div pdiv ddiv 0
XQdiv ddiv ddiv lift lift npn13G2 Nx=1
Vm_buf pbuf dbuf 0
XQbuf dbuf dbuf lift lift npn13G2 Nx=1
Vm_c2c pc2c dc2c 0
XMc2c dc2c dc2c lift lift sg13_lv_nmos w=2u l=0.26u ng=1
Vm_cpn pcpn dcpn 0
XMcpn dcpn dcpn lift lift sg13_lv_nmos w=2u l=0.26u ng=1
Vm_cpw pcpw dcpw 0
XMcpw dcpw dcpw lift lift sg13_lv_nmos w=2u l=0.26u ng=1
Vm_lsi plsi dlsi 0
XMlsi dlsi dlsi lift lift sg13_lv_nmos w=2u l=0.26u ng=1
Cw_pins pring 0 100f $ 1 mm Metal2 to the ring

* VMID LOAD
* The loop filter's preset switches into Cz and Cp, with WIDE high as in a relock, and a 1 mA
* step each way.
Xlf vdd12 vreg 0 vctrl vmid vdd12 preset loop_filter
Ivmid vmid 0 dc 0 pwl(0 0 40u 0 40.1u 1m 55u 1m 55.1u 0 60u 0 60.1u -1m 75u -1m 75.1u 0)

* VCTRL START
* In the second transient a bench switch takes VCTRL and Cz to each preset's starting level
* while PRESET is low, and opens 1 us before PRESET rises.
Vstart start 0 dc 0.6 pwl(0 0.6 80u 0.6)
Vclose close 0 dc 0 pwl(0 0 80u 0)
Sstart vctrl start close 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set noaskquit

* OPERATING POINT
op
let iref = (i(vm_ring) + i(vm_div) + i(vm_buf) + i(vm_c2c) + i(vm_cpn) + i(vm_cpw) + i(vm_lsi)) / 7
set iref = "$&iref"
let vmid_dc = v(vmid)
set vmid_dc = "$&vmid_dc"
let supply = v(vdd33)
set supply = "$&supply"
let logic = v(vdd12)
set logic = "$&logic"

* PIN SWEEP
dc Vlift -0.9 0.5 0.01
let err = 0
foreach pin ring div buf c2c cpn cpw lsi
  let inside = (v(p$pin) ge 0) * (v(p$pin) le 1)
  let e = abs(i(vm_$pin) / $iref - 1) * inside
  if vecmax(e) > err
    let err = vecmax(e)
  end
  if vecmax(inside) < 1
    let err = 1e6
  end
end
let err_pct = 100 * err
set err_pct = "$&err_pct"

* RAMP AND VMID STEPS
tran 20n 80u
let lv = 0
foreach pin c2c cpn cpw lsi
  let vgs = vecmax(v(d$pin) - v(lift))
  if vgs > lv
    let lv = vgs
  end
end
let vce = 0
foreach pin ring div buf
  let v1 = vecmax(v(d$pin) - v(lift))
  if v1 > vce
    let vce = v1
  end
end
set lv = "$&lv"
set vce = "$&vce"

* Settled VMID at the end of each step, on a 20 ns grid
linearize v(vmid)
let vm_src = v(vmid)[2700]
let vm_rest = v(vmid)[2950]
let vm_snk = v(vmid)[3700]
let rout = abs(vm_src - vm_rest) / 1m
let rout_snk = abs(vm_snk - vm_rest) / 1m
if rout_snk > rout
  let rout = rout_snk
end
let ib_ua = 1e6 * $iref
set ib_ua = "$&ib_ua"
set rout = "$&rout"

* PRESET TOGGLED
* PRESET falls at 1 us and rises at 7 and 15 us, from VCTRL at 0.3 and then 0.9 V. The probes
* name the schematic's devices: both enable switches, tail, pull-up and pull-down.
alter @V33[pwl] = [ 0 $supply 17u $supply ]
alter @Vreg[pwl] = [ 0 2.5 17u 2.5 ]
alter @Vpreset[pwl] = [ 0 $logic 1u $logic 1.0001u 0 7u 0 7.0001u $logic 9u $logic 9.0001u 0 15u 0 15.0001u $logic 17u $logic ]
alter @Vstart[pwl] = [ 0 0.3 9.5u 0.3 9.6u 0.9 17u 0.9 ]
alter @Vclose[pwl] = [ 0 0 2u 0 2.01u 1 6u 1 6.01u 0 10u 0 10.01u 1 14u 1 14.01u 0 17u 0 ]
save v(vmid) @n.xbias.xme1.nsg13_hv_nmos[ids] @n.xbias.xme3.nsg13_hv_nmos[ids] @n.xbias.xmb1.nsg13_hv_pmos[ids] @n.xbias.xmb7.nsg13_hv_pmos[ids] @n.xbias.xmb6.nsg13_hv_nmos[ids]
tran 0.5n 17u 0 1n

* Buffer current while PRESET is low, its largest over the last 1.4 us of each pause. The
* pull-down is counted although it only drains what VMID held.
let ibuf = abs(@n.xbias.xme1.nsg13_hv_nmos[ids]) + abs(@n.xbias.xme3.nsg13_hv_nmos[ids]) + abs(@n.xbias.xmb1.nsg13_hv_pmos[ids])
let ibuf = ibuf + abs(@n.xbias.xmb7.nsg13_hv_pmos[ids]) + abs(@n.xbias.xmb6.nsg13_hv_nmos[ids])
let off = ((time gt 5.5u) * (time lt 6.9u)) + ((time gt 13.5u) * (time lt 14.9u))
let ibuf_off_ua = 1e6 * vecmax(off * ibuf)
set ibuf_off_ua = "$&ibuf_off_ua"

* Settling after each rise, from the middle of the PRESET edge, on a 0.5 ns grid
linearize v(vmid)
let vmid_on = v(vmid)[17800]
let vmid_on2 = v(vmid)[33800]
if abs(vmid_on2 - 0.6) > abs(vmid_on - 0.6)
  let vmid_on = vmid_on2
end
let late1 = (time gt 7.00005u) * (time lt 8.9u) * (abs(v(vmid) - v(vmid)[17800]) gt 0.01)
let late2 = (time gt 15.00005u) * (time lt 16.9u) * (abs(v(vmid) - v(vmid)[33800]) gt 0.01)
let settle1 = vecmax(late1 * time) - 7.00005u
let settle2 = vecmax(late2 * time) - 15.00005u
let settle_ns = 1e9 * settle1
if settle2 > settle1
  let settle_ns = 1e9 * settle2
end
if settle_ns < 0
  let settle_ns = 0
end

echo "ib_ua = $ib_ua"
echo "ib_err_pct = $err_pct"
echo "vmid_v = $vmid_dc"
echo "vmid_rout_ohm = $rout"
echo "lv_vmax_v = $lv"
echo "hbt_vce_max_v = $vce"
echo "buffer_off_ua = $ibuf_off_ua"
echo "vmid_settle_ns = $&settle_ns"
echo "vmid_on_v = $&vmid_on"
.endc
.end
