.subckt mode_ctl VDD12 VSS S REF200 REF100 CLR FORCE_W FORCE_N NARROW WIDE FBRST

* CLEAR AND CLOCKS
xclrb clr_b CLR VDD12 VSS sg13g2_inv_1 $ smallest, three reset pins
xref200b ref200_b REF200 VDD12 VSS sg13g2_inv_1 $ smallest, light load on REF200
xref100b ref100_b REF100 VDD12 VSS sg13g2_inv_1 $ smallest, light load on REF100

* LOCK LATCH
* A level latch, so S already high when CLR falls is still taken
xseen s_seen VDD12 S clr_b VDD12 VSS sg13g2_dlhrq_1

* HANDOVER
* Both flip-flops run on the falling edge of REF200. The first one resynchronises s_seen, the
* second sets only while REF100 is low and then holds itself.
xsync s_sync ref200_b s_seen clr_b VDD12 VSS sg13g2_dfrbpq_1
xnext nar_d s_sync ref100_b nar VDD12 VSS sg13g2_a21o_1
xnar nar ref200_b nar_d clr_b VDD12 VSS sg13g2_dfrbpq_1

* OVERRIDES
* FORCE_W wins over FORCE_N
xany any_b FORCE_N nar VDD12 VSS sg13g2_nor2_1
xmode narrow_i FORCE_W any_b VDD12 VSS sg13g2_nor2_1

* OUTPUTS
xnarrow NARROW narrow_i VDD12 VSS sg13g2_buf_2 $ drives the narrow pump enable across the block
xwide WIDE narrow_i VDD12 VSS sg13g2_inv_2 $ wide pump enable and the Rs switch
xfbrst FBRST narrow_i VDD12 VSS sg13g2_inv_2 $ divider and narrow PFD resets
Cw_narrow_i narrow_i VSS 2f $ 20 um Metal1
.ends
