Drawn ring bench: extracted ring with its loads' input capacitance, swept over band and VCTRL

* SUPPLIES AND BIAS
Vreg vreg 0 2.5
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.6
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Iring 0 ib_ring 20u

* DEVICE UNDER TEST
xring vreg 0 vctrl b0 b1 b2 ib_ring ringp ringn ring

* LOADS
* cml_div2 and cml_buf are not drawn yet, so their inputs and feeds are one capacitor a side. 44 fF
* puts the schematic ring within 0.5% of the one loaded by both cells, bands 0, 3 and 7 at tt.
Cloadp ringp 0 44f
Cloadn ringn 0 44f

* start-up kick, repeated at the start of every run
Ikick ringp 0 pulse(0 1m 0.1n 20p 20p 100p)

.options method=trap
* device internals are never read
.save nointernals
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
op
let vddval = v(vdd)
set vddval = "$&vddval"

* Every point appends the tail of its waveform, labelled with band, VCTRL and VREG,
* to ring_waves.txt, which the post script turns into frequencies. The rows read only each
* band's ends, so the sweep holds VCTRL at 0.3 and 0.9 V. Each band up runs 0.25 ns shorter,
* so that no record at slow and -40 C holds fewer periods than band 0's 6.6, where the post
* needs six rising crossings.
foreach band 0 1 2 3 4 5 6 7
  let bit0 = $vddval * (($band % 2) ge 1)
  let bit1 = $vddval * ((floor($band / 2) % 2) ge 1)
  let bit2 = $vddval * ((floor($band / 4) % 2) ge 1)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  let stop = (7 - 0.25 * $band) * 1e-9
  set stop = "$&stop"
  foreach vc 0.3 0.9
    alter vctrl dc = $vc
    tran 5p $stop 2.5n 5p
    let d = v(ringp) - v(ringn)
    let bandcol = 0 * time + $band
    let vctrlcol = 0 * time + $vc
    let vregcol = 0 * time + 2.5
    wrdata ring_waves.txt bandcol vctrlcol vregcol d
  end
end
.endc
.end
