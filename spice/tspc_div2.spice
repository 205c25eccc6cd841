.subckt tspc_div2 VDD12 VSS CLK RST OUT

* input stage, transparent while CLK is low, fed from its own output latch
XMp1 xa q_n VDD12 VDD12 sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.25p ps=5.68u pd=0.2u $ 2.5 um so x rises within half a cycle through two in series
XMp2 x CLK xa VDD12 sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.25p ad=0.85p ps=0.2u pd=5.68u $ the same
XMn1 x q_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ pulls x low against no opposition

* precharge and evaluate
* RST pulls y low and cuts its precharge, which holds q_n high and OUT low
XMpr ya RST VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.2p ps=4.68u pd=0.2u $ wide so the reset cut barely slows the precharge
XMp3 y CLK ya VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.2p ad=0.68p ps=0.2u pd=4.68u $ precharges y within half a cycle at slow
XMn2 y x yb VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.15p ad=0.51p ps=0.2u pd=3.68u $ evaluates y well before the output stage can glitch
XMn3 yb CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.2p ps=4.68u pd=0.2u $ the same
XMnr y RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds y low while reset

* output latch
XMp4 q_n y VDD12 VDD12 sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the latch node and the Q inverter
XMn4 q_n CLK qa VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.06p ad=0.204p ps=0.2u pd=1.88u $ weaker than the evaluate stack to keep the output glitch small
XMn5 qa y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.06p ps=1.88u pd=0.2u $ the same

* OUTPUT
XMpo OUT q_n VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=2 $ PFD flip-flop, divide-by-2 and 60 um of wire
XMno OUT q_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 $ the same
Cw_out OUT VSS 10f $ 60 um Metal3 to the next divider or the PFD
.ends tspc_div2
