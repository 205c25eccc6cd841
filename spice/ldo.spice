.subckt ldo VDD33 VDD12 VSS VBG VREG PGOOD_N

* REFERENCE FILTER
* The loop crosses over near 10 MHz, so VBG ripple inside that bandwidth would reach VREG with
* a gain of 2.4. A 300 kHz filter keeps VDD33 ripple carried on VBG out of the amplifier.
XRf VBG vbgf VSS rppd w=0.5u l=360u b=0 $ 190 kohm
XCf vbgf VSS cap_cmim w=42u l=42u $ 2.6 pF, 0.3 MHz with Rf

* AMPLIFIER BIAS
* A follower from VBG gives about 3.3 uA. Only the bias, not VREG, follows its Vth. It takes VBG
* before the filter, because a bias that lags VBG at start-up stalled the transient in a few
* mismatch samples.
XMt1 pb VBG st VSS sg13_hv_nmos w=2u l=2u ng=1 $ follower, about 0.15 V over Rt
XRt st VSS VSS rppd w=0.5u l=90u b=0 $ 48 kohm
XMt2 pb pb VDD33 VDD33 sg13_hv_pmos w=5u l=2u ng=1 $ tail mirror input, 2x min length
Cw_pb pb VSS 10f $ 100 um Metal2

* ERROR AMPLIFIER, FIRST STAGE
* PMOS pair at 1.05 V common mode, the filtered VBG on the diode side and the divider on the
* output side.
XMa1 tx pb VDD33 VDD33 sg13_hv_pmos w=60u l=2u ng=12 $ 40 uA tail
XMa2 ad vbgf tx VDD33 sg13_hv_pmos w=120u l=2u ng=12 $ input pair, wide for gm near weak inversion, long for offset
XMa3 n1 fb tx VDD33 sg13_hv_pmos w=120u l=2u ng=12 $ input pair
XMa4 ad ad VSS VSS sg13_hv_nmos w=48u l=4u ng=1 $ load mirror, 20 uA a side
XMa5 n1 ad VSS VSS sg13_hv_nmos w=48u l=4u ng=1 $ load mirror

* COMPENSATION
* Above the zero of Rc and Cc (2 MHz) the first stage is flat at gm times Rc, about 2.4, and the
* loop crosses over on the 1 nF output capacitor at 7 to 25 MHz. Rc is kept low so that the pole
* of n1 stays near 30 MHz at fast. The integrator's tail decays with Rc times Cc (80 ns).
XRc n1 nc VSS rppd w=1u l=41u b=0 $ 11 kohm
XCc nc VSS cap_cmim w=70u l=70u $ 7.4 pF

* SECOND STAGE AND PASS DEVICE
* Md and the pass device form a 1:25 mirror, so the pass gate sits one Vsg under VDD33 and
* follows it at every frequency. The ratio keeps the gate pole well above the crossover.
XMn2 g n1 VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 $ 0.8 mA at 20 mA load, short for a small n1 load
XMd g g VDD33 VDD33 sg13_hv_pmos w=80u l=0.5u ng=8 $ 1/25 of the pass device
XMp VREG g VDD33 VDD33 sg13_hv_pmos w=2000u l=0.5u ng=200 $ 20 mA with 0.5 V dropout
Cw_g g VSS 20f $ 200 um Metal2 along the pass device

* OUTPUT CAPACITOR AND DIVIDER
* 1 nF in four plates, 0.67 mm2 over the blocks.
XCo1 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XCo2 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XCo3 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XCo4 VREG VSS cap_cmim w=410u l=410u $ 252 pF
XRd1 VREG tap VSS rppd w=1u l=52.2u b=0 $ upper divider
XRd2 tap fb VSS rppd w=1u l=3.5u b=0 $ sets the power-good threshold
XRd3 fb VSS VSS rppd w=1u l=40u b=0 $ VREG = 2.5 V at fb = VBG
XCff VREG fb cap_cmim w=40u l=40u $ 2.4 pF, cancels the pole of the divider on the pair's gate
XRbl VREG VSS VSS rppd w=4u l=152u b=0 $ 0.25 mA bleeder, keeps the loop stable with no load
Cw_vreg VREG VSS 100f $ 1 mm Metal3 to the blocks

* POWER-GOOD COMPARATOR
* tap reaches VBG when VREG passes 2.3 V. Mg3 holds pgate low with VDD33 at 0 V. While VDD33
* ramps up, Mg1 can lift pgate before Mg3 conducts and the comparator is biased, so PGOOD_N can
* pull low for a short pulse before VREG rises.
XMc1 cx pb VDD33 VDD33 sg13_hv_pmos w=5u l=2u ng=1 $ 3.3 uA tail
XMc2 cd VBG cx VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ input pair
XMc3 c1 tapf cx VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ input pair
XMc4 cd cd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ load mirror
XMc5 c1 cd VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ load mirror
* A 0.2 us filter on the comparator's input keeps a large load step from dropping power good
* and restarting the sequencer. Its resistor is large so that it barely loads the divider.
XRpf tap tapf VSS rppd w=0.5u l=377u b=0 $ 200 kohm
XCpf tapf VSS cap_cmim w=26u l=26u $ 1 pF
XMg1 pgate pb VDD33 VDD33 sg13_hv_pmos w=10u l=2u ng=1 $ pull-up, twice the tail
XMg2 pgate c1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ pulls pgate low below the threshold
XMg3 pgate VDD33 VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1 $ weak pull-down, about 2 uA

* OPEN DRAIN
XMod PGOOD_N pgate VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 $ under 0.1 V at 20 uA
XRpu VDD12 PGOOD_N VSS rppd w=0.5u l=114u b=0 $ 60 kohm pull-up to VDD12
.ends ldo
