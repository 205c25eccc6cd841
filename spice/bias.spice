.subckt bias VDD33 VSS VBG PRESET VMID IB_RING IB_DIV IB_BUF IB_C2C IB_CPN IB_CPW IB_LSI

* AMPLIFIER BIAS
* A follower from VBG sets about 3.8 uA at tt (3.5 uA at slow, 4.5 uA at fast) for the amplifier
* tail. Its value follows Vth, which only the tail sees.
XMt1 tb VBG st VSS sg13_hv_nmos w=2u l=2u ng=1 $ follower, about 0.14 V over Rt
XRt st VSS VSS rppd w=1u l=140u b=0 $ 37 kohm, 3.8 uA
XMt2 tb tb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ tail mirror input, 2x min length
Cw_tb tb VSS 10f $ 100 um Metal2

* VOLTAGE TO CURRENT
* The loop holds VBG across Rref, so every copy is VBG/Rref and tracks the rppd of Rz.
XMa1 tx tb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ 3.8 uA tail, 1:1 with XMt2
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
* The copies' drains couple the GHz blocks back onto these gate lines. Without the decoupling
* the ring's copy sagged and the ring ran 3% slow at slow.
XCvbp vbp VDD33 cap_cmim w=58u l=58u $ 5 pF, about 100 ns with Rb
XCvcp vcp VDD33 cap_cmim w=58u l=58u $ 5 pF, as XCvbp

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
* VMID serves only the loop filter's preset switches, so the buffer runs only while PRESET is
* high and VMID floats otherwise. Its tail and pull-up mirror a local diode that the enable
* switches feed, so none of the shared bias lines sees the buffer start or stop.

* ENABLE
* PRESET is a 1.2 V level and drives hv gates directly. idle is its inverse at the VDD33 level.
XMe1 idle PRESET VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ holds idle under 0.1 V against 0.5 mA at 1.14 V of gate drive, slow and hot
XMe3 idle hold VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ as XMe1, on a delayed PRESET
* The delayed copy keeps the buffer on for a few ns after PRESET falls, until the preset switches
* have opened. Released at once, the buffer would pull VCTRL down by a further 5 mV at slow.
XRd PRESET hold VSS rppd w=1u l=190u b=0 $ 49 kohm, delays PRESET into XMe3
XCd hold VSS cap_cmim w=8u l=8u $ 0.1 pF, about 8 ns with the XMe3 gate
XRe buffer_gate idle VSS rppd w=1u l=17.5u b=0 $ 4.6 kohm, 0.5 mA through the local diode
XMe2 buffer_gate buffer_gate VDD33 VDD33 sg13_hv_pmos w=160u l=0.5u ng=16 $ local diode, 1/5 of the pull-up
XRh buffer_gate VDD33 VSS rppd w=1u l=190u b=0 $ 50 kohm, holds the diode off while PRESET is low

* AMPLIFIER
XMb1 bx buffer_gate VDD33 VDD33 sg13_hv_pmos w=40u l=0.5u ng=4 $ 125 uA tail, slews the Miller cap in a few ns
XMb2 bd VMID bx VDD33 sg13_hv_pmos w=20u l=1u ng=2 $ input pair, feedback side
XMb3 bo mref bx VDD33 sg13_hv_pmos w=20u l=1u ng=2 $ input pair, reference side
XMb4 bd bd VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1 $ load mirror at the pull-down's current density, so bd matches bo
XMb5 bo bd VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1 $ load mirror
XCc bo miller cap_cmim w=18u l=18u $ Miller, 0.5 pF
XRc miller VMID VSS rppd w=1u l=30u b=0 $ 7.8 kohm, zero near 40 MHz for the pole of Cz behind the switch
* While PRESET is low the pull-down's gate is tied to VMID, so the Miller cap starts from 0 V
* rather than from wherever VMID has drifted.
XMb8 bo idle VMID VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ tie, small as it carries no current

* OUTPUT
* Class A while enabled: the pull-up gives 2.5 mA and the NMOS takes what the load does not, so
* the buffer sources and sinks the 1.5 mA that Cz draws through the switches when it starts
* 0.3 V from VMID.
XMb6 VMID bo VSS VSS sg13_hv_nmos w=200u l=0.5u ng=20 $ pull-down, 4 mA with bo at 1.1 V
XMb7 VMID buffer_gate VDD33 VDD33 sg13_hv_pmos w=800u l=0.5u ng=80 $ 2.5 mA pull-up, 5 copies of the diode
.ends bias
