.subckt bandgap VDD33 VSS VBG

* PTAT CORE
* M1 and M2 share a gate, so the emitter nodes of Q1 and Q2 plus R1 sit at the same voltage
* and R1 carries VT ln(24).
XM3 pg pg VDD33 VDD33 sg13_hv_pmos w=80u l=16u ng=8 $ 10 uA, large area for matching
XM4 ng pg VDD33 VDD33 sg13_hv_pmos w=80u l=16u ng=8 $ same as M3
XM1 ng ng ea VSS sg13_hv_nmos w=40u l=16u ng=4 $ 10 uA, its offset is gained by R2/R1
XM2 pg ng eb VSS sg13_hv_nmos w=40u l=16u ng=4 $ same as M1
* Every HBT is split into instances, because the kit's mismatch model gives each instance its
* own 10% area spread whatever its size. Q2 carries 24 times the emitters of Q1, which also
* lowers the gain R2/R1 that the core's offsets see.
XQ1_0 ea ea VSS VSS npn13G2 Nx=1 $ unit emitters, diode
XQ1_1 ea ea VSS VSS npn13G2 Nx=1 $ unit 1 of Q1, one instance each for matching
XQ1_2 ea ea VSS VSS npn13G2 Nx=1 $ unit 2 of Q1, one instance each for matching
XQ1_3 ea ea VSS VSS npn13G2 Nx=1 $ unit 3 of Q1, one instance each for matching
XQ1_4 ea ea VSS VSS npn13G2 Nx=1 $ unit 4 of Q1, one instance each for matching
XQ1_5 ea ea VSS VSS npn13G2 Nx=1 $ unit 5 of Q1, one instance each for matching
XQ1_6 ea ea VSS VSS npn13G2 Nx=1 $ unit 6 of Q1, one instance each for matching
XQ1_7 ea ea VSS VSS npn13G2 Nx=1 $ unit 7 of Q1, one instance each for matching
XR1 eb rb VSS rppd w=1u l=31u b=0 $ VT ln24 over R1 sets 10 uA
XQ2_0 rb rb VSS VSS npn13G2 Nx=8 $ 24 times the emitters of Q1, diode
XQ2_1 rb rb VSS VSS npn13G2 Nx=8 $ unit 1 of Q2, one instance each for matching
XQ2_2 rb rb VSS VSS npn13G2 Nx=8 $ unit 2 of Q2, one instance each for matching
XQ2_3 rb rb VSS VSS npn13G2 Nx=8 $ unit 3 of Q2, one instance each for matching
XQ2_4 rb rb VSS VSS npn13G2 Nx=8 $ unit 4 of Q2, one instance each for matching
XQ2_5 rb rb VSS VSS npn13G2 Nx=8 $ unit 5 of Q2, one instance each for matching
XQ2_6 rb rb VSS VSS npn13G2 Nx=8 $ unit 6 of Q2, one instance each for matching
XQ2_7 rb rb VSS VSS npn13G2 Nx=8 $ unit 7 of Q2, one instance each for matching
XQ2_8 rb rb VSS VSS npn13G2 Nx=8 $ unit 8 of Q2, one instance each for matching
XQ2_9 rb rb VSS VSS npn13G2 Nx=8 $ unit 9 of Q2, one instance each for matching
XQ2_10 rb rb VSS VSS npn13G2 Nx=8 $ unit 10 of Q2, one instance each for matching
XQ2_11 rb rb VSS VSS npn13G2 Nx=8 $ unit 11 of Q2, one instance each for matching
XQ2_12 rb rb VSS VSS npn13G2 Nx=8 $ unit 12 of Q2, one instance each for matching
XQ2_13 rb rb VSS VSS npn13G2 Nx=8 $ unit 13 of Q2, one instance each for matching
XQ2_14 rb rb VSS VSS npn13G2 Nx=8 $ unit 14 of Q2, one instance each for matching
XQ2_15 rb rb VSS VSS npn13G2 Nx=8 $ unit 15 of Q2, one instance each for matching
XQ2_16 rb rb VSS VSS npn13G2 Nx=8 $ unit 16 of Q2, one instance each for matching
XQ2_17 rb rb VSS VSS npn13G2 Nx=8 $ unit 17 of Q2, one instance each for matching
XQ2_18 rb rb VSS VSS npn13G2 Nx=8 $ unit 18 of Q2, one instance each for matching
XQ2_19 rb rb VSS VSS npn13G2 Nx=8 $ unit 19 of Q2, one instance each for matching
XQ2_20 rb rb VSS VSS npn13G2 Nx=8 $ unit 20 of Q2, one instance each for matching
XQ2_21 rb rb VSS VSS npn13G2 Nx=8 $ unit 21 of Q2, one instance each for matching
XQ2_22 rb rb VSS VSS npn13G2 Nx=8 $ unit 22 of Q2, one instance each for matching
XQ2_23 rb rb VSS VSS npn13G2 Nx=8 $ unit 23 of Q2, one instance each for matching

* OUTPUT
XM5 VBG pg VDD33 VDD33 sg13_hv_pmos w=80u l=16u ng=8 $ copy of the core current
XR2 VBG rc VSS rppd w=1u l=137u b=0 $ PTAT drop cancels the Vbe slope
XQ3_0 rc rc VSS VSS npn13G2 Nx=1 $ Vbe term, diode
XQ3_1 rc rc VSS VSS npn13G2 Nx=1 $ unit 1 of Q3, one instance each for matching
XQ3_2 rc rc VSS VSS npn13G2 Nx=1 $ unit 2 of Q3, one instance each for matching
XQ3_3 rc rc VSS VSS npn13G2 Nx=1 $ unit 3 of Q3, one instance each for matching
XQ3_4 rc rc VSS VSS npn13G2 Nx=1 $ unit 4 of Q3, one instance each for matching
XQ3_5 rc rc VSS VSS npn13G2 Nx=1 $ unit 5 of Q3, one instance each for matching
XQ3_6 rc rc VSS VSS npn13G2 Nx=1 $ unit 6 of Q3, one instance each for matching
XQ3_7 rc rc VSS VSS npn13G2 Nx=1 $ unit 7 of Q3, one instance each for matching

* START-UP
* M9 copies the core current into S against the weak M6. Until the core runs near its current,
* S stays low and the inverter turns M8 on, which pulls the mirror gate down. VBG itself can't
* serve as the sense, because it sits at one Vbe even when the core is nearly off.
XM9 s pg VDD33 VDD33 sg13_hv_pmos w=40u l=16u ng=4 $ half of the core current, 5 uA
XM6 s VDD33 VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1 $ weak pull-down, about 2 uA
XMi1 k s VDD33 VDD33 sg13_hv_pmos w=0.5u l=1u ng=1 $ inverter
XMi2 k s VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ inverter
XM8 pg k VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 $ kick, long so the mirror gate slews gently

Cw_pg pg VSS 5f $ 50 um Metal2
.ends bandgap
