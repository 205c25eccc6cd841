Bandgap: VBG at the corner and start-up from a 0 V ramp of VDD33

* SUPPLY
* The operating point takes the dc value. The transient ramps from 0 V over 20 us.
V33 vdd33 0 dc {vdd33} pwl(0 0 20u {vdd33} 60u {vdd33})

* DEVICE UNDER TEST
Xbg vdd33 0 vbg bandgap

* LOAD
* VBG sees the input devices of the bias and regulator amplifiers.
XMbias vdd33 vbg vdd33 vdd33 sg13_hv_pmos w=10u l=1u ng=1
XMldo vdd33 vbg vdd33 vdd33 sg13_hv_pmos w=20u l=2u ng=2
Cw_vbg vbg 0 30f $ 300 um Metal2 to both blocks

.control
set noaskquit
op
let vbg_dc = v(vbg)
set vbg_dc = "$&vbg_dc"

tran 20n 60u
let vbg_end = v(vbg)[length(v(vbg)) - 1]
let vce = vecmax(v(xbg.ea))
let vce_q2 = vecmax(v(xbg.rb))
let vce_q3 = vecmax(v(xbg.rc))
if vce_q2 > vce
  let vce = vce_q2
end
if vce_q3 > vce
  let vce = vce_q3
end

echo "vbg_v = $vbg_dc"
echo "vbg_startup_v = $&vbg_end"
echo "hbt_vce_max_v = $&vce"
.endc
.end
