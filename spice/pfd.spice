.subckt pfd VDD12 VSS REF FB RST UP UPB DN DNB

* FLIP-FLOPS
xff_up up_q up_qn REF VDD12 rst_b VDD12 VSS sg13g2_dfrbp_1 $ smallest, light load on REF
xff_dn dn_q dn_qn FB VDD12 rst_b VDD12 VSS sg13g2_dfrbp_1 $ same as the UP side
* Q is unused. Its output stage kicks it 80 mV past VDD12 when the reset lands, unless it is loaded.
xcuq up_q VSS cap_cmim w=4u l=4u $ 24 fF, holds Q within 30 mV of the rail at fast
xcdq dn_q VSS cap_cmim w=4u l=4u $ same as the UP side

* RESET DELAY
* The kit flip-flop takes 200 to 300 ps from RESET_B to Q, so the outputs are gated by clr and
* the flip-flops only follow. An rppd and cap_cmim delay on each input of the NOR sets most of
* the pulse, because it moves less over the corners than gate delay does. The delay is taken
* from QN, so that a single NOR gives clr and its series PMOS make a slow rising edge, which
* kicks UP and DN less through their gates.
xcupq up_qn VSS cap_cmim w=1.5u l=1.5u $ 3.4 fF, damps the QN overshoot
xrup up_qn up_rc VSS rppd w=0.5u l=22u b=0 $ 11 kohm, with xcup sets most of the pulse
xcup up_rc VSS cap_cmim w=1.5u l=1.5u $ 3.4 fF
xcdnq dn_qn VSS cap_cmim w=1.5u l=1.5u $ same as the UP side
xrdn dn_qn dn_rc VSS rppd w=0.5u l=22u b=0 $ same as the UP side
xcdn dn_rc VSS cap_cmim w=1.5u l=1.5u $ same as the UP side
xclr clr up_rc dn_rc VDD12 VSS sg13g2_nor2_2 $ drives four gate inputs and the reset gate
* The rising rc nodes end the clear and kick clr past VDD12 through the NOR's gates. These
* pull-downs follow QN, so they are on before that kick and off before clr has to rise.
xmcu clr up_qn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, light load on QN
xmcd clr dn_qn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as xmcu
xrst rst_b clr RST VDD12 VSS sg13g2_nor2_1 $ off the pulse path, so the smallest
Cw_clr clr VSS 2f $ 20 um Metal1
Cw_rst rst_b VSS 3f $ 30 um Metal1 to both flip-flops

* OUTPUTS
* RST needs no gate here, because the cleared flip-flops hold up_qn and dn_qn high.
xup UP up_qn clr VDD12 VSS sg13g2_nor2_2 $ drives the pump and lsi inputs
xupb UPB UP VDD12 VSS sg13g2_inv_2 $ same drive as UP
xdn DN dn_qn clr VDD12 VSS sg13g2_nor2_2 $ same as UP
xdnb DNB DN VDD12 VSS sg13g2_inv_2 $ same as UPB
.ends
