.subckt tspc_div2 VDD12 VSS CLK RST OUT
* Every node is driven or held at all times and carries about FO4, with gate capacitors where
* the logic gives less. At FO1 or FO2 a neighbour's edge kicks a node further past its rail
* than the 60 mV between the fast supply (1.26 V) and the sg13_lv rating (1.32 V).

* CLOCK PAIR
* ck is CLK through an always-on transmission gate and ckb is CLK through an inverter, so both
* phases are one stage from CLK and a weak cross-coupled pair pulls the crossings together. A
* held node floats for as long as the phases are apart, so the skew sets its kick.
XMdp ck VSS CLK VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 $ always on, about the delay of XMcbp and XMcbn
XMdn ck VDD12 CLK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the same
XMcbp ckb CLK VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 $ into six gate devices, the cross pair and the wire
XMcbn ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the same
XMxap ckb ck VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ a third of the drivers, enough to align without stalling
XMxan ckb ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the same
XMxbp ck ckb VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ the same
XMxbn ck ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the same
XMckcn VSS ck VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 $ load for about FO4 on each phase
XMckcp VDD12 ck VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.3u ng=1 $ the same
XMcbcn VSS ckb VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 $ the same
XMcbcp VDD12 ckb VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.3u ng=1 $ the same
Cw_clk ck VSS 2f $ 10 um Metal2 inside the cell
Cw_clkb ckb VSS 2f $ the same

* RESET COMPLEMENT
XMrp rstb RST VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, RST is static in use
XMrn rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the same
XMcrn VSS rstb VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 $ load for about FO4, so RST's edge barely kicks rstb
XMcrp VDD12 rstb VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.3u ng=1 $ the same for a low rstb

* MASTER
* transparent while ck is low, fed from its own q_n
XMmn m ckb q_n VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ equal to its pmos so that the two channels' charge cancels at the clock edge
XMmp m ck q_n VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ the same
XMip mb m VDD12 VDD12 sg13_lv_pmos w=1.6u l=0.13u ng=1 $ into the slave gate, q's inverter and the keeper
XMin mb m VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ the same
XMcmn VSS mb VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 $ load for about FO4 while the slave is closed
XMcmp VDD12 mb VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.3u ng=1 $ the same for a low mb

* keeper, closed while ck is high, and RST clears m
XMkp mf mb VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds m only
XMkn mf mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the same
XMcfn VSS mf VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 $ load for about FO4, so mb's edge barely kicks mf
XMcfp VDD12 mf VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.3u ng=1 $ the same for a low mf
XMfn m ck mf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate, minimum
XMfp m ckb mf VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ the same
XMkrn m RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ outpulls the keeper, and holds m below the inverter threshold through an open master so the slave stays still in reset

* SLAVE
* transparent while ck is high
XMsn s ck mb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ passes mb well inside the high phase
XMsp s ckb mb VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 $ the same, wider for the weaker hole mobility
XMqp q s VDD12 VDD12 sg13_lv_pmos w=1.6u l=0.13u ng=1 $ into q_n and the keeper
XMqn q s VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ the same
XMcqn VSS q VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ load for about FO4
XMcqp VDD12 q VDD12 VDD12 sg13_lv_pmos w=1u l=0.3u ng=1 $ the same for a low q
XMsr s rstb VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets s while reset, minimum so its edge barely kicks s

* keeper, closed while ck is low
XMgp sf q VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds s only
XMgn sf q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ the same
XMcsn VSS sf VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ load for about FO4, as on mf
XMcsp VDD12 sf VDD12 VDD12 sg13_lv_pmos w=1u l=0.3u ng=1 $ the same for a low sf
XMtn s ckb sf VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ keeper gate
XMtp s ck sf VDD12 sg13_lv_pmos w=0.45u l=0.13u ng=1 $ the same

* OUTPUT
* q_n feeds the master back, so each rising CLK edge toggles q. The output stage is driven
* straight from s, the complement of q one gate early, so OUT follows CLK by three stages.
XMbp q_n q VDD12 VDD12 sg13_lv_pmos w=1.2u l=0.13u ng=1 $ into the master
XMbn q_n q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ the same
XMcon VSS q_n VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 $ load for about FO4
XMcop VDD12 q_n VDD12 VDD12 sg13_lv_pmos w=1u l=0.3u ng=1 $ the same for a low q_n
XMpo OUT s VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=2 $ PFD flip-flop, divide-by-2 and 60 um of wire
XMno OUT s VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 $ the same
Cw_out OUT VSS 10f $ 60 um Metal3 to the next divider or the PFD
.ends tspc_div2
