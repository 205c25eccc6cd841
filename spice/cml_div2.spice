.subckt cml_div2 VREG VSS IB_DIV INP INN OUTP OUTN

* BIAS
* IB_DIV ends in its own diode. A fivefold copy runs through a long hv PMOS mirror into a diode
* and rppd stack, which biases the followers' current sources.
xqref IB_DIV IB_DIV VSS VSS npn13G2 Nx=1 $ diode that ends IB_DIV
xqcopy mirror IB_DIV VSS VSS npn13G2 Nx=5 $ 100 uA, same density as the diode
xpdiode mirror mirror VREG VREG sg13_hv_pmos w=20u l=1u ng=2 $ Vsg near 1.2 V keeps xqcopy Vce under 1.5 V
xpcopy bias mirror VREG VREG sg13_hv_pmos w=20u l=1u ng=2 $ same as xpdiode, unity copy
xqbias bias bias biasr VSS npn13G2 Nx=1 $ diode, sets the follower sources with xrbias
xrbias biasr VSS VSS rppd w=0.5u l=4.54u b=0 $ 2.5 kohm, 0.25 V at 100 uA
xcbias bias VSS cap_cmim w=10u l=10u $ 150 fF, filters the bias line
Cw_bias bias VSS 5f $ 50 um Metal2

* CLOCK FOLLOWERS
* The clock pairs sit under the data pairs, so the ring's outputs come down one Vbe first.
* The collector resistors hold the followers' Vce under 1.5 V when the ring swings 0.8 V.
xrfcp VREG fcp VSS rppd w=0.5u l=4u b=0 $ 2.2 kohm, 0.35 V
xrfcn VREG fcn VSS rppd w=0.5u l=4u b=0 $ same as xrfcp
xqfp fcp INP clkp VSS npn13G2 Nx=1 $ follower, drops the ring output one Vbe
xqfn fcn INN clkn VSS npn13G2 Nx=1 $ same as xqfp
xqfsp clkp bias fsp VSS npn13G2 Nx=2 $ 160 uA
xrfsp fsp VSS VSS rppd w=0.5u l=2.8u b=0 $ 1.2 kohm degeneration
xqfsn clkn bias fsn VSS npn13G2 Nx=2 $ same as xqfsp
xrfsn fsn VSS VSS rppd w=0.5u l=2.8u b=0 $ same as xrfsp
Cw_inp INP VSS 8f $ 80 um Metal2 from the ring
Cw_inn INN VSS 8f $ 80 um Metal2 from the ring
Cw_clkp clkp VSS 5f $ 50 um Metal2
Cw_clkn clkn VSS 5f $ 50 um Metal2

* MASTER LATCH, transparent while INP is high, inverting the slave
xrmp VREG masterp VSS rppd w=1u l=1.65u b=0 $ 500 ohm, 0.4 V swing
xrmn VREG mastern VSS rppd w=1u l=1.65u b=0 $ same as xrmp
xqmdp masterp OUTP mdata VSS npn13G2 Nx=1 $ data pair, unit emitters for speed
xqmdn mastern OUTN mdata VSS npn13G2 Nx=1 $ same as xqmdp
xqmhp mastern masterp mhold VSS npn13G2 Nx=1 $ hold pair, same as the data pair
xqmhn masterp mastern mhold VSS npn13G2 Nx=1 $ same as xqmhp
xqmcp mdata clkp mtail VSS npn13G2 Nx=2 $ clock pair, twice the data pair for a fast steer
xqmcn mhold clkn mtail VSS npn13G2 Nx=2 $ same as xqmcp
* plain rppd tail, because a current source here saturates when the ring swings 0.8 V at -40 C
xrmt mtail VSS VSS rppd w=1u l=3.2u b=0 $ 900 ohm, 0.8 mA at tt
Cw_masterp masterp VSS 5f $ 50 um Metal2
Cw_mastern mastern VSS 5f $ 50 um Metal2

* SLAVE LATCH, transparent while INN is high
xrsp VREG OUTP VSS rppd w=1u l=1.65u b=0 $ same as xrmp, 0.4 V swing
xrsn VREG OUTN VSS rppd w=1u l=1.65u b=0 $ same as xrsp
xqsdp OUTN masterp sdata VSS npn13G2 Nx=1 $ same as the master data pair
xqsdn OUTP mastern sdata VSS npn13G2 Nx=1 $ same as xqsdp
xqshp OUTN OUTP shold VSS npn13G2 Nx=1 $ same as the master hold pair
xqshn OUTP OUTN shold VSS npn13G2 Nx=1 $ same as xqshp
xqscp sdata clkn stail VSS npn13G2 Nx=2 $ same as the master clock pair
xqscn shold clkp stail VSS npn13G2 Nx=2 $ same as xqscp
xrst stail VSS VSS rppd w=1u l=3.2u b=0 $ same as xrmt
Cw_outp OUTP VSS 8f $ 80 um Metal2, feedback to the master
Cw_outn OUTN VSS 8f $ 80 um Metal2, feedback to the master
.ends cml_div2
