* Mostrel analog core. The logic (mostrel_ctrl) drives the pins from SEL0 to FORCE_N and reads
* PGOOD_N, NARROW and FB200. FB100 goes to no logic input, and the loop bench measures the narrow
* PFD's phase on it.
.subckt mostrel VDD33 VDD12 VSS REF_CLK CLK_OUT_P CLK_OUT_N CFG_CLK
+ SEL0 SEL1 B0 B1 B2 DIVRST WPFD_RST PRESET CLR FORCE_W FORCE_N
+ PGOOD_N NARROW FB200 FB100

* SUPPLY AND BIAS
xbg VDD33 VSS VBG bandgap
xbias VDD33 VSS VBG PRESET VMID IB_RING IB_DIV IB_BUF IB_C2C IB_CPN IB_CPW IB_LSI bias
xldo VDD33 VDD12 VSS VBG VREG PGOOD_N ldo

* REFERENCE DIVIDERS
xref2 VDD12 VSS REF_CLK VSS REF200 tspc_div2
xref4 VDD12 VSS REF200 VSS CFG_CLK tspc_div2

* OSCILLATOR AND OUTPUT
xring VREG VSS VCTRL B0 B1 B2 IB_RING RING_P RING_N ring
xbuf VREG VSS IB_BUF RING_P RING_N CLK_OUT_P CLK_OUT_N cml_buf

* FEEDBACK CHAIN
xdiv2 VREG VSS IB_DIV RING_P RING_N DIV_P DIV_N cml_div2
xc2c VREG VDD12 VSS IB_C2C DIV_P DIV_N FB1600 cml2cmos
xdiv8 VDD12 VSS FB1600 DIVRST SEL0 SEL1 FB200 tspc_div678
xfb2 VDD12 VSS FB200 FBRST FB100 tspc_div2

* WIDE LOOP
xpfdw VDD12 VSS REF200 FB200 WPFD_RST UPW UPWB DNW DNWB pfd
xcpw VDD12 VSS IB_CPW WIDE UPW UPWB DNW DNWB VCTRL cp_wide
xlsi VDD12 VSS UPW DNW IB_LSI CLR S lsi

* NARROW LOOP
xpfdn VDD12 VSS CFG_CLK FB100 FBRST UPN UPNB DNN DNNB pfd
xcpn VDD12 VSS IB_CPN NARROW UPN UPNB DNN DNNB VCTRL cp_narrow

* MODE AND FILTER
xmode VDD12 VSS S REF200 CFG_CLK CLR FORCE_W FORCE_N NARROW WIDE FBRST mode_ctl
xlf VDD12 VREG VSS VCTRL VMID WIDE PRESET loop_filter

* WIRE LOADS
* Long nets between blocks, estimated from a floorplan of about 0.9 mm by 0.9 mm.
Cw_vctrl VCTRL VSS 20f $ 200 um Metal3, filter to ring
Cw_vreg VREG VSS 0.5p $ supply grid over the blocks, Metal5 and TopMetal1
Cw_ring_p RING_P VSS 8f $ 80 um Metal3, ring to divider and buffer
Cw_ring_n RING_N VSS 8f $ 80 um Metal3
Cw_ref200 REF200 VSS 15f $ 150 um Metal2, reference divider to wide PFD and mode_ctl
Cw_ref100 CFG_CLK VSS 25f $ 250 um Metal2, to narrow PFD, mode_ctl and the logic
Cw_fb200 FB200 VSS 15f $ 150 um Metal2, divider to wide PFD
Cw_fb100 FB100 VSS 10f $ 100 um Metal2
Cw_updn_w UPW VSS 10f $ 100 um Metal2, wide PFD to pump and lsi
Cw_dndn_w DNW VSS 10f $ 100 um Metal2
Cw_upn UPN VSS 10f $ 100 um Metal2, narrow PFD to pump
Cw_dnn DNN VSS 10f $ 100 um Metal2
Cw_narrow NARROW VSS 15f $ 150 um Metal2, mode_ctl to the narrow pump and the pin
Cw_wide WIDE VSS 20f $ 200 um Metal2, mode_ctl to the wide pump and the Rs switch
Cw_fbrst FBRST VSS 15f $ 150 um Metal2, mode_ctl to the feedback divide-by-2 and narrow PFD
Cw_s S VSS 5f $ 50 um Metal2, indicator to mode_ctl
Cw_preset PRESET VSS 20f $ 200 um Metal2, to the filter's preset and the VMID buffer
Cw_vmid VMID VSS 20f $ 200 um Metal2, VMID buffer to the preset switches
Cw_vbg VBG VSS 20f $ 200 um Metal2, bandgap to bias and regulator
Cw_ib_ring IB_RING VSS 30f $ 300 um Metal2, bias to the ring
Cw_ib_div IB_DIV VSS 30f $ 300 um Metal2
Cw_ib_buf IB_BUF VSS 30f $ 300 um Metal2
Cw_ib_c2c IB_C2C VSS 30f $ 300 um Metal2
Cw_ib_cpn IB_CPN VSS 20f $ 200 um Metal2, bias to the pumps
Cw_ib_cpw IB_CPW VSS 20f $ 200 um Metal2
Cw_ib_lsi IB_LSI VSS 20f $ 200 um Metal2, bias to the indicator
.ends mostrel
