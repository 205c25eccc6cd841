Regulator: VREG under load, PSRR at 20 MHz, the power-good threshold and PGOOD_N over a VDD33 ramp

* SUPPLIES
* Operating points and the AC run take the dc value. The transient starts from 0 V everywhere,
* brings VDD12 up in 1 us, holds VDD33 at 0 V until 4 us and then ramps it over 20 us. The first
* run repeats the ramp with VDD12 held at 0 V.
V33 vdd33 0 dc {vdd33} ac 1 pwl(0 0 4u 0 24u {vdd33} 64u {vdd33})
V12 vdd12 0 dc {vdd} pwl(0 0 1u {vdd} 64u {vdd})

* DEVICES UNDER TEST
Xbg vdd33 0 vbg bandgap
Xldo vdd33 vdd12 0 vbg vreg pgood_n ldo

* LOADS
* The ring, dividers and buffer draw 20 mA from VREG. A kit buffer on VDD12 reads PGOOD_N.
Rload vreg 0 125
Xbuf pg_out pgood_n vdd12 0 sg13g2_buf_1
Cw_pg pgood_n 0 50f $ 500 um Metal2 to the logic

* THRESHOLD COPY
* A second bandgap and regulator, with the output forced by Vforce, show where PGOOD_N falls
* as Vforce ramps from 2.0 to 2.6 V. Vforce stays at 0 V until VDD33 is up, because a forced
* output under a bandgap that is still starting is a state the regulator never reaches.
Xbg_force vdd33 0 vbg_force bandgap
Xpg vdd33 vdd12 0 vbg_force vforce pg_force ldo
Vforce vforce 0 dc 2.5 pwl(0 0 24u 0 26u 2.0 30u 2.0 60u 2.6 64u 2.6)
Xbuf_force pg_force_out pg_force vdd12 0 sg13g2_buf_1

.control
set noaskquit

* REGULATION
op
let vdd12 = v(vdd12)
set vdd12 = "$&vdd12"
let vreg_hi = v(vreg)
let pg_on = v(pgood_n)
set vreg_hi = "$&vreg_hi"
set pg_on = "$&pg_on"
alter Rload 1250
op
let vreg_lo = v(vreg)
set vreg_lo = "$&vreg_lo"
alter Rload 125

* SUPPLY REJECTION AT FULL LOAD
ac lin 1 20meg 20meg
let psrr = -db(v(vreg))
set psrr = "$&psrr"

* VDD33 RAMP FROM 0 V, VDD12 AT 0 V THEN UP
alter @V12[pwl] = [ 0 0 64u 0 ]
tran 20n 64u uic
let pg_hi = vecmax(v(pgood_n))
let lv = vecmax(v(pg_out))
set pg_hi = "$&pg_hi"
set lv = "$&lv"
alter @V12[pwl] = [ 0 0 1u $vdd12 64u $vdd12 ]
tran 20n 64u uic
meas tran pgood_threshold_v find v(vforce) when v(pg_force)=0.6 fall=last
let pg_hi = vecmax(v(pgood_n))
let lv = vecmax(v(vdd12))
let low = 0
foreach node pgood_n pg_out xbuf.net1 pg_force pg_force_out xbuf_force.net1
  if vecmax(v($node)) > lv
    let lv = vecmax(v($node))
  end
  if vecmin(v($node)) < low
    let low = vecmin(v($node))
  end
end
let lv = lv - low
if $pg_hi > pg_hi
  let pg_hi = $pg_hi
end
if $lv > lv
  let lv = $lv
end
let vce = vecmax(v(xbg.ea))
foreach node xbg.rb xbg.rc xbg_force.ea xbg_force.rb xbg_force.rc
  if vecmax(v($node)) > vce
    let vce = vecmax(v($node))
  end
end
set lv = "$&lv"
set pg_hi = "$&pg_hi"
set vce = "$&vce"

* PGOOD_N at 3.9 us, VDD12 up and VDD33 still at 0 V, on a 20 ns grid
linearize v(pgood_n)
let pg_off = v(pgood_n)[195]
set pg_off = "$&pg_off"

echo "vreg_20ma_v = $vreg_hi"
echo "vreg_2ma_v = $vreg_lo"
echo "psrr_20mhz_db = $psrr"
echo "pgood_n_on_v = $pg_on"
echo "pgood_n_vdd33_off_v = $pg_off"
echo "pgood_n_high_v = $pg_hi"
echo "lv_vmax_v = $lv"
echo "hbt_vce_max_v = $vce"
.endc
.end
