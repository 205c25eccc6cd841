.subckt pfd VDD12 VSS REF FB RST UP UPB DN DNB

* FLIP-FLOPS
xff_up up_q up_qn REF VDD12 rst_b VDD12 VSS sg13g2_dfrbp_1 $ smallest, light load on REF
xff_dn dn_q dn_qn FB VDD12 rst_b VDD12 VSS sg13g2_dfrbp_1 $ same as the UP side

* RESET DELAY
* The kit flip-flop takes 200 to 300 ps from RESET_B to Q, so the outputs are gated by clr and
* the flip-flops only follow. An rppd and cap_cmim delay on each input of the AND sets most of
* the pulse, because it moves less over the corners than gate delay does. The slow edges at the
* NAND also keep its output from bouncing past the rails, as it does when two sharp edges meet.
xcupq up_q VSS cap_cmim w=1.5u l=1.5u $ 3.4 fF, damps the Q overshoot
xrup up_q up_rc VSS rppd w=0.5u l=13u b=0 $ 7 kohm
xcup up_rc VSS cap_cmim w=1.5u l=1.5u $ 3.4 fF
xcdnq dn_q VSS cap_cmim w=1.5u l=1.5u $ same as the UP side
xrdn dn_q dn_rc VSS rppd w=0.5u l=13u b=0 $ same as the UP side
xcdn dn_rc VSS cap_cmim w=1.5u l=1.5u $ same as the UP side
xboth both_b up_rc dn_rc VDD12 VSS sg13g2_nand2_2 $ strong, holds both_b against kicks
xcboth both_b VSS cap_cmim w=1.5u l=1.5u $ 3.4 fF, holds both_b against the kick from clr
xclr clr both_b VDD12 VSS sg13g2_inv_2 $ drives four gate inputs and the reset gate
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
