.subckt lsi VDD12 VSS UP DN IB_LSI CLR S

* BIAS
* IB_LSI ends in four 5 uA fingers. One finger is the pull-down, four feed the pull-up mirror.
xmbd IB_LSI IB_LSI VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ 1u/1u fingers, long for matching
xmdn sink IB_LSI VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ 5 uA pull-down
xmpf pdiode IB_LSI VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ 20 uA into the p diode
xmpd pdiode pdiode VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ 2u/1u fingers, matched to xmup
xmup source pdiode VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ 20 uA pull-up, four times the pull-down
Cw_pdiode pdiode VSS 2f $ 20 um Metal2

* PULSE DETECT
* quiet is high while neither UP nor DN is high. A ratioed NOR has no series stack, whose middle
* node would be kicked past the rail when UP and DN rise together at lock.
xmnr1 quiet UP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the PFD output
xmnr2 quiet DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the UP side
xmnrl quiet VSS VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ about a sixth of one pull-down, 0.1 V low level
Cw_up UP VSS 2f $ 20 um Metal2 from the wide PFD
Cw_dn DN VSS 2f $ 20 um Metal2 from the wide PFD

* CURRENT-STARVED INVERTER
* Va charges at 20 uA while a pulse is on and discharges at 5 uA otherwise, so it falls only
* while the pulses cover less than a fifth of the period.
xmsu va quiet source VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, little charge kicked into va
xmsd va quiet sink VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, little charge kicked into va
xcva va VSS cap_cmim w=38u l=38u $ 2.2 pF, with the 5 uA pull-down sets about 0.45 us
Cw_va va VSS 3f $ 30 um Metal2

* CLEAR
xmci clr_b CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, CLR is slow
xmcp clr_b CLR VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the n side for mobility
xmset va clr_b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 $ recharges va within 50 ns

* SCHMITT TRIGGER
* Inverting: low_va rises once va falls under the lower threshold, near 0.45 V. The stacked
* pairs share their middle diffusion.
xmsp1 sp va VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.1p pd=0.2u as=0.34p ps=2.68u $ with xmsp3 sets the falling threshold
xmsp2 low_va va sp VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.1p ps=0.2u ad=0.34p pd=2.68u $ same as xmsp1
xmsp3 sp low_va VSS VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 $ feedback, lowers the falling threshold
xmsn1 sn va VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.05p pd=0.2u as=0.17p ps=1.68u $ with xmsn3 sets the rising threshold
xmsn2 low_va va sn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.05p ps=0.2u ad=0.17p pd=1.68u $ same as xmsn1
xmsn3 sn low_va VDD12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ feedback, raises the rising threshold

* OUTPUT
* S is low_va gated by CLR
xmoi high_va low_va VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter, restores the edge
xmop high_va low_va VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the n side for mobility
xmon1 S high_va VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR, drives one latch input
xmon2 S CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as xmon1
xmop1 s_mid high_va VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.2p pd=0.2u as=0.68p ps=4.68u $ doubled, two in series
xmop2 S CLR s_mid VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.2p ps=0.2u ad=0.68p pd=4.68u $ same as xmop1
.ends
