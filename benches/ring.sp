Ring tuning bench: ring loaded by cml_div2 and cml_buf, swept over band and VCTRL

* SUPPLIES AND BIAS
Vreg vreg 0 2.5
Vdd vdd 0 {vdd}
Vctrl vctrl vctrl_step 0.6
* the step run's 25 mV at 60 ns, after every sweep run has ended
Vstep vctrl_step 0 pwl(0 0 60n 0 60.1n 25m)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Iring 0 ib_ring 20u
Idiv 0 ib_div 20u
Ibuf 0 ib_buf 20u

* DEVICES UNDER TEST
xring vreg 0 vctrl b0 b1 b2 ib_ring ringp ringn ring
xdiv vreg 0 ib_div ringp ringn divp divn cml_div2
xbuf vreg 0 ib_buf ringp ringn bufp bufn cml_buf

* LOADS
* cml2cmos input stand-in on the divider, 100 fF per side on the buffer
Cdivp divp 0 15f
Cdivn divn 0 15f
Cbufp bufp 0 100f
Cbufn bufn 0 100f

* start-up kick, repeated at the start of every run
Ikick ringp 0 pulse(0 1m 0.1n 20p 20p 100p)

.options method=trap
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
op
let vddv = v(vdd)
set vddval = "$&vddv"
* running figures live in variables, because each tran opens a new plot
set lvs = 0
set hbts = 0
set pushband = 0
set pusherr = 1e12
set stepband = 0
set stepvc = 0.6
set steperr = 1e12

* Runs 1, 2 and 3 are the sweep, the top band at VCTRL 1.1 V and the pushing pair.
* Every run appends its tail of the waveform, labelled with its band, VCTRL and VREG,
* to ring_waves.txt. ring_post.py turns these into frequencies.
* Every run starts from an operating point where the ring is balanced and still, and its
* cascode base line and thermal nodes reach their running state only after tens of ns. Read
* from 20 ns instead of 2.5 ns, every row moved by under 0.6% (pushing by 5%) at slow, for
* 4.4 times the CPU, so the sweep stays short.
foreach run 1 2 3
  if $run = 1
    set bands = ( 0 1 2 3 4 5 6 7 )
    set vctrls = ( 0.3 0.45 0.6 0.75 0.9 )
    set vregs = ( 2.5 )
  end
  if $run = 2
    set bands = ( 7 )
    set vctrls = ( 1.1 )
    set vregs = ( 2.5 )
  end
  if $run = 3
    set bands = ( $pushband )
    set vctrls = ( 0.6 )
    set vregs = ( 2.45 2.55 )
  end
  foreach band $bands
    let bit0 = $vddval * (($band % 2) ge 1)
    let bit1 = $vddval * ((floor($band / 2) % 2) ge 1)
    let bit2 = $vddval * ((floor($band / 4) % 2) ge 1)
    alter vb0 dc = $&bit0
    alter vb1 dc = $&bit1
    alter vb2 dc = $&bit2
    foreach vc $vctrls
      foreach vr $vregs
        alter vctrl dc = $vc
        alter vreg dc = $vr
        tran 5p 7n 2.5n 5p
        let lvmax = $lvs
        let hbtmax = $hbts
        let pusherr = $pusherr
        let steperr = $steperr

        * waveform for the post script
        let d = v(ringp) - v(ringn)
        let bandcol = 0 * time + $band
        let vctrlcol = 0 * time + $vc
        let vregcol = 0 * time + $vr
        wrdata ring_waves.txt bandcol vctrlcol vregcol d

        * rough frequency, to pick the band nearest 3.2 GHz at VCTRL 0.6 V
        * and the sweep point nearest 3.2 GHz for the step run
        let n = length(d)
        let early = d[0,n-2]
        let late = d[1,n-1]
        let sign = (early * late) lt 0
        let rough = mean(sign) * (n - 1) / 2 / (time[n-1] - time[0])
        if $run = 1
          let err = abs(rough - 3.2e9)
          if err < steperr
            set steperr = "$&err"
            set stepband = $band
            set stepvc = $vc
          end
          if $vc = 0.6
            if err < pusherr
              set pusherr = "$&err"
              set pushband = $band
            end
          end
        end

        * lv devices: VCTRL shares and band switches of every stage
        let x = vecmax(abs(v(vctrl)))
        let lvmax = (lvmax + x + abs(lvmax - x)) / 2
        let x = vecmax(abs(v(xring.vshift)))
        let lvmax = (lvmax + x + abs(lvmax - x)) / 2
        foreach s 0 1 2
          foreach k 0 1 2 3 4 5 6 7
            let x = vecmax(abs(v(xring.e$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.d$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.e$s$k) - v(xring.vshift)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.e$s$k) - v(xring.d$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.vshift) - v(xring.d$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
          * units 6 and 7 have no direct share
          foreach k 0 1 2 3 4 5
            let x = vecmax(abs(v(xring.e$s$k) - v(vctrl)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.f$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.e$s$k) - v(xring.f$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(vctrl) - v(xring.f$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
          foreach k 1 2 3 4 5 6 7
            let x = vecmax(abs(v(xring.sw$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.sw$s$k) - v(b0)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.sw$s$k) - v(b1)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.sw$s$k) - v(b2)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
          foreach k 3 5 6 7
            let x = vecmax(abs(v(xring.m$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.m$s$k) - v(b0)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.m$s$k) - v(b1)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.m$s$k) - v(b2)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
          foreach k 7
            let x = vecmax(abs(v(xring.n$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.n$s$k) - v(b0)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.n$s$k) - v(b1)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
            let x = vecmax(abs(v(xring.n$s$k) - v(b2)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
          foreach k 3 5 6 7
            let x = vecmax(abs(v(xring.sw$s$k) - v(xring.m$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
          foreach k 7
            let x = vecmax(abs(v(xring.m$s$k) - v(xring.n$s$k)))
            let lvmax = (lvmax + x + abs(lvmax - x)) / 2
          end
        end

        * HBT collector to emitter, ring
        let x = vecmax(v(ib_ring))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xring.mirror))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xring.stack) - v(xring.stackr))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        foreach s 0 1 2
          foreach side p n
            let x = vecmax(v(vreg) - v(xring.cd$s$side))
            let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          end
          foreach k 0 1 2 3 4 5 6 7
            let x = vecmax(v(xring.tail$s) - v(xring.e$s$k))
            let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          end
          let x = vecmax(v(xring.latch$s) - v(xring.latche$s))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end
        foreach node xring.out1p xring.out1n
          let x = vecmax(v($node) - v(xring.tail0))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v($node) - v(xring.latch0))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v(vreg) - v($node))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end
        foreach node xring.out2p xring.out2n
          let x = vecmax(v($node) - v(xring.tail1))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v($node) - v(xring.latch1))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v(vreg) - v($node))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end
        foreach node ringp ringn
          let x = vecmax(v($node) - v(xring.tail2))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v($node) - v(xring.latch2))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v(vreg) - v($node))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end

        * HBT collector to emitter, divider
        let x = vecmax(v(ib_div))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.mirror))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.fcp) - v(xdiv.clkp))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.fcn) - v(xdiv.clkn))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.clkp) - v(xdiv.fsp))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.clkn) - v(xdiv.fsn))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        foreach node xdiv.masterp xdiv.mastern
          let x = vecmax(v($node) - v(xdiv.mdata))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v($node) - v(xdiv.mhold))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end
        foreach node divp divn
          let x = vecmax(v($node) - v(xdiv.sdata))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
          let x = vecmax(v($node) - v(xdiv.shold))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end
        let x = vecmax(v(xdiv.mdata) - v(xdiv.mtail))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.mhold) - v(xdiv.mtail))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.sdata) - v(xdiv.stail))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xdiv.shold) - v(xdiv.stail))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2

        * HBT collector to emitter, buffer
        let x = vecmax(v(ib_buf))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        let x = vecmax(v(xbuf.mirror))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        foreach node bufp bufn
          let x = vecmax(v($node) - v(xbuf.tail))
          let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2
        end
        let x = vecmax(v(xbuf.tail) - v(xbuf.taile))
        let hbtmax = (hbtmax + x + abs(hbtmax - x)) / 2

        set lvs = "$&lvmax"
        set hbts = "$&hbtmax"

        * divider and buffer health at this point
        let dd = v(divp) - v(divn)
        let bufswing = vecmax(v(bufp)) - vecmin(v(bufp))
        let bandcol = 0 * time + $band
        let vctrlcol = 0 * time + $vc
        let vregcol = 0 * time + $vr
        let swingcol = 0 * time + bufswing
        wrdata ring_divider.txt bandcol vctrlcol vregcol swingcol dd
      end
    end
  end
end

* device ratings over every run
let lvcol = 0 * time + $lvs
let hbtcol = 0 * time + $hbts
wrdata ring_ratings.txt lvcol hbtcol

* Run 4 steps VCTRL by 25 mV at 60 ns at the sweep point nearest 3.2 GHz and runs 201 ns
* past the step. With 40 ns the start from the operating point still moved the slow part by
* 0.2 points at slow.
let bit0 = $vddval * (($stepband % 2) ge 1)
let bit1 = $vddval * ((floor($stepband / 2) % 2) ge 1)
let bit2 = $vddval * ((floor($stepband / 4) % 2) ge 1)
alter vb0 dc = $&bit0
alter vb1 dc = $&bit1
alter vb2 dc = $&bit2
alter vctrl dc = $stepvc
alter vreg dc = 2.5
tran 5p 261n 35n 5p
let d = v(ringp) - v(ringn)
wrdata ring_step.txt v(vctrl) d
.endc
.end
