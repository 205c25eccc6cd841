# Blocks and their pins

Every analog block is one subcircuit in spice/, named as its cell. The top level,
spice/mostrel.spice, joins them with wires only. Pins are listed in the order of the
.subckt line.

## Supplies and levels

| Net | Level | Note |
|---|---|---|
| VDD33 | {vdd33}, 3.3 V within 5% | bandgap, bias, ldo |
| VDD12 | {vdd}, 1.2 V within 5% | dividers, PFDs, pumps, filter switches, lsi, mode_ctl |
| VREG | 2.5 V from the ldo | ring, cml_div2, cml_buf, cml2cmos input stage |
| VSS | 0 V | every block |

Logic pins are 1.2 V CMOS and active high unless the name ends in _N. CML pins swing
down from VREG, with a high level within 0.15 V of VREG and a single-ended swing of 0.25
to 0.9 V. Each CML input accepts any such pair.

Bias currents flow out of a bias pin (IB_*) into the pin of the same name on the block
that uses it. Each is 20 uA at tt. The receiving block ends it in its own diode-connected
device to VSS, so the node never rises above a diode drop, even with a supply missing.

## Pins

| Cell | Pins |
|---|---|
| bandgap | VDD33 VSS VBG |
| bias | VDD33 VSS VBG PRESET VMID IB_RING IB_DIV IB_BUF IB_C2C IB_CPN IB_CPW IB_LSI |
| ldo | VDD33 VDD12 VSS VBG VREG PGOOD_N |
| ring | VREG VSS VCTRL B0 B1 B2 IB_RING OUTP OUTN |
| cml_div2 | VREG VSS IB_DIV INP INN OUTP OUTN |
| cml2cmos | VREG VDD12 VSS IB_C2C INP INN OUT |
| tspc_div678 | VDD12 VSS CLK RST SEL0 SEL1 OUT |
| tspc_div2 | VDD12 VSS CLK RST OUT |
| pfd | VDD12 VSS REF FB RST UP UPB DN DNB |
| cp_narrow | VDD12 VSS IB_CPN EN UP UPB DN DNB OUT |
| cp_wide | VDD12 VSS IB_CPW EN UP UPB DN DNB OUT |
| loop_filter | VDD12 VREG VSS VCTRL VMID WIDE PRESET |
| lsi | VDD12 VSS UP DN IB_LSI CLR S |
| mode_ctl | VDD12 VSS S REF200 REF100 CLR FORCE_W FORCE_N NARROW WIDE FBRST |
| cml_buf | VREG VSS IB_BUF INP INN OUTP OUTN |

## Pin behaviour

- bandgap: VBG near 1.2 V, starting from a 0 V ramp of VDD33.
- bias: VMID is 0.6 V with under 300 ohm of output resistance, for the VCTRL preset. Its
  buffer runs only while PRESET is high and settles within 50 ns of the rising edge. With
  PRESET low the buffer draws under 0.1 uA and VMID floats.
- ldo: VREG is 2.5 V at up to 20 mA. PGOOD_N is an sg13_hv open drain with an rppd
  pull-up to VDD12. It pulls low while VREG is within its window, and reads as not good with
  VDD33 at 0 V. While VDD33 ramps up it can also pull low for a short pulse before VREG rises,
  so a reader outside the logic must filter it. The sequencer returns to WAIT when PGOOD_N rises
  again.
- ring: B2 B1 B0 is the band, 0 the slowest. VCTRL tunes from 0.3 to 0.9 V, faster as it
  rises.
- cml2cmos: OUT follows INP at CMOS levels. INN has no output of its own. Its half of the
  receiver gives the divider equal loads and feeds the neutralizing capacitors of the INP half.
- tspc_div678: (SEL1, SEL0) of (0, 0) divides by 6, (0, 1) by 7 and (1, 0) by 8. RST holds
  the output low and the state at its start. Rising edges count.
- tspc_div2: RST holds OUT low. OUT toggles on each rising CLK edge, 137 ps after it at fast,
  183 ps at tt and 250 ps at slow (tspc bench, schematic, on the cell of commit 99397c3).
  Despite its name it is a static master-slave flip-flop, while tspc_div678 is a dynamic TSPC
  counter. If CLK stops low with OUT high, RST takes effect only at the next rising CLK edge,
  because XMsr is weaker than the slave's keeper. In a one-cell deck at tt (schematic, run on
  its own) OUT stayed at 1.2 V through 7.5 ns of RST with CLK low, with s held at 0.31 V
  between XMsr and the keeper, and fell at the next rising edge. The core needs no more. Only
  xfb2 is reset (by FBRST), and FBRST can fall only in RUN. fb200 stops only in WAIT and
  ALIGN, and from either the logic reaches RUN through HOLD, eight ref100 cycles with fb200
  running and FBRST high, so xfb2 has been clocked in reset before every handover. The
  reference dividers have RST tied to VSS.
- pfd: UP is high while REF leads FB. RST holds both flip-flops cleared.
- cp_narrow (55 uA) and cp_wide (340 uA): OUT sources while UP is high and sinks while DN
  is high, only while EN is high. With EN low the output is high impedance. Near lock the
  narrow pump delivers about 72 uA of charge per second of phase error, more than its DC
  current, from the switching of its steered nodes (tt, VCTRL 0.5734 V, +-50 ps, a hand run of
  the static phase error bench's deck, schematic), and the narrow loop was set on that figure.
- loop_filter: Rz 9 kohm in series with Cz 50 pF, and Cp 1.25 pF, from VCTRL to VSS. WIDE
  puts Rs 4.0 kohm across Rz, through a switch on the Cz side of Rs, so that the charge it
  releases at the handover lands on Cz (under 2.1 mV on VCTRL). PRESET ties VCTRL and the Cz
  node to VMID.
- lsi: S rises once the wide PFD's pulses have stayed short for 0.3 to 0.6 us. CLR holds S
  low and resets the capacitor high.
- mode_ctl: latches S. S, FORCE_N, or FORCE_W falling while the latch is set, is
  resynchronised on a falling edge of REF200 and raises NARROW on the next falling edge of
  REF200 while REF100 is low. FORCE_N overrides CLR. FORCE_W, or CLR while FORCE_N is low,
  takes the loop wide within 1 ns, and a released FORCE_N takes it wide after one REF200 edge.
  WIDE and FBRST are the inverse of NARROW. FBRST resets the feedback divide-by-2 and the narrow
  PFD. NARROW enables cp_narrow and WIDE enables cp_wide and the Rs switch.
- cml_buf: drives 100 fF on each side with at least 300 mV single-ended at 3.2 GHz.
