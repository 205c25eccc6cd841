.subckt ring VREG VSS VCTRL B0 B1 B2 IB_RING OUTP OUTN

* CASCODE BASE
* IB_RING ends in its own diode and is copied ten times up to a long hv PMOS mirror, which
* feeds a diode and rppd stack, so the cascode emitters sit one stack drop (about 0.65 V) above
* VSS at every temperature and the rppd spread cancels against the tail resistors.
xqref IB_RING IB_RING VSS VSS npn13G2 Nx=1 $ ends IB_RING one Vbe above VSS
xqcopy mirror IB_RING VSS VSS npn13G2 Nx=10 $ 200 uA, same density as the diode
xpdiode mirror mirror VREG VREG sg13_hv_pmos w=40u l=1u ng=4 $ Vsg near 1.2 V keeps xqcopy Vce under 1.5 V
* An RC of about 200 kHz in xpcopy's gate keeps the noise of xqref, xqcopy and the bias block off
* the tails, well below the narrow loop bandwidth. The filter sits ahead of the copy, so the tails'
* load step on a band change still settles on the stack node alone. A 100 kHz corner left the
* stack 7 mV short at the end of the loop's power-up at slow.
xrgate mirror pgate VSS rppd w=0.5u l=158u b=0 $ 80 kohm
xcgatea pgate VREG cap_cmim w=56.5u l=56.5u $ 4.8 pF to VREG, so the gate follows VREG with the source
xcgateb pgate VREG cap_cmim w=56.5u l=56.5u $ second half, one MIM device may not exceed 5625 um2
xpcopy stack pgate VREG VREG sg13_hv_pmos w=40u l=1u ng=4 $ 1:1 copy, 200 uA keeps the base-current droop near 20 mV
xqstack stack stack stackr VSS npn13G2 Nx=1 $ one Vbe for the cascodes to drop
xrstack stackr VSS VSS rppd w=1u l=12.2u b=0 $ 3.25 kohm, 0.65 V at 200 uA
xcstack stack VSS cap_cmim w=40u l=40u $ 2.4 pF, about 20 MHz with the stack
Cw_stack stack VSS 20f $ 200 um Metal2 along the tail bank
Cw_mirror mirror VSS 3f $ 30 um Metal1
Cw_pgate pgate VSS 5f $ 50 um Metal1, beside the capacitor

* STAGE 1
xq0p out1n OUTP tail0 VSS npn13G2 Nx=2 $ 1 to 2.5 mA, near peak fT
xq0n out1p OUTN tail0 VSS npn13G2 Nx=2 $ pair
xrl0p VREG out1n VSS rppd w=0.85u l=0.85u b=0 $ 340 ohm
xrl0n VREG out1p VSS rppd w=0.85u l=0.85u b=0 $ 340 ohm
xqd0p VREG VREG cd0p VSS npn13G2 Nx=1 $ soft clamp on the top bands' swing
xqd0n VREG VREG cd0n VSS npn13G2 Nx=1 $ soft clamp
xrcd0p cd0p out1n VSS rppd w=0.5u l=0.9u b=0 $ softens the clamp, so Kvco/f stays flat at 125 C
xrcd0n cd0n out1p VSS rppd w=0.5u l=0.9u b=0 $ same as its p side
xql0p out1n out1p latch0 VSS npn13G2 Nx=2 $ latch, slows the stage as the input current falls
xql0n out1p out1n latch0 VSS npn13G2 Nx=2 $ latch
xqls0 latch0 stack latche0 VSS npn13G2 Nx=2 $ latch tail, outside the band bank
xrls0 latche0 VSS VSS rppd w=0.425u l=2.2u b=0 $ 0.43 mA latch current, fixed
xcl0p out1n VSS cap_cmim w=10.55u l=10.55u $ sets the delay, 170 fF
xcl0n out1p VSS cap_cmim w=10.55u l=10.55u $ 170 fF
Cw_out1n out1n VSS 10f $ 100 um Metal2
Cw_out1p out1p VSS 10f $ 100 um Metal2
Cw_tail0 tail0 VSS 5f $ 50 um Metal2
Cw_latch0 latch0 VSS 3f $ 30 um Metal2

* tail bank, stage 1
* Each unit is a cascode over a fixed rppd and a VCTRL device with rppd degeneration. The base
* unit carries more VCTRL share than a band unit, because the latch makes the low bands step
* further and they need the wider window.
xqc00 tail0 stack e00 VSS npn13G2 Nx=5 $ base, always on
xrf00 e00 VSS VSS rppd w=1.91u l=5.95u b=0 $ fixed share, larger than a band unit's
xmv00 e00 VCTRL d00 VSS sg13_lv_nmos w=20.3u l=0.26u ng=10 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd00 d00 VSS VSS rppd w=1.91u l=8.15u b=0 $ degeneration, makes the share nearly linear
xqc01 tail0 stack e01 VSS npn13G2 Nx=1 $ band weight 1.1
xrf01 e01 sw01 VSS rppd w=0.47u l=7.3u b=0 $ fixed share, scales with the weight
xmv01 e01 VCTRL d01 VSS sg13_lv_nmos w=7.7u l=0.26u ng=2 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd01 d01 sw01 VSS rppd w=0.47u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms01 sw01 B0 VSS VSS sg13_lv_nmos w=3.7u l=0.13u ng=2 $ band switch, a few mV drop
xqc02 tail0 stack e02 VSS npn13G2 Nx=3 $ band weight 2.8
xrf02 e02 sw02 VSS rppd w=1.19u l=7.3u b=0 $ fixed share, scales with the weight
xmv02 e02 VCTRL d02 VSS sg13_lv_nmos w=19.5u l=0.26u ng=6 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd02 d02 sw02 VSS rppd w=1.19u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms02 sw02 B1 VSS VSS sg13_lv_nmos w=9.5u l=0.13u ng=6 $ band switch, a few mV drop
xqc03 tail0 stack e03 VSS npn13G2 Nx=6 $ band weight 6.2
xrf03 e03 sw03 VSS rppd w=2.63u l=7.3u b=0 $ fixed share, scales with the weight
xmv03 e03 VCTRL d03 VSS sg13_lv_nmos w=43.2u l=0.26u ng=12 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd03 d03 sw03 VSS rppd w=2.63u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms03 sw03 B2 VSS VSS sg13_lv_nmos w=21.1u l=0.13u ng=12 $ band switch, a few mV drop

* STAGE 2
xq1p out2n out1p tail1 VSS npn13G2 Nx=2 $ 1 to 2.5 mA, near peak fT
xq1n out2p out1n tail1 VSS npn13G2 Nx=2 $ pair
xrl1p VREG out2n VSS rppd w=0.85u l=0.85u b=0 $ 340 ohm
xrl1n VREG out2p VSS rppd w=0.85u l=0.85u b=0 $ 340 ohm
xqd1p VREG VREG cd1p VSS npn13G2 Nx=1 $ soft clamp on the top bands' swing
xqd1n VREG VREG cd1n VSS npn13G2 Nx=1 $ soft clamp
xrcd1p cd1p out2n VSS rppd w=0.5u l=0.9u b=0 $ softens the clamp, so Kvco/f stays flat at 125 C
xrcd1n cd1n out2p VSS rppd w=0.5u l=0.9u b=0 $ same as its p side
xql1p out2n out2p latch1 VSS npn13G2 Nx=2 $ latch, slows the stage as the input current falls
xql1n out2p out2n latch1 VSS npn13G2 Nx=2 $ latch
xqls1 latch1 stack latche1 VSS npn13G2 Nx=2 $ latch tail, outside the band bank
xrls1 latche1 VSS VSS rppd w=0.425u l=2.2u b=0 $ 0.43 mA latch current, fixed
xcl1p out2n VSS cap_cmim w=10.55u l=10.55u $ sets the delay, 170 fF
xcl1n out2p VSS cap_cmim w=10.55u l=10.55u $ 170 fF
Cw_out2n out2n VSS 10f $ 100 um Metal2
Cw_out2p out2p VSS 10f $ 100 um Metal2
Cw_tail1 tail1 VSS 5f $ 50 um Metal2
Cw_latch1 latch1 VSS 3f $ 30 um Metal2

* tail bank, stage 2
xqc10 tail1 stack e10 VSS npn13G2 Nx=5 $ base, always on
xrf10 e10 VSS VSS rppd w=1.91u l=5.95u b=0 $ fixed share, larger than a band unit's
xmv10 e10 VCTRL d10 VSS sg13_lv_nmos w=20.3u l=0.26u ng=10 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd10 d10 VSS VSS rppd w=1.91u l=8.15u b=0 $ degeneration, makes the share nearly linear
xqc11 tail1 stack e11 VSS npn13G2 Nx=1 $ band weight 1.1
xrf11 e11 sw11 VSS rppd w=0.47u l=7.3u b=0 $ fixed share, scales with the weight
xmv11 e11 VCTRL d11 VSS sg13_lv_nmos w=7.7u l=0.26u ng=2 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd11 d11 sw11 VSS rppd w=0.47u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms11 sw11 B0 VSS VSS sg13_lv_nmos w=3.7u l=0.13u ng=2 $ band switch, a few mV drop
xqc12 tail1 stack e12 VSS npn13G2 Nx=3 $ band weight 2.8
xrf12 e12 sw12 VSS rppd w=1.19u l=7.3u b=0 $ fixed share, scales with the weight
xmv12 e12 VCTRL d12 VSS sg13_lv_nmos w=19.5u l=0.26u ng=6 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd12 d12 sw12 VSS rppd w=1.19u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms12 sw12 B1 VSS VSS sg13_lv_nmos w=9.5u l=0.13u ng=6 $ band switch, a few mV drop
xqc13 tail1 stack e13 VSS npn13G2 Nx=6 $ band weight 6.2
xrf13 e13 sw13 VSS rppd w=2.63u l=7.3u b=0 $ fixed share, scales with the weight
xmv13 e13 VCTRL d13 VSS sg13_lv_nmos w=43.2u l=0.26u ng=12 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd13 d13 sw13 VSS rppd w=2.63u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms13 sw13 B2 VSS VSS sg13_lv_nmos w=21.1u l=0.13u ng=12 $ band switch, a few mV drop

* STAGE 3
xq2p OUTP out2p tail2 VSS npn13G2 Nx=2 $ 1 to 2.5 mA, near peak fT
xq2n OUTN out2n tail2 VSS npn13G2 Nx=2 $ pair
xrl2p VREG OUTP VSS rppd w=0.85u l=0.85u b=0 $ 340 ohm
xrl2n VREG OUTN VSS rppd w=0.85u l=0.85u b=0 $ 340 ohm
xqd2p VREG VREG cd2p VSS npn13G2 Nx=1 $ soft clamp on the top bands' swing
xqd2n VREG VREG cd2n VSS npn13G2 Nx=1 $ soft clamp
xrcd2p cd2p OUTP VSS rppd w=0.5u l=0.9u b=0 $ softens the clamp, so Kvco/f stays flat at 125 C
xrcd2n cd2n OUTN VSS rppd w=0.5u l=0.9u b=0 $ same as its p side
xql2p OUTP OUTN latch2 VSS npn13G2 Nx=2 $ latch, slows the stage as the input current falls
xql2n OUTN OUTP latch2 VSS npn13G2 Nx=2 $ latch
xqls2 latch2 stack latche2 VSS npn13G2 Nx=2 $ latch tail, outside the band bank
xrls2 latche2 VSS VSS rppd w=0.425u l=2.2u b=0 $ 0.43 mA latch current, fixed
xcl2p OUTP VSS cap_cmim w=10.55u l=10.55u $ sets the delay, 170 fF
xcl2n OUTN VSS cap_cmim w=10.55u l=10.55u $ 170 fF
Cw_outp OUTP VSS 10f $ 100 um Metal2
Cw_outn OUTN VSS 10f $ 100 um Metal2
Cw_tail2 tail2 VSS 5f $ 50 um Metal2
Cw_latch2 latch2 VSS 3f $ 30 um Metal2

* tail bank, stage 3
xqc20 tail2 stack e20 VSS npn13G2 Nx=5 $ base, always on
xrf20 e20 VSS VSS rppd w=1.91u l=5.95u b=0 $ fixed share, larger than a band unit's
xmv20 e20 VCTRL d20 VSS sg13_lv_nmos w=20.3u l=0.26u ng=10 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd20 d20 VSS VSS rppd w=1.91u l=8.15u b=0 $ degeneration, makes the share nearly linear
xqc21 tail2 stack e21 VSS npn13G2 Nx=1 $ band weight 1.1
xrf21 e21 sw21 VSS rppd w=0.47u l=7.3u b=0 $ fixed share, scales with the weight
xmv21 e21 VCTRL d21 VSS sg13_lv_nmos w=7.7u l=0.26u ng=2 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd21 d21 sw21 VSS rppd w=0.47u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms21 sw21 B0 VSS VSS sg13_lv_nmos w=3.7u l=0.13u ng=2 $ band switch, a few mV drop
xqc22 tail2 stack e22 VSS npn13G2 Nx=3 $ band weight 2.8
xrf22 e22 sw22 VSS rppd w=1.19u l=7.3u b=0 $ fixed share, scales with the weight
xmv22 e22 VCTRL d22 VSS sg13_lv_nmos w=19.5u l=0.26u ng=6 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd22 d22 sw22 VSS rppd w=1.19u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms22 sw22 B1 VSS VSS sg13_lv_nmos w=9.5u l=0.13u ng=6 $ band switch, a few mV drop
xqc23 tail2 stack e23 VSS npn13G2 Nx=6 $ band weight 6.2
xrf23 e23 sw23 VSS rppd w=2.63u l=7.3u b=0 $ fixed share, scales with the weight
xmv23 e23 VCTRL d23 VSS sg13_lv_nmos w=43.2u l=0.26u ng=12 $ VCTRL share, conducts from 0.3 V, twice minimum length
xrd23 d23 sw23 VSS rppd w=2.63u l=6.0u b=0 $ degeneration, makes the share nearly linear
xms23 sw23 B2 VSS VSS sg13_lv_nmos w=21.1u l=0.13u ng=12 $ band switch, a few mV drop

Cw_vctrl VCTRL VSS 15f $ 150 um Metal3 across the three banks
.ends ring
