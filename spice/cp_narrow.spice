.subckt cp_narrow VDD12 VSS IB_CPN EN UP UPB DN DNB OUT

* BIAS
* 20 uA in, four 5 uA fingers
xmbias IB_CPN IB_CPN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ unit finger 1u/1u, 2x min L for the mirror
xmtn tailn IB_CPN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ 5 uA tail, amplifier n pairs
xmtn2 tailn2 IB_CPN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ 20 uA tail, buffer n pair
xmpb0 pbias IB_CPN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ 5 uA into the p tail diode
xmpbd pbias pbias VDD12 VDD12 sg13_lv_pmos w=2u l=1u ng=1 $ p tail diode
xmtp tailp pbias VDD12 VDD12 sg13_lv_pmos w=2u l=1u ng=1 $ 5 uA tail, amplifier p pair
xmtp2 tailp2 pbias VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ 20 uA tail, buffer p pair

* MAIN SOURCE AND SINK
xmsink nn IB_CPN VSS VSS sg13_lv_nmos w=11u l=1u ng=11 $ 11 fingers for 55 uA, so that the charge per ps of error at lock stays near 69 uA
xmsrc np vbp VDD12 VDD12 sg13_lv_pmos w=88u l=0.5u ng=22 $ 22 fingers of 4u/0.5u, full current with 0.1 V across it at OUT 1.0 V and slow
Cw_np np VSS 4f $ 40 um Metal2
Cw_nn nn VSS 4f $ 40 um Metal2

* STEERING SWITCHES
xmupo np upon OUT VDD12 sg13_lv_pmos w=4u l=0.13u ng=2 $ small for low charge injection
xmupd np upd dummy VDD12 sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the output switch
xmdno OUT dnon nn VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ half the p switch, for equal overlap charge
xmdnd dummy dnd nn VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the output switch
Cw_out OUT VSS 6f $ 60 um Metal3

* REPLICA
* Four fingers of each main device, switches held on, node rep held at OUT
xmsinkr nnr IB_CPN VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ 4/11 of the sink
xmsrcr npr vbp VDD12 VDD12 sg13_lv_pmos w=32u l=0.5u ng=8 $ 4/11 of the source
xmupr npr VSS rep VDD12 sg13_lv_pmos w=1.45u l=0.13u ng=1 $ 4/11 of the output switch
xmdnr rep VDD12 nnr VSS sg13_lv_nmos w=0.73u l=0.13u ng=1 $ 4/11 of the output switch
xcmil vbp rep cap_cmim w=14u l=14u $ Miller, 0.3 pF

* REPLICA AMPLIFIER
* Sets vbp so that the replica balances with rep at OUT. Two 5T stages share vbp, so one of
* them works anywhere in 0.3 to 1.0 V. The Miller capacitor splits the poles of vbp and rep.
xman1 an1 rep tailn VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ 5 uA pair, weak inversion for gain
xman2 vbp OUT tailn VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xman1
xmal1 an1 an1 VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ wide, so an1 sits high enough to keep xman1 saturated at OUT 1.0 V
xmal2 vbp an1 VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ matches xmal1
xmap1 ap1 rep tailp VDD12 sg13_lv_pmos w=1u l=1u ng=1 $ 5 uA pair for OUT below 0.55 V, narrow so that tailp and vbp can sit high at OUT 0.3 V
xmap2 vbp OUT tailp VDD12 sg13_lv_pmos w=1u l=1u ng=1 $ matches xmap1
xmapl1 ap1 ap1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ wide, so ap1 sits low enough to keep xmap1 saturated
xmapl2 vbp ap1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ matches xmapl1
Cw_vbp vbp VSS 5f $ 50 um Metal2

* DUMMY BUFFER
* Holds dummy at OUT, so the steered branch sees no step when it returns. The up and down
* currents' difference flows into dummy between pulses, and the buffer's output resistance turns
* it into an offset that the steered nodes carry into OUT. The buffer runs at 20 uA a pair, four
* times the replica amplifier's, to cut that offset.
xmbn1 bn1 OUT tailn2 VSS sg13_lv_nmos w=8u l=0.5u ng=4 $ n pair, the replica amplifier's density
xmbn2 dummy dummy tailn2 VSS sg13_lv_nmos w=8u l=0.5u ng=4 $ matches xmbn1
xmbl1 bn1 bn1 VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ long load for gain
xmbl2 dummy bn1 VDD12 VDD12 sg13_lv_pmos w=8u l=1u ng=4 $ matches xmbl1
xmbp1 bp1 OUT tailp2 VDD12 sg13_lv_pmos w=16u l=0.5u ng=8 $ p pair, four times its former 4u/0.5u with the current
xmbp2 dummy dummy tailp2 VDD12 sg13_lv_pmos w=16u l=0.5u ng=8 $ matches xmbp1
xmbpl1 bp1 bp1 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ long load for gain
xmbpl2 dummy bp1 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 $ matches xmbpl1
Cw_dummy dummy VSS 4f $ 40 um Metal2
* While only one side is steered to OUT, the other side's whole current flows into dummy, which
* the buffer's tail cannot supply. The capacitor holds dummy within a few mV for the error's
* duration, so the steered node does not collapse and take charge back from OUT when its switch closes.
xcdummy dummy VSS cap_cmim w=26u l=26u $ 1 pF, 55 uA for 100 ps moves it 5.5 mV

* SWITCH DRIVE
* Both output switches follow UP and DN, which leave the PFD with equal delays; UPB and DNB come
* later, from the other flip-flop output. Each dummy switch opens only after its output switch closes.
* At the end of a reset pulse the sharp edges on upon and dnx kicked upd and dnon up to 80 mV
* past VDD at fast, and dnon falling took dnd as far below VSS. Each of the three carries a MIM
* load. The load on upd delays the up dummy's turn-off, which adds static phase error (29.5 ps
* at slow with 10 fF there against 14.7 ps with 4 fF, pfdcp bench, schematic), so it is small.
xupon upon UP EN VDD12 VSS sg13g2_nand2_2
xupd upd upon VDD12 VSS sg13g2_inv_1
xdnx dnx DN EN VDD12 VSS sg13g2_nand2_1
xdnon dnon dnx VDD12 VSS sg13g2_inv_2
xdnd dnd dnon VDD12 VSS sg13g2_inv_1
xcupd upd VSS cap_cmim w=1.63u l=1.63u $ 4 fF, the least that holds upd in its rating at fast
xcdnd dnd VSS cap_cmim w=2.6u l=2.6u $ 10 fF, several times the off dummy gate's overlap
xcdnon dnon VSS cap_cmim w=3.16u l=3.16u $ 15 fF, delays the DN switch to match the UP switch's single gate

.ends cp_narrow
