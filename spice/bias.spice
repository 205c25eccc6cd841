.subckt bias VDD33 VSS VBG VMID IB_RING IB_DIV IB_BUF IB_C2C IB_CPN IB_CPW IB_LSI

* AMPLIFIER BIAS
* A follower from VBG sets about 10 uA for both amplifier tails. Its value follows Vth, which
* only the tails see.
XMt1 tb VBG st VSS sg13_hv_nmos w=2u l=2u ng=1 $ follower, about 0.4 V over Rt
XRt st VSS VSS rppd w=1u l=140u b=0 $ 37 kohm, 10 uA
XMt2 tb tb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ tail mirror input, 2x min length
Cw_tb tb VSS 10f $ 100 um Metal2

* VOLTAGE TO CURRENT
* The loop holds VBG across Rref, so every copy is VBG/Rref and tracks the rppd of Rz.
XMa1 tx tb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA tail
XMa2 ad VBG tx VDD33 sg13_hv_pmos w=2u l=2u ng=1 $ input pair, narrow to lift tx above the Mvi gate
XMa3 ao x tx VDD33 sg13_hv_pmos w=2u l=2u ng=1 $ input pair
XMa4 ad ad VSS VSS sg13_hv_nmos w=4u l=8u ng=1 $ load mirror, long for a low offset
XMa5 ao ad VSS VSS sg13_hv_nmos w=4u l=8u ng=1 $ load mirror
XCa ao VSS cap_cmim w=10u l=10u $ dominant pole, 0.15 pF
XMvi vcp ao x VSS sg13_hv_nmos w=40u l=1u ng=4 $ 20 uA reference, wide for a low Vgs
XRref x VSS VSS rppd w=1u l=200u b=0 $ VBG / 20 uA

* REFERENCE MIRROR
* Rb drops about 0.4 V, which biases every cascode gate (vcp) under the mirror gate (vbp).
XMr vra vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ 20 uA, 2x min length
XMrc vbp vcp vra VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode, wide for a low Vsg
XRb vbp vcp VDD33 rppd w=1u l=76u b=0 $ 20 kohm, cascode bias
Cw_vbp vbp VSS 40f $ 400 um Metal2 along the copies
Cw_vcp vcp VSS 40f $ 400 um Metal2 along the copies

* CURRENT COPIES
XMo1 o1 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ ring, 1:1
XMc1 IB_RING vcp o1 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XMo2 o2 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ divider, 1:1
XMc2 IB_DIV vcp o2 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XMo3 o3 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ output buffer, 1:1
XMc3 IB_BUF vcp o3 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XMo4 o4 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ cml2cmos, 1:1
XMc4 IB_C2C vcp o4 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XMo5 o5 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ narrow pump, 1:1
XMc5 IB_CPN vcp o5 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XMo6 o6 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ wide pump, 1:1
XMc6 IB_CPW vcp o6 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XMo7 o7 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ indicator, 1:1
XMc7 IB_LSI vcp o7 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode

* VMID REFERENCE
XMo8 o8 vbp VDD33 VDD33 sg13_hv_pmos w=20u l=2u ng=2 $ 20 uA into Rmid
XMc8 mref vcp o8 VDD33 sg13_hv_pmos w=40u l=1u ng=4 $ cascode
XRmid mref VSS VSS rppd w=1u l=115u b=0 $ ratio to Rref puts VMID at 0.6 V

* VMID BUFFER
* Class A: the pull-up source gives 1.3 mA and the NMOS takes what the load does not, so the
* buffer sources and sinks 1 mA.
XMb1 bx tb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA tail
XMb2 bd VMID bx VDD33 sg13_hv_pmos w=10u l=1u ng=1 $ input pair, feedback side
XMb3 bo mref bx VDD33 sg13_hv_pmos w=10u l=1u ng=1 $ input pair, reference side
XMb4 bd bd VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ load mirror
XMb5 bo bd VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ load mirror
XMb6 VMID bo VSS VSS sg13_hv_nmos w=100u l=0.5u ng=10 $ 1.3 mA pull-down
XMb7 pu vbp VDD33 VDD33 sg13_hv_pmos w=1300u l=2u ng=130 $ 65 copies of 20 uA
XMb8 VMID vcp pu VDD33 sg13_hv_pmos w=2600u l=1u ng=130 $ cascode
XCc bo VMID cap_cmim w=30u l=30u $ Miller, 1.35 pF
.ends bias
