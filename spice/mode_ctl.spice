.subckt mode_ctl VDD12 VSS S REF200 REF100 CLR FORCE_W FORCE_N NARROW WIDE FBRST

* CLOCKS
xref200b ref200_b REF200 VDD12 VSS sg13g2_inv_1 $ smallest, light load on REF200
xref100b ref100_b REF100 VDD12 VSS sg13g2_inv_1 $ smallest, light load on REF100

* CLEAR
* FORCE_N overrides CLR, and FORCE_W overrides both, so xsync is cleared by FORCE_W or by CLR
* while FORCE_N is low. Two small NOR gates give that from clr_b.
* clr_only, rst_b and req each drive one gate, so at fast a sharp FORCE_N or FORCE_W edge kicked
* them up to 90 mV past a rail through the gates' overlap capacitance. Each carries 10 fF.
xclrb clr_b CLR VDD12 VSS sg13g2_inv_1 $ smallest, latch reset and one gate input
xclrn clr_only clr_b FORCE_N VDD12 VSS sg13g2_nor2_1
xrstb rst_b clr_only FORCE_W VDD12 VSS sg13g2_nor2_1
xcclr clr_only VSS cap_cmim w=2.6u l=2.6u $ 10 fF, doubles the node's load
xcrst rst_b VSS cap_cmim w=2.6u l=2.6u $ as xcclr

* LOCK LATCH
* A level latch, so S already high when CLR falls is still taken. FORCE_W leaves it set, so a
* latch set under FORCE_W hands over once FORCE_W falls.
xseen s_seen VDD12 S clr_b VDD12 VSS sg13g2_dlhrq_1

* REQUEST
xreq req s_seen FORCE_N VDD12 VSS sg13g2_or2_1 $ smallest, one flip-flop input
xcreq req VSS cap_cmim w=2.6u l=2.6u $ as xcclr, against the or2's fast inner stage

* HANDOVER
* Both flip-flops run on the falling edge of REF200. The first one resynchronises the request,
* the second sets only while REF100 is low and then holds itself. FORCE_N and a falling FORCE_W
* take the same path as S, so NARROW rises only at the aligned instant.
xsync s_sync ref200_b req rst_b VDD12 VSS sg13g2_dfrbpq_1
xnext nar_d s_sync ref100_b nar VDD12 VSS sg13g2_a21o_1

* s_sync clears xnar, so the loop goes wide one REF200 edge after the request is gone, and at once
* when rst_b clears s_sync, because going wide needs no alignment. s_sync releases xnar just after
* a clock edge at which nar_d is still low, so that edge can't set it.
xnar nar ref200_b nar_d s_sync VDD12 VSS sg13g2_dfrbpq_1

* OUTPUTS
xnarrow NARROW nar VDD12 VSS sg13g2_buf_2 $ drives the narrow pump enable across the block
xwide WIDE nar VDD12 VSS sg13g2_inv_2 $ wide pump enable and the Rs switch
xfbrst FBRST nar VDD12 VSS sg13g2_inv_2 $ divider and narrow PFD resets
Cw_nar nar VSS 2f $ 20 um Metal1
.ends
