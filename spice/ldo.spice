.subckt ldo VDD33 VDD12 VSS VBG VREG PGOOD_N

* AMPLIFIER BIAS
* A follower from VBG gives about 4 uA for the tails. Only the bias, not VREG, follows its Vth.
XMt1 pb VBG st VSS sg13_hv_nmos w=2u l=2u ng=1 $ follower, about 0.4 V over Rt
XRt st VSS VSS rppd w=0.5u l=180u b=0 $ 95 kohm, about 4 uA
XMt2 pb pb VDD33 VDD33 sg13_hv_pmos w=5u l=2u ng=1 $ tail mirror input, 2x min length
Cw_pb pb VSS 10f $ 100 um Metal2

* ERROR AMPLIFIER, FIRST STAGE
* PMOS pair at 1.05 V common mode, VBG on the diode side and the divider on the output side.
XMa1 tx pb VDD33 VDD33 sg13_hv_pmos w=5u l=2u ng=1 $ 4 uA tail
XMa2 ad VBG tx VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ input pair, long for offset
XMa3 n1 fb tx VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ input pair
XMa4 ad ad VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ load mirror
XMa5 n1 ad VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ load mirror

* COMPENSATION
* The zero of Rc and Cc turns the first stage flat above about 200 kHz, so the loop crosses
* over on the single pole of the 1 nF output capacitor at every load.
XRc n1 nc VSS rppd w=1u l=90u b=0 $ 24 kohm
XCc nc VSS cap_cmim w=104u l=104u $ 16 pF

* SECOND STAGE AND PASS DEVICE
* Md and the pass device form a 1:100 mirror, so the pass gate sits one Vsg under VDD33 and
* follows it at every frequency.
XMn2 g n1 VSS VSS sg13_hv_nmos w=20u l=1u ng=2 $ 200 uA at 20 mA load
XMd g g VDD33 VDD33 sg13_hv_pmos w=20u l=0.5u ng=2 $ 1/100 of the pass device, short to keep the gate pole high
XMp VREG g VDD33 VDD33 sg13_hv_pmos w=2000u l=0.5u ng=200 $ 20 mA with 0.5 V dropout
Cw_g g VSS 20f $ 200 um Metal2 along the pass device
XCt g VDD33 cap_cmim w=60u l=60u $ 5.4 pF ties the pass gate to VDD33

* OUTPUT CAPACITOR AND DIVIDER
* 1 nF in four plates, 0.67 mm2 over the blocks.
XCo1 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XCo2 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XCo3 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XCo4 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XRd1 VREG tap VSS rppd w=1u l=52.2u b=0 $ upper divider
XRd2 tap fb VSS rppd w=1u l=3.5u b=0 $ sets the power-good threshold
XRd3 fb VSS VSS rppd w=1u l=40u b=0 $ VREG = 2.5 V at fb = VBG
XRbl VREG VSS VSS rppd w=4u l=76u b=0 $ 0.5 mA bleeder holds the loop's crossover at no load
Cw_vreg VREG VSS 100f $ 1 mm Metal3 to the blocks

* POWER-GOOD COMPARATOR
* tap reaches VBG when VREG passes 2.3 V. Mg3 holds pgate low whenever the comparator is not
* biased, so a missing VDD33 reads as not good.
XMc1 cx pb VDD33 VDD33 sg13_hv_pmos w=5u l=2u ng=1 $ 4 uA tail
XMc2 cd VBG cx VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ input pair
XMc3 c1 tap cx VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ input pair
XMc4 cd cd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ load mirror
XMc5 c1 cd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ load mirror
XMg1 pgate pb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ 8 uA pull-up
XMg2 pgate c1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ pulls pgate low below the threshold
XMg3 pgate VDD33 VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1 $ weak pull-down, about 2 uA

* OPEN DRAIN
XMod PGOOD_N pgate VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 $ under 0.1 V at 20 uA
XRpu VDD12 PGOOD_N VSS rppd w=0.5u l=114u b=0 $ 60 kohm pull-up to VDD12
.ends ldo
