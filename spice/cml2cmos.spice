.subckt cml2cmos VREG VDD12 VSS IB_C2C INP INN OUT

* BIAS
* 20 uA ends in a degenerated diode and is copied about 22 times into each follower. The
* emitter resistors set the ratio, so it does not rest on Vbe matching at 20:1 density.
XQd IB_C2C IB_C2C ed VSS npn13G2 Nx=1 $ one emitter at 20 uA
XRd ed VSS VSS rppd w=0.5u l=58u b=0 $ 30 kohm, 0.6 V of degeneration
XQsp ep IB_C2C esp VSS npn13G2 Nx=2 $ about 0.4 mA, two emitters for the density
XRsp esp VSS VSS rppd w=2u l=8.5u b=0 $ 1.1 kohm, 0.5 V against 30 kohm times 20 uA
XQsn en IB_C2C esn VSS npn13G2 Nx=2 $ the same
XRsn esn VSS VSS rppd w=2u l=8.5u b=0 $ the same
Cw_ib IB_C2C VSS 5f $ 30 um Metal2 to the sources

* SOURCE FOLLOWERS
* Thick-oxide followers take the whole 1.05 V input range from VREG, where an HBT follower
* would see more than 1.5 V from collector to emitter at the lowest input.
XMfp VREG INP ep VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ gm for the coupling load at 2.5 GHz, small gate load
XMfn VREG INN en VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ the same, so the divider sees equal loads
Cw_ep ep VSS 3f $ 20 um Metal2 to the coupling capacitor
Cw_en en VSS 3f $ 20 um Metal2 to the coupling capacitor

* COUPLING
* the capacitors keep the 2.5 V side off the lv gates
XCcp ep ap cap_cmim w=10u l=10u $ 150 fF, several times the receiver input
XCcn en an cap_cmim w=10u l=10u $ the same

* SELF-BIASED RECEIVER
* the feedback resistor holds each input at its own inverter's threshold. The first stage
* is wide because at ss and -40 C both its devices sit near threshold at 0.57 V, where only
* width buys gain against the fixed loads.
XRfp ap s1p VSS rppd w=0.5u l=48u b=0 $ 25 kohm, settles the bias in about 10 ns
XMp1p s1p ap VDD12 VDD12 sg13_lv_pmos w=6u l=0.13u ng=2 $ 2:1 puts the threshold near 0.6 V
XMn1p s1p ap VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ wide for gain at ss and -40 C
XRfn an s1n VSS rppd w=0.5u l=48u b=0 $ the same
XMp1n s1n an VDD12 VDD12 sg13_lv_pmos w=6u l=0.13u ng=2 $ copy of the INP side
XMn1n s1n an VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ copy of the INP side

* The INN side ends after its second stage. It gives the divider the same load on both
* outputs and the INP path its neutralizing edges, and the output path takes INP alone.

* second stage, same ratio so its threshold matches the first stage's output centre
XMp2p s2p s1p VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=1 $ same ratio as the first stage
XMn2p s2p s1p VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ the same
XMp2n s2n s1n VDD12 VDD12 sg13_lv_pmos w=3u l=0.13u ng=1 $ copy of the INP side
XMn2n s2n s1n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ copy of the INP side

* NEUTRALIZATION
* At fast and -40 C a rail-to-rail input edge kicked the second and third stages' outputs up
* to 74 mV past VDD12 through the gate-drain overlap. Each capacitor brings the complementary
* edge from the other side onto that output, which cancels most of the kick. The loop through
* both sides' capacitors is positive, so they stay at the kit minimum to avoid the hysteresis
* that once stopped the receiver at slow.
XCn2p s1n s2p cap_cmim w=1.14u l=1.14u $ 2 fF, kit minimum
XCn2n s1p s2n cap_cmim w=1.14u l=1.14u $ the same, keeps s2n inside the rails
XCn3p s2n s3p cap_cmim w=1.14u l=1.14u $ the same

* third stage
XMp3p s3p s2p VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 $ fanout 4, a slower edge kicks OUT less through the driver
XMn3p s3p s2p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ the same

* OUTPUT
* OUT follows INP
XMp4p OUT s3p VDD12 VDD12 sg13_lv_pmos w=8u l=0.13u ng=2 $ 40 fF of divider clock in under 30 ps
XMn4p OUT s3p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ the same
Cw_out OUT VSS 8f $ 50 um Metal2 to the divider clock
.ends cml2cmos
