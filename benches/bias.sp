Bias: current copies against pin voltage, VMID and its output resistance

* SUPPLY
* The operating point and the sweep take the dc value. The transient ramps from 0 V, then
* steps the VMID load.
V33 vdd33 0 dc {vdd33} pwl(0 0 20u {vdd33} 80u {vdd33})

* DEVICES UNDER TEST
Xbg vdd33 0 vbg bandgap
Xbias vdd33 0 vbg vmid pring pdiv pbuf pc2c pcpn pcpw plsi bias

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
* Preset switch and Cz of the loop filter, and a 1 mA step each way.
Rsw vmid vcz 300
Ccz vcz 0 50p
Ivmid vmid 0 dc 0 pwl(0 0 40u 0 40.1u 1m 55u 1m 55.1u 0 60u 0 60.1u -1m 75u -1m 75.1u 0)

.control
set noaskquit

* OPERATING POINT
op
let iref = (i(vm_ring) + i(vm_div) + i(vm_buf) + i(vm_c2c) + i(vm_cpn) + i(vm_cpw) + i(vm_lsi)) / 7
set iref = "$&iref"
let vmid_dc = v(vmid)
set vmid_dc = "$&vmid_dc"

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

echo "ib_ua = $&ib_ua"
echo "ib_err_pct = $err_pct"
echo "vmid_v = $vmid_dc"
echo "vmid_rout_ohm = $&rout"
echo "lv_vmax_v = $lv"
echo "hbt_vce_max_v = $vce"
.endc
.end
