Regulator: VREG through band steps and large load steps into current sinks built like the ring's tails

* SUPPLIES
V33 vdd33 0 {vdd33}
V12 vdd12 0 {vdd}

* DEVICES UNDER TEST
Xbg vdd33 0 vbg bandgap
Xldo vdd33 vdd12 0 vbg vreg pgood_n ldo
Cw_vreg vreg 0 0.5p $ supply grid over the blocks, as at the top level
Xbuf pg_out pgood_n vdd12 0 sg13g2_buf_1
Cw_pg pgood_n 0 50f $ 500 um Metal2 to the logic

* CASCODE BASE
* Two copies of the ring's own base line, each fed by a 20 uA copy from the bias block, so that
* each carries about the ring's top-band tail current (7 to 9 mA) and the tails follow Vbe, rppd,
* VBG and the base-current droop at every corner as the ring's do. The five other copies end in
* one diode.
Xbias vdd33 0 vbg 0 vmid ib_ring ib_div ib_rest ib_rest ib_rest ib_rest ib_rest bias
xqrest ib_rest ib_rest 0 0 npn13G2 Nx=5 $ one emitter for each 20 uA copy
Cw_ib_ring ib_ring 0 100f $ 1 mm Metal2 from the bias block
Cw_ib_div ib_div 0 100f $ 1 mm Metal2 from the bias block

xqref ib_ring ib_ring 0 0 npn13G2 Nx=1 $ the ring's, ends IB_RING one Vbe above VSS
xqcopy mirror ib_ring 0 0 npn13G2 Nx=10 $ the ring's, 200 uA at the diode's density
xpdiode mirror mirror vreg vreg sg13_hv_pmos w=40u l=1u ng=4 $ the ring's, keeps xqcopy Vce under 1.5 V
xpcopy stack mirror vreg vreg sg13_hv_pmos w=40u l=1u ng=4 $ the ring's 1:1 copy, 200 uA against the base currents
xqstack stack stack stackr 0 npn13G2 Nx=1 $ the ring's, one Vbe for the cascodes to drop
xrstack stackr 0 0 rppd w=1u l=12.2u b=0 $ the ring's, 3.25 kohm, 0.65 V at 200 uA
xcstack stack 0 cap_cmim w=40u l=40u $ the ring's, 2.4 pF
Cw_stack stack 0 20f $ 200 um Metal2 along the tail bank
Cw_mirror mirror 0 3f $ 30 um Metal1

xqref2 ib_div ib_div 0 0 npn13G2 Nx=1 $ as xqref
xqcopy2 mirror2 ib_div 0 0 npn13G2 Nx=10 $ as xqcopy
xpdiode2 mirror2 mirror2 vreg vreg sg13_hv_pmos w=40u l=1u ng=4 $ as xpdiode
xpcopy2 stack2 mirror2 vreg vreg sg13_hv_pmos w=40u l=1u ng=4 $ as xpcopy
xqstack2 stack2 stack2 stackr2 0 npn13G2 Nx=1 $ as xqstack
xrstack2 stackr2 0 0 rppd w=1u l=12.2u b=0 $ as xrstack
xcstack2 stack2 0 cap_cmim w=40u l=40u $ as xcstack
Cw_stack2 stack2 0 20f $ 200 um Metal2 along the tail bank
Cw_mirror2 mirror2 0 3f $ 30 um Metal1

* LOAD
* Every group is a tail like the ring's: a diode for the pair's Vbe, an npn13G2 cascode on a
* cascode base line, rppd and an sg13_lv switch driven from VDD12 logic levels. The groups draw
* about 1.9, 5.6, 3.8, 2.7 and 1.0 mA at tt (the last is the band step), and each base line
* 0.4 mA. Groups a, c and the band step sit on the first line, b and e on the second.
xqda vreg vreg ta 0 npn13G2 Nx=2
xqca ta stack ea 0 npn13G2 Nx=2
xrea ea sa 0 rppd w=2.25u l=1.6u b=0
xmsa sa vdd12 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

xqdb vreg vreg tb 0 npn13G2 Nx=6
xqcb tb stack2 eb 0 npn13G2 Nx=6
xreb eb sb 0 rppd w=6.85u l=1.6u b=0
xmsb sb g6 0 0 sg13_lv_nmos w=30u l=0.13u ng=12

xqdc vreg vreg tc 0 npn13G2 Nx=4
xqcc tc stack ec 0 npn13G2 Nx=4
xrec ec sc 0 rppd w=4.55u l=1.6u b=0
xmsc sc g4 0 0 sg13_lv_nmos w=20u l=0.13u ng=8

xqde vreg vreg te 0 npn13G2 Nx=3
xqce te stack2 ee 0 npn13G2 Nx=3
xree ee se 0 rppd w=3.2u l=1.6u b=0
xmse se g3 0 0 sg13_lv_nmos w=15u l=0.13u ng=6

xqdd vreg vreg td 0 npn13G2 Nx=1
xqcd td stack ed 0 npn13G2 Nx=1
xred ed sd 0 rppd w=1.3u l=1.6u b=0
xmsd sd gband 0 0 sg13_lv_nmos w=5u l=0.13u ng=2

Cw_ta ta 0 5f $ 50 um Metal2 for each tail
Cw_tb tb 0 5f
Cw_tc tc 0 5f
Cw_te te 0 5f
Cw_td td 0 5f

* BAND AND LOAD SEQUENCE
* Loads in mA at tt, base lines included: 12.1, band up to 13.1 at 0.5 us and back at 2 us, 8.3
* from 3.5 us, band up to 9.3 at 5.5 us and back at 7 us, 14.8 from 8.5 us, band up to 15.8 at
* 10.5 us, 2.7 from 12 us and 15.8 again from 15 us. Switch gates are driven through 50 ohm with
* 50 ps edges.
Vg6 g6_drv 0 pwl(0 {vdd} 12u {vdd} 12.00005u 0 15u 0 15.00005u {vdd})
Vg4 g4_drv 0 pwl(0 {vdd} 3.5u {vdd} 3.50005u 0 8.5u 0 8.50005u {vdd} 12u {vdd} 12.00005u 0 15u 0 15.00005u {vdd})
Vg3 g3_drv 0 pwl(0 0 8.5u 0 8.50005u {vdd} 12u {vdd} 12.00005u 0 15u 0 15.00005u {vdd})
Vgband gband_drv 0 pwl(0 0 0.5u 0 0.50005u {vdd} 2u {vdd} 2.00005u 0 5.5u 0 5.50005u {vdd} 7u {vdd} 7.00005u 0
+ 10.5u 0 10.50005u {vdd} 12u {vdd} 12.00005u 0 15u 0 15.00005u {vdd})
Rg6 g6_drv g6 50
Rg4 g4_drv g4 50
Rg3 g3_drv g3 50
Rgband gband_drv gband 50

.control
set noaskquit
tran 0.5n 17u 0 1n
wrdata ldo_step_wave.txt v(vreg) v(g6) v(g4) v(g3) v(gband) v(pgood_n) i(v33)
.endc
.end
