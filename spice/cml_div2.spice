.subckt cml_div2 VREG VSS IB_DIV INP INN OUTP OUTN

* BIAS
* IB_DIV ends in its own diode. A fivefold copy runs through a long hv PMOS mirror into a diode
* and rppd stack, which biases the followers' current sources.
xqref IB_DIV IB_DIV VSS VSS npn13G2 Nx=1 $ diode that ends IB_DIV
xqcopy mirror IB_DIV VSS VSS npn13G2 Nx=5 $ 100 uA, same density as the diode
xpdiode mirror mirror VREG VREG sg13_hv_pmos w=20u l=1u ng=2 $ Vsg near 1.2 V keeps xqcopy Vce under 1.5 V
xpcopy bias mirror VREG VREG sg13_hv_pmos w=20u l=1u ng=2 $ same as xpdiode, unity copy
xqbias bias bias biasr VSS npn13G2 Nx=1 $ diode, sets the follower sources with xrbias
xrbias biasr VSS VSS rppd w=0.5u l=9.08u b=0 $ 4.7 kohm, 0.47 V at 100 uA
xcbias bias VSS cap_cmim w=10u l=10u $ 150 fF, filters the bias line
Cw_bias bias VSS 5f $ 50 um Metal2

* INPUT ATTENUATOR
* Each ring output reaches its follower through a 14 kohm divider to VREG, so the clock pairs
* see 0.7 of the ring's swing, centred nearer VREG. The higher centre keeps the latch tails from
* collapsing at the clock crossings, where the clock pairs' Vce peaked when cold. At 0.6 the
* divider ran free on band 0 at slow and 125 C, so the swing is not cut further.
* The capacitor across the upper resistor cancels the follower's input pole.
xrap INP fbp VSS rppd w=0.5u l=8.02u b=0 $ 4.2 kohm
xrbp fbp VREG VSS rppd w=0.5u l=19.11u b=0 $ 9.8 kohm, 0.7 of the swing at fbp
xcap INP fbp cap_cmim w=3.82u l=3.82u $ 22 fF, 2.3 times the base node's own capacitance
xran INN fbn VSS rppd w=0.5u l=8.02u b=0 $ same as xrap
xrbn fbn VREG VSS rppd w=0.5u l=19.11u b=0 $ same as xrbp
xcan INN fbn cap_cmim w=3.82u l=3.82u $ same as xcap
Cw_fbp fbp VSS 2f $ 20 um Metal1
Cw_fbn fbn VSS 2f $ 20 um Metal1

* CLOCK FOLLOWERS
* The clock pairs sit under the data pairs, so the attenuated clock comes down one Vbe first.
* The collector capacitor holds fcp at its mean while the follower cuts off on a falling edge.
xrfcp VREG fcp VSS rppd w=0.5u l=4u b=0 $ 2.2 kohm, 0.37 V
xrfcn VREG fcn VSS rppd w=0.5u l=4u b=0 $ same as xrfcp
xcfcp fcp VSS cap_cmim w=15u l=15u $ 340 fF
xcfcn fcn VSS cap_cmim w=15u l=15u $ same as xcfcp
xqfp fcp fbp clkp VSS npn13G2 Nx=1 $ follower, drops the clock one Vbe
xqfn fcn fbn clkn VSS npn13G2 Nx=1 $ same as xqfp
xqfsp clkp bias fsp VSS npn13G2 Nx=2 $ 170 uA
xrfsp fsp VSS VSS rppd w=0.5u l=5.25u b=0 $ 2.8 kohm, lifts fsp so the source's Vce stays low
xqfsn clkn bias fsn VSS npn13G2 Nx=2 $ same as xqfsp
xrfsn fsn VSS VSS rppd w=0.5u l=5.25u b=0 $ same as xrfsp
Cw_inp INP VSS 8f $ 80 um Metal2 from the ring
Cw_inn INN VSS 8f $ 80 um Metal2 from the ring
Cw_clkp clkp VSS 5f $ 50 um Metal2
Cw_clkn clkn VSS 5f $ 50 um Metal2

* LATCH SUPPLY
* Both latches' loads hang from one node 0.1 to 0.19 V under VREG, which takes the same off the
* clock pairs' Vce while leaving the data pairs' swing as it was.
xrtop VREG ltop VSS rppd w=4u l=1.3u b=0 $ 100 ohm
xctop ltop VSS cap_cmim w=26u l=26u $ 1 pF, holds ltop at its mean through the tail current's dips
Cw_ltop ltop VSS 5f $ 50 um Metal2 to the four loads

* MASTER LATCH, transparent while INP is high, inverting the slave
xrmp ltop masterp VSS rppd w=1u l=1.65u b=0 $ 500 ohm
xrmn ltop mastern VSS rppd w=1u l=1.65u b=0 $ same as xrmp
xqmdp masterp OUTP mdata VSS npn13G2 Nx=1 $ data pair, unit emitters for speed
xqmdn mastern OUTN mdata VSS npn13G2 Nx=1 $ same as xqmdp
xqmhp mastern masterp mhold VSS npn13G2 Nx=1 $ hold pair, same as the data pair
xqmhn masterp mastern mhold VSS npn13G2 Nx=1 $ same as xqmhp
xqmcp mdata clkp mtail VSS npn13G2 Nx=2 $ clock pair, twice the data pair for a fast steer
xqmcn mhold clkn mtail VSS npn13G2 Nx=2 $ same as xqmcp
* 57 uA bleeds keep the idle pair's emitters from floating up, which adds to the clock pair's Vce
xrbmd mdata VSS VSS rppd w=0.5u l=55u b=0 $ 28 kohm
xrbmh mhold VSS VSS rppd w=0.5u l=55u b=0 $ same as xrbmd
* plain rppd tail, because a current source here saturates at the clock crossings when cold
xrmt mtail VSS VSS rppd w=1u l=4.45u b=0 $ 1.2 kohm, 0.5 mA on the top band at tt
Cw_masterp masterp VSS 5f $ 50 um Metal2
Cw_mastern mastern VSS 5f $ 50 um Metal2

* SLAVE LATCH, transparent while INN is high
xrsp ltop OUTP VSS rppd w=1u l=1.65u b=0 $ same as xrmp
xrsn ltop OUTN VSS rppd w=1u l=1.65u b=0 $ same as xrsp
xqsdp OUTN masterp sdata VSS npn13G2 Nx=1 $ same as the master data pair
xqsdn OUTP mastern sdata VSS npn13G2 Nx=1 $ same as xqsdp
xqshp OUTN OUTP shold VSS npn13G2 Nx=1 $ same as the master hold pair
xqshn OUTP OUTN shold VSS npn13G2 Nx=1 $ same as xqshp
xqscp sdata clkn stail VSS npn13G2 Nx=2 $ same as the master clock pair
xqscn shold clkp stail VSS npn13G2 Nx=2 $ same as xqscp
xrbsd sdata VSS VSS rppd w=0.5u l=55u b=0 $ same as xrbmd
xrbsh shold VSS VSS rppd w=0.5u l=55u b=0 $ same as xrbmd
xrst stail VSS VSS rppd w=1u l=4.45u b=0 $ same as xrmt
Cw_outp OUTP VSS 8f $ 80 um Metal2, feedback to the master
Cw_outn OUTN VSS 8f $ 80 um Metal2, feedback to the master
.ends cml_div2
