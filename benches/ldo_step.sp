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

* LOAD
* Every group is a tail like the ring's: a diode for the pair's Vbe, an npn13G2 cascode on the
* cascode base line, rppd and an sg13_lv switch driven from VDD12 logic levels. The groups draw
* about 2, 6, 4, 2.9 and 1.1 mA at tt (the last is the band step), and follow Vbe and rppd at
* the other corners as the ring's own tails do.
Vstack stack 0 1.45 $ stands for the ring's cascode base line
Cstack stack 0 2.4p

xqda vreg vreg ta 0 npn13G2 Nx=2
xqca ta stack ea 0 npn13G2 Nx=2
xrea ea sa 0 rppd w=2.25u l=1.6u b=0
xmsa sa vdd12 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

xqdb vreg vreg tb 0 npn13G2 Nx=6
xqcb tb stack eb 0 npn13G2 Nx=6
xreb eb sb 0 rppd w=6.85u l=1.6u b=0
xmsb sb g6 0 0 sg13_lv_nmos w=30u l=0.13u ng=12

xqdc vreg vreg tc 0 npn13G2 Nx=4
xqcc tc stack ec 0 npn13G2 Nx=4
xrec ec sc 0 rppd w=4.55u l=1.6u b=0
xmsc sc g4 0 0 sg13_lv_nmos w=20u l=0.13u ng=8

xqde vreg vreg te 0 npn13G2 Nx=3
xqce te stack ee 0 npn13G2 Nx=3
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
* Loads in mA at tt: 12, band up to 13.1 at 0.5 us and back at 2 us, 8 from 3.5 us, band up to 9.1
* at 5.5 us and back at 7 us, 14.9 from 8.5 us, band up to 16 at 10.5 us, 2 from 12 us and 16
* again from 15 us. Switch gates are driven through 50 ohm with 50 ps edges.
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
