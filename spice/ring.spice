.subckt ring VREG VSS VCTRL B0 B1 B2 IB_RING OUTP OUTN

* CASCODE BASE
* IB_RING ends in its own diode and is copied ten times up to a long hv PMOS mirror, which
* feeds a diode and rppd stack, so the cascode emitters sit one stack drop (about 0.79 V) above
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
xrstack stackr VSS VSS rppd w=1u l=15.0u b=0 $ 3.95 kohm, 0.79 V at 200 uA keeps the VCTRL devices saturated
xcstack stack VSS cap_cmim w=40u l=40u $ 2.4 pF, about 20 MHz with the stack
Cw_stack stack VSS 20f $ 200 um Metal2 along the tail bank
Cw_mirror mirror VSS 3f $ 30 um Metal1
Cw_pgate pgate VSS 5f $ 50 um Metal1, beside the capacitor

* VCTRL SHIFT
* The lv tail devices' threshold is 0.17 V higher at ss and -40 C than at ff and 125 C, so with
* their gates on VCTRL they were off at 0.3 V when cold. An hv PMOS follower and an hv NMOS
* follower lift VCTRL by about 0.26 V at 0.3 V and 0.1 V at 0.9 V (vshift). The lift falls to
* near zero at VCTRL 1.1 V, which keeps the lifted gates under 1.2 V.
xpsrc vup pgate VREG VREG sg13_hv_pmos w=40u l=1u ng=4 $ 200 uA from the filtered gate, so the mirror's noise stays off vshift
xmpf VSS VCTRL vup vup sg13_hv_pmos w=20u l=0.5u ng=2 $ PMOS follower, 10 uA/um
xmnf VREG vup vshift VSS sg13_hv_nmos w=40u l=0.5u ng=4 $ NMOS follower, about 0.3 mA at VMID
xrsink vshift VSS VSS rppd w=1u l=10.56u b=0 $ 2.8 kohm, its current rises with VCTRL and trims the lift at the top
Cw_vup vup VSS 3f $ 30 um Metal2
Cw_vshift vshift VSS 30f $ 300 um Metal3 across the three banks

* STAGE 1
xq0p out1n OUTP tail0 VSS npn13G2 Nx=2 $ 1 to 4 mA, near peak fT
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
xrls0 latche0 VSS VSS rppd w=0.5u l=3.38u b=0 $ 0.43 mA latch current from the raised stack; 1.86 kohm as at 0.425 um wide, from 260 ohm/sq and 35 ohm um an end
xcl0p out1n VSS cap_cmim w=10.55u l=10.55u $ sets the delay, 170 fF
xcl0n out1p VSS cap_cmim w=10.55u l=10.55u $ 170 fF
Cw_out1n out1n VSS 10f $ 100 um Metal2
Cw_out1p out1p VSS 10f $ 100 um Metal2
Cw_tail0 tail0 VSS 8f $ 80 um Metal2 over eight cascodes
Cw_latch0 latch0 VSS 3f $ 30 um Metal2

* tail bank, stage 1
* Band k turns on units 0 to k, so every band step has a unit of its own and the steps stay
* between 8.5 and 10.5% in frequency. Each unit has a fixed rppd share from the cascode emitter,
* a lifted VCTRL share that tunes over the whole window, and a direct share with its gate on
* VCTRL, which conducts only in the upper half of the window and most when hot. The direct share
* holds Kvco/f up at 0.9 V and 125 C, where the lifted share alone fell to 0.22 per volt.
xqc00 tail0 stack e00 VSS npn13G2 Nx=4 $ base, always on, 1.06 mA at the top
xrf00 e00 VSS VSS rppd w=1.12u l=4.76u b=0 $ 1.16 kohm fixed share
xmv00 e00 vshift d00 VSS sg13_lv_nmos w=21.6u l=0.26u ng=4 $ lifted VCTRL share, twice minimum length
xrd00 d00 VSS VSS rppd w=0.5u l=5.13u b=0 $ 2.78 kohm degeneration
xmw00 e00 VCTRL f00 VSS sg13_lv_nmos w=18u l=0.26u ng=4 $ direct VCTRL share, adds gain at the top
xrg00 f00 VSS VSS rppd w=0.5u l=6.21u b=0 $ 3.33 kohm degeneration
xqc01 tail0 stack e01 VSS npn13G2 Nx=1 $ band 1 and up, 0.19 mA at the top
xrf01 e01 sw01 VSS rppd w=0.5u l=17.30u b=0 $ 9.03 kohm fixed share
xmv01 e01 vshift d01 VSS sg13_lv_nmos w=4.8u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd01 d01 sw01 VSS rppd w=0.5u l=24.05u b=0 $ 12.50 kohm degeneration
xmw01 e01 VCTRL f01 VSS sg13_lv_nmos w=6u l=0.26u ng=1 $ direct VCTRL share, adds gain at the top
xrg01 f01 sw01 VSS rppd w=0.5u l=19.19u b=0 $ 10.00 kohm degeneration
xms010 sw01 B0 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xms011 sw01 B1 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xms012 sw01 B2 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xqc02 tail0 stack e02 VSS npn13G2 Nx=1 $ band 2 and up, 0.26 mA at the top
xrf02 e02 sw02 VSS rppd w=0.5u l=12.14u b=0 $ 6.38 kohm fixed share
xmv02 e02 vshift d02 VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd02 d02 sw02 VSS rppd w=0.5u l=48.38u b=0 $ 25.00 kohm degeneration
xmw02 e02 VCTRL f02 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg02 f02 sw02 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms021 sw02 B1 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 $ switch, under 25 mV
xms022 sw02 B2 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 $ switch, under 25 mV
xqc03 tail0 stack e03 VSS npn13G2 Nx=1 $ band 3 and up, 0.29 mA at the top
xrf03 e03 sw03 VSS rppd w=0.5u l=9.86u b=0 $ 5.20 kohm fixed share
xmv03 e03 vshift d03 VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd03 d03 sw03 VSS rppd w=0.5u l=48.38u b=0 $ 25.00 kohm degeneration
xmw03 e03 VCTRL f03 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg03 f03 sw03 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms032 sw03 B2 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xms031 sw03 B1 m03 VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xms030 m03 B0 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xqc04 tail0 stack e04 VSS npn13G2 Nx=1 $ band 4 and up, 0.37 mA at the top
xrf04 e04 sw04 VSS rppd w=0.5u l=8.80u b=0 $ 4.66 kohm fixed share
xmv04 e04 vshift d04 VSS sg13_lv_nmos w=9.6u l=0.26u ng=2 $ lifted VCTRL share, twice minimum length
xrd04 d04 sw04 VSS rppd w=0.5u l=11.89u b=0 $ 6.25 kohm degeneration
xmw04 e04 VCTRL f04 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg04 f04 sw04 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms042 sw04 B2 VSS VSS sg13_lv_nmos w=9.3u l=0.13u ng=5 $ switch, under 25 mV
xqc05 tail0 stack e05 VSS npn13G2 Nx=2 $ band 5 and up, 0.53 mA at the top
xrf05 e05 sw05 VSS rppd w=0.5u l=6.68u b=0 $ 3.57 kohm fixed share
xmv05 e05 vshift d05 VSS sg13_lv_nmos w=21.6u l=0.26u ng=4 $ lifted VCTRL share, twice minimum length
xrd05 d05 sw05 VSS rppd w=0.5u l=5.13u b=0 $ 2.78 kohm degeneration
xmw05 e05 VCTRL f05 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg05 f05 sw05 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms052 sw05 B2 m05 VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xms050 m05 B0 VSS VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xms051 m05 B1 VSS VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xqc06 tail0 stack e06 VSS npn13G2 Nx=2 $ band 6 and up, 0.68 mA at the top
xrf06 e06 sw06 VSS rppd w=0.5u l=5.22u b=0 $ 2.82 kohm fixed share
xmv06 e06 vshift d06 VSS sg13_lv_nmos w=43.2u l=0.26u ng=9 $ lifted VCTRL share, twice minimum length
xrd06 d06 sw06 VSS rppd w=0.72u l=3.61u b=0 $ 1.39 kohm degeneration
xms062 sw06 B2 m06 VSS sg13_lv_nmos w=34.1u l=0.13u ng=17 $ switch, under 25 mV
xms061 m06 B1 VSS VSS sg13_lv_nmos w=34.1u l=0.13u ng=17 $ switch, under 25 mV
xqc07 tail0 stack e07 VSS npn13G2 Nx=2 $ band 7, 0.71 mA at the top
xrf07 e07 sw07 VSS rppd w=0.61u l=4.82u b=0 $ 2.15 kohm fixed share
xmv07 e07 vshift d07 VSS sg13_lv_nmos w=35.98u l=0.26u ng=7 $ lifted VCTRL share, twice minimum length
xrd07 d07 sw07 VSS rppd w=0.6u l=3.61u b=0 $ 1.67 kohm degeneration
xms072 sw07 B2 m07 VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
xms071 m07 B1 n07 VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
xms070 n07 B0 VSS VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV

* STAGE 2
xq1p out2n out1p tail1 VSS npn13G2 Nx=2 $ 1 to 4 mA, near peak fT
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
xrls1 latche1 VSS VSS rppd w=0.5u l=3.38u b=0 $ 0.43 mA latch current from the raised stack; 1.86 kohm as at 0.425 um wide, from 260 ohm/sq and 35 ohm um an end
xcl1p out2n VSS cap_cmim w=10.55u l=10.55u $ sets the delay, 170 fF
xcl1n out2p VSS cap_cmim w=10.55u l=10.55u $ 170 fF
Cw_out2n out2n VSS 10f $ 100 um Metal2
Cw_out2p out2p VSS 10f $ 100 um Metal2
Cw_tail1 tail1 VSS 8f $ 80 um Metal2 over eight cascodes
Cw_latch1 latch1 VSS 3f $ 30 um Metal2

* tail bank, stage 2
xqc10 tail1 stack e10 VSS npn13G2 Nx=4 $ base, always on, 1.06 mA at the top
xrf10 e10 VSS VSS rppd w=1.12u l=4.76u b=0 $ 1.16 kohm fixed share
xmv10 e10 vshift d10 VSS sg13_lv_nmos w=21.6u l=0.26u ng=4 $ lifted VCTRL share, twice minimum length
xrd10 d10 VSS VSS rppd w=0.5u l=5.13u b=0 $ 2.78 kohm degeneration
xmw10 e10 VCTRL f10 VSS sg13_lv_nmos w=18u l=0.26u ng=4 $ direct VCTRL share, adds gain at the top
xrg10 f10 VSS VSS rppd w=0.5u l=6.21u b=0 $ 3.33 kohm degeneration
xqc11 tail1 stack e11 VSS npn13G2 Nx=1 $ band 1 and up, 0.19 mA at the top
xrf11 e11 sw11 VSS rppd w=0.5u l=17.30u b=0 $ 9.03 kohm fixed share
xmv11 e11 vshift d11 VSS sg13_lv_nmos w=4.8u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd11 d11 sw11 VSS rppd w=0.5u l=24.05u b=0 $ 12.50 kohm degeneration
xmw11 e11 VCTRL f11 VSS sg13_lv_nmos w=6u l=0.26u ng=1 $ direct VCTRL share, adds gain at the top
xrg11 f11 sw11 VSS rppd w=0.5u l=19.19u b=0 $ 10.00 kohm degeneration
xms110 sw11 B0 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xms111 sw11 B1 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xms112 sw11 B2 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xqc12 tail1 stack e12 VSS npn13G2 Nx=1 $ band 2 and up, 0.26 mA at the top
xrf12 e12 sw12 VSS rppd w=0.5u l=12.14u b=0 $ 6.38 kohm fixed share
xmv12 e12 vshift d12 VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd12 d12 sw12 VSS rppd w=0.5u l=48.38u b=0 $ 25.00 kohm degeneration
xmw12 e12 VCTRL f12 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg12 f12 sw12 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms121 sw12 B1 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 $ switch, under 25 mV
xms122 sw12 B2 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 $ switch, under 25 mV
xqc13 tail1 stack e13 VSS npn13G2 Nx=1 $ band 3 and up, 0.29 mA at the top
xrf13 e13 sw13 VSS rppd w=0.5u l=9.86u b=0 $ 5.20 kohm fixed share
xmv13 e13 vshift d13 VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd13 d13 sw13 VSS rppd w=0.5u l=48.38u b=0 $ 25.00 kohm degeneration
xmw13 e13 VCTRL f13 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg13 f13 sw13 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms132 sw13 B2 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xms131 sw13 B1 m13 VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xms130 m13 B0 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xqc14 tail1 stack e14 VSS npn13G2 Nx=1 $ band 4 and up, 0.37 mA at the top
xrf14 e14 sw14 VSS rppd w=0.5u l=8.80u b=0 $ 4.66 kohm fixed share
xmv14 e14 vshift d14 VSS sg13_lv_nmos w=9.6u l=0.26u ng=2 $ lifted VCTRL share, twice minimum length
xrd14 d14 sw14 VSS rppd w=0.5u l=11.89u b=0 $ 6.25 kohm degeneration
xmw14 e14 VCTRL f14 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg14 f14 sw14 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms142 sw14 B2 VSS VSS sg13_lv_nmos w=9.3u l=0.13u ng=5 $ switch, under 25 mV
xqc15 tail1 stack e15 VSS npn13G2 Nx=2 $ band 5 and up, 0.53 mA at the top
xrf15 e15 sw15 VSS rppd w=0.5u l=6.68u b=0 $ 3.57 kohm fixed share
xmv15 e15 vshift d15 VSS sg13_lv_nmos w=21.6u l=0.26u ng=4 $ lifted VCTRL share, twice minimum length
xrd15 d15 sw15 VSS rppd w=0.5u l=5.13u b=0 $ 2.78 kohm degeneration
xmw15 e15 VCTRL f15 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg15 f15 sw15 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms152 sw15 B2 m15 VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xms150 m15 B0 VSS VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xms151 m15 B1 VSS VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xqc16 tail1 stack e16 VSS npn13G2 Nx=2 $ band 6 and up, 0.68 mA at the top
xrf16 e16 sw16 VSS rppd w=0.5u l=5.22u b=0 $ 2.82 kohm fixed share
xmv16 e16 vshift d16 VSS sg13_lv_nmos w=43.2u l=0.26u ng=9 $ lifted VCTRL share, twice minimum length
xrd16 d16 sw16 VSS rppd w=0.72u l=3.61u b=0 $ 1.39 kohm degeneration
xms162 sw16 B2 m16 VSS sg13_lv_nmos w=34.1u l=0.13u ng=17 $ switch, under 25 mV
xms161 m16 B1 VSS VSS sg13_lv_nmos w=34.1u l=0.13u ng=17 $ switch, under 25 mV
xqc17 tail1 stack e17 VSS npn13G2 Nx=2 $ band 7, 0.71 mA at the top
xrf17 e17 sw17 VSS rppd w=0.61u l=4.82u b=0 $ 2.15 kohm fixed share
xmv17 e17 vshift d17 VSS sg13_lv_nmos w=35.98u l=0.26u ng=7 $ lifted VCTRL share, twice minimum length
xrd17 d17 sw17 VSS rppd w=0.6u l=3.61u b=0 $ 1.67 kohm degeneration
xms172 sw17 B2 m17 VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
xms171 m17 B1 n17 VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
xms170 n17 B0 VSS VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV

* STAGE 3
xq2p OUTP out2p tail2 VSS npn13G2 Nx=2 $ 1 to 4 mA, near peak fT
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
xrls2 latche2 VSS VSS rppd w=0.5u l=3.38u b=0 $ 0.43 mA latch current from the raised stack; 1.86 kohm as at 0.425 um wide, from 260 ohm/sq and 35 ohm um an end
xcl2p OUTP VSS cap_cmim w=10.55u l=10.55u $ sets the delay, 170 fF
xcl2n OUTN VSS cap_cmim w=10.55u l=10.55u $ 170 fF
Cw_outp OUTP VSS 10f $ 100 um Metal2
Cw_outn OUTN VSS 10f $ 100 um Metal2
Cw_tail2 tail2 VSS 8f $ 80 um Metal2 over eight cascodes
Cw_latch2 latch2 VSS 3f $ 30 um Metal2

* tail bank, stage 3
xqc20 tail2 stack e20 VSS npn13G2 Nx=4 $ base, always on, 1.06 mA at the top
xrf20 e20 VSS VSS rppd w=1.12u l=4.76u b=0 $ 1.16 kohm fixed share
xmv20 e20 vshift d20 VSS sg13_lv_nmos w=21.6u l=0.26u ng=4 $ lifted VCTRL share, twice minimum length
xrd20 d20 VSS VSS rppd w=0.5u l=5.13u b=0 $ 2.78 kohm degeneration
xmw20 e20 VCTRL f20 VSS sg13_lv_nmos w=18u l=0.26u ng=4 $ direct VCTRL share, adds gain at the top
xrg20 f20 VSS VSS rppd w=0.5u l=6.21u b=0 $ 3.33 kohm degeneration
xqc21 tail2 stack e21 VSS npn13G2 Nx=1 $ band 1 and up, 0.19 mA at the top
xrf21 e21 sw21 VSS rppd w=0.5u l=17.30u b=0 $ 9.03 kohm fixed share
xmv21 e21 vshift d21 VSS sg13_lv_nmos w=4.8u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd21 d21 sw21 VSS rppd w=0.5u l=24.05u b=0 $ 12.50 kohm degeneration
xmw21 e21 VCTRL f21 VSS sg13_lv_nmos w=6u l=0.26u ng=1 $ direct VCTRL share, adds gain at the top
xrg21 f21 sw21 VSS rppd w=0.5u l=19.19u b=0 $ 10.00 kohm degeneration
xms210 sw21 B0 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xms211 sw21 B1 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xms212 sw21 B2 VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2 $ switch, under 25 mV
xqc22 tail2 stack e22 VSS npn13G2 Nx=1 $ band 2 and up, 0.26 mA at the top
xrf22 e22 sw22 VSS rppd w=0.5u l=12.14u b=0 $ 6.38 kohm fixed share
xmv22 e22 vshift d22 VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd22 d22 sw22 VSS rppd w=0.5u l=48.38u b=0 $ 25.00 kohm degeneration
xmw22 e22 VCTRL f22 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg22 f22 sw22 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms221 sw22 B1 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 $ switch, under 25 mV
xms222 sw22 B2 VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=3 $ switch, under 25 mV
xqc23 tail2 stack e23 VSS npn13G2 Nx=1 $ band 3 and up, 0.29 mA at the top
xrf23 e23 sw23 VSS rppd w=0.5u l=9.86u b=0 $ 5.20 kohm fixed share
xmv23 e23 vshift d23 VSS sg13_lv_nmos w=2.4u l=0.26u ng=1 $ lifted VCTRL share, twice minimum length
xrd23 d23 sw23 VSS rppd w=0.5u l=48.38u b=0 $ 25.00 kohm degeneration
xmw23 e23 VCTRL f23 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg23 f23 sw23 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms232 sw23 B2 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xms231 sw23 B1 m23 VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xms230 m23 B0 VSS VSS sg13_lv_nmos w=14.3u l=0.13u ng=7 $ switch, under 25 mV
xqc24 tail2 stack e24 VSS npn13G2 Nx=1 $ band 4 and up, 0.37 mA at the top
xrf24 e24 sw24 VSS rppd w=0.5u l=8.80u b=0 $ 4.66 kohm fixed share
xmv24 e24 vshift d24 VSS sg13_lv_nmos w=9.6u l=0.26u ng=2 $ lifted VCTRL share, twice minimum length
xrd24 d24 sw24 VSS rppd w=0.5u l=11.89u b=0 $ 6.25 kohm degeneration
xmw24 e24 VCTRL f24 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg24 f24 sw24 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms242 sw24 B2 VSS VSS sg13_lv_nmos w=9.3u l=0.13u ng=5 $ switch, under 25 mV
xqc25 tail2 stack e25 VSS npn13G2 Nx=2 $ band 5 and up, 0.53 mA at the top
xrf25 e25 sw25 VSS rppd w=0.5u l=6.68u b=0 $ 3.57 kohm fixed share
xmv25 e25 vshift d25 VSS sg13_lv_nmos w=21.6u l=0.26u ng=4 $ lifted VCTRL share, twice minimum length
xrd25 d25 sw25 VSS rppd w=0.5u l=5.13u b=0 $ 2.78 kohm degeneration
xmw25 e25 VCTRL f25 VSS sg13_lv_nmos w=12u l=0.26u ng=2 $ direct VCTRL share, adds gain at the top
xrg25 f25 sw25 VSS rppd w=0.5u l=9.46u b=0 $ 5.00 kohm degeneration
xms252 sw25 B2 m25 VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xms250 m25 B0 VSS VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xms251 m25 B1 VSS VSS sg13_lv_nmos w=26.7u l=0.13u ng=13 $ switch, under 25 mV
xqc26 tail2 stack e26 VSS npn13G2 Nx=2 $ band 6 and up, 0.68 mA at the top
xrf26 e26 sw26 VSS rppd w=0.5u l=5.22u b=0 $ 2.82 kohm fixed share
xmv26 e26 vshift d26 VSS sg13_lv_nmos w=43.2u l=0.26u ng=9 $ lifted VCTRL share, twice minimum length
xrd26 d26 sw26 VSS rppd w=0.72u l=3.61u b=0 $ 1.39 kohm degeneration
xms262 sw26 B2 m26 VSS sg13_lv_nmos w=34.1u l=0.13u ng=17 $ switch, under 25 mV
xms261 m26 B1 VSS VSS sg13_lv_nmos w=34.1u l=0.13u ng=17 $ switch, under 25 mV
xqc27 tail2 stack e27 VSS npn13G2 Nx=2 $ band 7, 0.71 mA at the top
xrf27 e27 sw27 VSS rppd w=0.61u l=4.82u b=0 $ 2.15 kohm fixed share
xmv27 e27 vshift d27 VSS sg13_lv_nmos w=35.98u l=0.26u ng=7 $ lifted VCTRL share, twice minimum length
xrd27 d27 sw27 VSS rppd w=0.6u l=3.61u b=0 $ 1.67 kohm degeneration
xms272 sw27 B2 m27 VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
xms271 m27 B1 n27 VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
xms270 n27 B0 VSS VSS sg13_lv_nmos w=52.9u l=0.13u ng=26 $ switch, under 25 mV
Cw_vctrl VCTRL VSS 15f $ 150 um Metal3 across the three banks
.ends ring
