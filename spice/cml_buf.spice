.subckt cml_buf VREG VSS IB_BUF INP INN OUTP OUTN

* BIAS
* IB_BUF ends in its own diode. A fivefold copy runs through a long hv PMOS mirror into a diode
* and rppd stack, so the tail carries a fixed drop over rppd and the swing tracks the loads.
xqref IB_BUF IB_BUF VSS VSS npn13G2 Nx=1 $ diode that ends IB_BUF
xqcopy mirror IB_BUF VSS VSS npn13G2 Nx=5 $ 100 uA, same density as the diode
xpdiode mirror mirror VREG VREG sg13_hv_pmos w=20u l=1u ng=2 $ Vsg near 1.2 V keeps xqcopy Vce under 1.5 V
xpcopy bias mirror VREG VREG sg13_hv_pmos w=20u l=1u ng=2 $ same as xpdiode, unity copy
xqbias bias bias biasr VSS npn13G2 Nx=1 $ diode, sets the tail with xrbias
xrbias biasr VSS VSS rppd w=0.5u l=7.42u b=0 $ 4 kohm, 0.4 V at 100 uA
xcbias bias VSS cap_cmim w=10u l=10u $ 150 fF, filters the bias line
Cw_bias bias VSS 3f $ 30 um Metal2

* OUTPUT PAIR
xqp OUTN INP tail VSS npn13G2 Nx=4 $ Nx 4 near peak fT at 0.7 mA an emitter
xqn OUTP INN tail VSS npn13G2 Nx=4 $ same as xqp
* The shared 95 ohm keeps the pair's Vce under 1.5 V when the start-up kick drags both ring
* outputs and the tail down. The pair's base-collector junction then sees up to 0.36 V.
xrcm VREG top VSS rppd w=4u l=1.2u b=0 $ 95 ohm, 0.27 V at 2.8 mA
xrp top OUTP VSS rppd w=2u l=0.8u b=0 $ 140 ohm, 0.39 V swing at 2.8 mA
xrn top OUTN VSS rppd w=2u l=0.8u b=0 $ same as xrp
* 0.37 V over the tail resistor keeps the tail's Vce under 1.5 V at slow
xqt tail bias taile VSS npn13G2 Nx=10 $ 2.8 mA
xrt taile VSS VSS rppd w=4u l=1.78u b=0 $ tail degeneration, 0.4 V at 2.8 mA
Cw_inp INP VSS 8f $ 80 um Metal2 from the ring
Cw_inn INN VSS 8f $ 80 um Metal2 from the ring
Cw_tail tail VSS 5f $ 50 um Metal2
Cw_top top VSS 5f $ 50 um Metal2
Cw_outp OUTP VSS 20f $ 200 um Metal3 to the pad side
Cw_outn OUTN VSS 20f $ 200 um Metal3 to the pad side
.ends cml_buf
