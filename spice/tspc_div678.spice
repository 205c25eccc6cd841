* Positive-edge TSPC flip-flop with reset. RST pulls the evaluated node low and cuts its
* precharge, so QB is held high and Q low whatever CLK does.
.subckt tspc_div678_ff VDD VSS CLK RST D Q QB

* input stage, transparent while CLK is low
XMp1 xa D VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.25p ps=5.68u pd=0.2u $ 2.5 um so x rises within half a cycle through two in series
XMp2 x CLK xa VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.25p ad=0.85p ps=0.2u pd=5.68u $ the same
XMn1 x D VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ pulls x low against no opposition

* precharge and evaluate
XMpr ya RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.2p ps=4.68u pd=0.2u $ wide so the reset cut barely slows the precharge
XMp3 y CLK ya VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.2p ad=0.68p ps=0.2u pd=4.68u $ precharges y within half a cycle at slow
XMn2 y x yb VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.15p ad=0.51p ps=0.2u pd=3.68u $ evaluates y well before the output stage can glitch
XMn3 yb CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.2p ps=4.68u pd=0.2u $ the same
XMnr y RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds y low while reset

* output latch
XMp4 QB y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the latch node and the Q inverter
XMn4 QB CLK qa VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.06p ad=0.204p ps=0.2u pd=1.88u $ weaker than the evaluate stack to keep the output glitch small
XMn5 qa y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.06p ps=1.88u pd=0.2u $ the same

* true output
XMp6 Q QB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives one flip-flop input and the feedback
XMn6 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ the same
.ends tspc_div678_ff

.subckt tspc_div678 VDD12 VSS CLK RST SEL0 SEL1 OUT

* RATIO DECODE
* div6 = SEL1 nor SEL0, div7 = SEL0 and not SEL1, div8 = SEL1, each with its complement
XMps0 sel0_n SEL0 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, minimum
XMns0 sel0_n SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMps1 div8_n SEL1 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, minimum
XMns1 div8_n SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMps2 div8 div8_n VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, minimum
XMns2 div8 div8_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMpa1 pa SEL1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u $ static select
XMpa2 div6 SEL0 pa VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.1p ad=0.34p ps=0.2u pd=2.68u $ static select
XMna1 div6 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMna2 div6 SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMpa3 div6_n div6 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, minimum
XMna3 div6_n div6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMpc1 pc SEL1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.1p ps=2.68u pd=0.2u $ static select
XMpc2 div7 sel0_n pc VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.1p ad=0.34p ps=0.2u pd=2.68u $ static select
XMnc1 div7 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMnc2 div7 sel0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum
XMpc3 div7_n div7 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static select, minimum
XMnc3 div7_n div7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static select, minimum

* JOHNSON FEEDBACK
* d1 is not q3 (6), not (q3 and q4) (7) or not q4 (8). The three state loops lie on one
* Johnson sequence, so a ratio change while running never leaves it. The 6 and 8 paths take
* the latch node straight through a transmission gate because a gate in that path misses
* the next edge at the slow corner.
XMng6 d1 div6 q3_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ passes the latch node to d1 inside half a cycle
XMpg6 d1 div6_n q3_n VDD12 sg13_lv_pmos w=1.5u l=0.13u ng=1 $ the same
XMng8 d1 div8 q4_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ the same
XMpg8 d1 div8_n q4_n VDD12 sg13_lv_pmos w=1.5u l=0.13u ng=1 $ the same
XMpn1 nand34 q3 VDD12 VDD12 sg13_lv_pmos w=1.5u l=0.13u ng=1 $ single pull-up, d1 rises fast
XMpn2 nand34 q4 VDD12 VDD12 sg13_lv_pmos w=1.5u l=0.13u ng=1 $ the same
XMnn1 nand34 q3 nn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.15p ps=3.68u pd=0.2u $ two in series, so wider
XMnn2 nn q4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.15p ad=0.51p ps=0.2u pd=3.68u $ the same
XMng7 d1 div7 nand34 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ the same as the other gates
XMpg7 d1 div7_n nand34 VDD12 sg13_lv_pmos w=1.5u l=0.13u ng=1 $ the same

* COUNTER
Xff1 VDD12 VSS CLK RST d1 q1 q1_n tspc_div678_ff
Xff2 VDD12 VSS CLK RST q1 q2 q2_n tspc_div678_ff
Xff3 VDD12 VSS CLK RST q2 q3 q3_n tspc_div678_ff
Xff4 VDD12 VSS CLK RST q3 q4 q4_n tspc_div678_ff
Cw_clk CLK VSS 6f $ 40 um Metal2 along the four flip-flops

* OUTPUT
* q1 is high for 3 of 6, 4 of 7 or 4 of 8 input cycles and rises on the first edge after reset
XMpo OUT q1_n VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=2 $ PFD flip-flop, divide-by-2 and 60 um of wire
XMno OUT q1_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 $ the same
Cw_out OUT VSS 10f $ 60 um Metal3 to the divide-by-2 and the PFD
.ends tspc_div678
