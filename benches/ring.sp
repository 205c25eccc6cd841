Ring tuning bench: ring loaded by cml_div2 and cml_buf, swept over band and VCTRL

* SUPPLIES AND BIAS
Vreg vreg 0 2.5
Vdd vdd 0 {vdd}
Vctrl vctrl vctrl_step 0.6
* the step run's 25 mV at 30 ns, after every sweep run has ended
Vstep vctrl_step 0 pwl(0 0 30n 0 30.1n 25m)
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

* START STATE
* From the still operating point, the stack line (2.4 pF) and the HBT thermal nodes take tens
* of ns to reach their running values. Every run but the first pulls them to their running
* values over its first 0.3 ns, holds them there while the ring starts, and lets them go at
* 1.5 ns. Held through the operating point instead, they often stopped it from converging, and
* released at 10 ps, the stack line took a kick from the tails as the ring started and the ring
* read 1,238 ppm fast at slow and 125 C.
Ven en 0 0
Vrelease release 0 pwl(0 0 0.3n 1 1.5n 1 1.6n 0)
Bhold hold 0 v = v(en) * v(release)
Bh_stack xring.stack 0 i = v(hold) * (v(xring.stack) - v(h_stack))
Vh_stack h_stack 0 0
Bhr_xqref xring.xqref.t 0 i = v(hold) * (v(xring.xqref.t) - v(hr_xqref))
Vhr_xqref hr_xqref 0 0
Bhr_xqcopy xring.xqcopy.t 0 i = v(hold) * (v(xring.xqcopy.t) - v(hr_xqcopy))
Vhr_xqcopy hr_xqcopy 0 0
Bhr_xqstack xring.xqstack.t 0 i = v(hold) * (v(xring.xqstack.t) - v(hr_xqstack))
Vhr_xqstack hr_xqstack 0 0
Bhr_xq0p xring.xq0p.t 0 i = v(hold) * (v(xring.xq0p.t) - v(hr_xq0p))
Vhr_xq0p hr_xq0p 0 0
Bhr_xq0n xring.xq0n.t 0 i = v(hold) * (v(xring.xq0n.t) - v(hr_xq0n))
Vhr_xq0n hr_xq0n 0 0
Bhr_xqd0p xring.xqd0p.t 0 i = v(hold) * (v(xring.xqd0p.t) - v(hr_xqd0p))
Vhr_xqd0p hr_xqd0p 0 0
Bhr_xqd0n xring.xqd0n.t 0 i = v(hold) * (v(xring.xqd0n.t) - v(hr_xqd0n))
Vhr_xqd0n hr_xqd0n 0 0
Bhr_xql0p xring.xql0p.t 0 i = v(hold) * (v(xring.xql0p.t) - v(hr_xql0p))
Vhr_xql0p hr_xql0p 0 0
Bhr_xql0n xring.xql0n.t 0 i = v(hold) * (v(xring.xql0n.t) - v(hr_xql0n))
Vhr_xql0n hr_xql0n 0 0
Bhr_xqls0 xring.xqls0.t 0 i = v(hold) * (v(xring.xqls0.t) - v(hr_xqls0))
Vhr_xqls0 hr_xqls0 0 0
Bhr_xqc00 xring.xqc00.t 0 i = v(hold) * (v(xring.xqc00.t) - v(hr_xqc00))
Vhr_xqc00 hr_xqc00 0 0
Bhr_xqc01 xring.xqc01.t 0 i = v(hold) * (v(xring.xqc01.t) - v(hr_xqc01))
Vhr_xqc01 hr_xqc01 0 0
Bhr_xqc02 xring.xqc02.t 0 i = v(hold) * (v(xring.xqc02.t) - v(hr_xqc02))
Vhr_xqc02 hr_xqc02 0 0
Bhr_xqc03 xring.xqc03.t 0 i = v(hold) * (v(xring.xqc03.t) - v(hr_xqc03))
Vhr_xqc03 hr_xqc03 0 0
Bhr_xqc04 xring.xqc04.t 0 i = v(hold) * (v(xring.xqc04.t) - v(hr_xqc04))
Vhr_xqc04 hr_xqc04 0 0
Bhr_xqc05 xring.xqc05.t 0 i = v(hold) * (v(xring.xqc05.t) - v(hr_xqc05))
Vhr_xqc05 hr_xqc05 0 0
Bhr_xqc06 xring.xqc06.t 0 i = v(hold) * (v(xring.xqc06.t) - v(hr_xqc06))
Vhr_xqc06 hr_xqc06 0 0
Bhr_xqc07 xring.xqc07.t 0 i = v(hold) * (v(xring.xqc07.t) - v(hr_xqc07))
Vhr_xqc07 hr_xqc07 0 0
Bhr_xq1p xring.xq1p.t 0 i = v(hold) * (v(xring.xq1p.t) - v(hr_xq1p))
Vhr_xq1p hr_xq1p 0 0
Bhr_xq1n xring.xq1n.t 0 i = v(hold) * (v(xring.xq1n.t) - v(hr_xq1n))
Vhr_xq1n hr_xq1n 0 0
Bhr_xqd1p xring.xqd1p.t 0 i = v(hold) * (v(xring.xqd1p.t) - v(hr_xqd1p))
Vhr_xqd1p hr_xqd1p 0 0
Bhr_xqd1n xring.xqd1n.t 0 i = v(hold) * (v(xring.xqd1n.t) - v(hr_xqd1n))
Vhr_xqd1n hr_xqd1n 0 0
Bhr_xql1p xring.xql1p.t 0 i = v(hold) * (v(xring.xql1p.t) - v(hr_xql1p))
Vhr_xql1p hr_xql1p 0 0
Bhr_xql1n xring.xql1n.t 0 i = v(hold) * (v(xring.xql1n.t) - v(hr_xql1n))
Vhr_xql1n hr_xql1n 0 0
Bhr_xqls1 xring.xqls1.t 0 i = v(hold) * (v(xring.xqls1.t) - v(hr_xqls1))
Vhr_xqls1 hr_xqls1 0 0
Bhr_xqc10 xring.xqc10.t 0 i = v(hold) * (v(xring.xqc10.t) - v(hr_xqc10))
Vhr_xqc10 hr_xqc10 0 0
Bhr_xqc11 xring.xqc11.t 0 i = v(hold) * (v(xring.xqc11.t) - v(hr_xqc11))
Vhr_xqc11 hr_xqc11 0 0
Bhr_xqc12 xring.xqc12.t 0 i = v(hold) * (v(xring.xqc12.t) - v(hr_xqc12))
Vhr_xqc12 hr_xqc12 0 0
Bhr_xqc13 xring.xqc13.t 0 i = v(hold) * (v(xring.xqc13.t) - v(hr_xqc13))
Vhr_xqc13 hr_xqc13 0 0
Bhr_xqc14 xring.xqc14.t 0 i = v(hold) * (v(xring.xqc14.t) - v(hr_xqc14))
Vhr_xqc14 hr_xqc14 0 0
Bhr_xqc15 xring.xqc15.t 0 i = v(hold) * (v(xring.xqc15.t) - v(hr_xqc15))
Vhr_xqc15 hr_xqc15 0 0
Bhr_xqc16 xring.xqc16.t 0 i = v(hold) * (v(xring.xqc16.t) - v(hr_xqc16))
Vhr_xqc16 hr_xqc16 0 0
Bhr_xqc17 xring.xqc17.t 0 i = v(hold) * (v(xring.xqc17.t) - v(hr_xqc17))
Vhr_xqc17 hr_xqc17 0 0
Bhr_xq2p xring.xq2p.t 0 i = v(hold) * (v(xring.xq2p.t) - v(hr_xq2p))
Vhr_xq2p hr_xq2p 0 0
Bhr_xq2n xring.xq2n.t 0 i = v(hold) * (v(xring.xq2n.t) - v(hr_xq2n))
Vhr_xq2n hr_xq2n 0 0
Bhr_xqd2p xring.xqd2p.t 0 i = v(hold) * (v(xring.xqd2p.t) - v(hr_xqd2p))
Vhr_xqd2p hr_xqd2p 0 0
Bhr_xqd2n xring.xqd2n.t 0 i = v(hold) * (v(xring.xqd2n.t) - v(hr_xqd2n))
Vhr_xqd2n hr_xqd2n 0 0
Bhr_xql2p xring.xql2p.t 0 i = v(hold) * (v(xring.xql2p.t) - v(hr_xql2p))
Vhr_xql2p hr_xql2p 0 0
Bhr_xql2n xring.xql2n.t 0 i = v(hold) * (v(xring.xql2n.t) - v(hr_xql2n))
Vhr_xql2n hr_xql2n 0 0
Bhr_xqls2 xring.xqls2.t 0 i = v(hold) * (v(xring.xqls2.t) - v(hr_xqls2))
Vhr_xqls2 hr_xqls2 0 0
Bhr_xqc20 xring.xqc20.t 0 i = v(hold) * (v(xring.xqc20.t) - v(hr_xqc20))
Vhr_xqc20 hr_xqc20 0 0
Bhr_xqc21 xring.xqc21.t 0 i = v(hold) * (v(xring.xqc21.t) - v(hr_xqc21))
Vhr_xqc21 hr_xqc21 0 0
Bhr_xqc22 xring.xqc22.t 0 i = v(hold) * (v(xring.xqc22.t) - v(hr_xqc22))
Vhr_xqc22 hr_xqc22 0 0
Bhr_xqc23 xring.xqc23.t 0 i = v(hold) * (v(xring.xqc23.t) - v(hr_xqc23))
Vhr_xqc23 hr_xqc23 0 0
Bhr_xqc24 xring.xqc24.t 0 i = v(hold) * (v(xring.xqc24.t) - v(hr_xqc24))
Vhr_xqc24 hr_xqc24 0 0
Bhr_xqc25 xring.xqc25.t 0 i = v(hold) * (v(xring.xqc25.t) - v(hr_xqc25))
Vhr_xqc25 hr_xqc25 0 0
Bhr_xqc26 xring.xqc26.t 0 i = v(hold) * (v(xring.xqc26.t) - v(hr_xqc26))
Vhr_xqc26 hr_xqc26 0 0
Bhr_xqc27 xring.xqc27.t 0 i = v(hold) * (v(xring.xqc27.t) - v(hr_xqc27))
Vhr_xqc27 hr_xqc27 0 0
Bhd_xqref xdiv.xqref.t 0 i = v(hold) * (v(xdiv.xqref.t) - v(hd_xqref))
Vhd_xqref hd_xqref 0 0
Bhd_xqcopy xdiv.xqcopy.t 0 i = v(hold) * (v(xdiv.xqcopy.t) - v(hd_xqcopy))
Vhd_xqcopy hd_xqcopy 0 0
Bhd_xqbias xdiv.xqbias.t 0 i = v(hold) * (v(xdiv.xqbias.t) - v(hd_xqbias))
Vhd_xqbias hd_xqbias 0 0
Bhd_xqfp xdiv.xqfp.t 0 i = v(hold) * (v(xdiv.xqfp.t) - v(hd_xqfp))
Vhd_xqfp hd_xqfp 0 0
Bhd_xqfn xdiv.xqfn.t 0 i = v(hold) * (v(xdiv.xqfn.t) - v(hd_xqfn))
Vhd_xqfn hd_xqfn 0 0
Bhd_xqfsp xdiv.xqfsp.t 0 i = v(hold) * (v(xdiv.xqfsp.t) - v(hd_xqfsp))
Vhd_xqfsp hd_xqfsp 0 0
Bhd_xqfsn xdiv.xqfsn.t 0 i = v(hold) * (v(xdiv.xqfsn.t) - v(hd_xqfsn))
Vhd_xqfsn hd_xqfsn 0 0
Bhd_xqmdp xdiv.xqmdp.t 0 i = v(hold) * (v(xdiv.xqmdp.t) - v(hd_xqmdp))
Vhd_xqmdp hd_xqmdp 0 0
Bhd_xqmdn xdiv.xqmdn.t 0 i = v(hold) * (v(xdiv.xqmdn.t) - v(hd_xqmdn))
Vhd_xqmdn hd_xqmdn 0 0
Bhd_xqmhp xdiv.xqmhp.t 0 i = v(hold) * (v(xdiv.xqmhp.t) - v(hd_xqmhp))
Vhd_xqmhp hd_xqmhp 0 0
Bhd_xqmhn xdiv.xqmhn.t 0 i = v(hold) * (v(xdiv.xqmhn.t) - v(hd_xqmhn))
Vhd_xqmhn hd_xqmhn 0 0
Bhd_xqmcp xdiv.xqmcp.t 0 i = v(hold) * (v(xdiv.xqmcp.t) - v(hd_xqmcp))
Vhd_xqmcp hd_xqmcp 0 0
Bhd_xqmcn xdiv.xqmcn.t 0 i = v(hold) * (v(xdiv.xqmcn.t) - v(hd_xqmcn))
Vhd_xqmcn hd_xqmcn 0 0
Bhd_xqsdp xdiv.xqsdp.t 0 i = v(hold) * (v(xdiv.xqsdp.t) - v(hd_xqsdp))
Vhd_xqsdp hd_xqsdp 0 0
Bhd_xqsdn xdiv.xqsdn.t 0 i = v(hold) * (v(xdiv.xqsdn.t) - v(hd_xqsdn))
Vhd_xqsdn hd_xqsdn 0 0
Bhd_xqshp xdiv.xqshp.t 0 i = v(hold) * (v(xdiv.xqshp.t) - v(hd_xqshp))
Vhd_xqshp hd_xqshp 0 0
Bhd_xqshn xdiv.xqshn.t 0 i = v(hold) * (v(xdiv.xqshn.t) - v(hd_xqshn))
Vhd_xqshn hd_xqshn 0 0
Bhd_xqscp xdiv.xqscp.t 0 i = v(hold) * (v(xdiv.xqscp.t) - v(hd_xqscp))
Vhd_xqscp hd_xqscp 0 0
Bhd_xqscn xdiv.xqscn.t 0 i = v(hold) * (v(xdiv.xqscn.t) - v(hd_xqscn))
Vhd_xqscn hd_xqscn 0 0
Bhb_xqref xbuf.xqref.t 0 i = v(hold) * (v(xbuf.xqref.t) - v(hb_xqref))
Vhb_xqref hb_xqref 0 0
Bhb_xqcopy xbuf.xqcopy.t 0 i = v(hold) * (v(xbuf.xqcopy.t) - v(hb_xqcopy))
Vhb_xqcopy hb_xqcopy 0 0
Bhb_xqbias xbuf.xqbias.t 0 i = v(hold) * (v(xbuf.xqbias.t) - v(hb_xqbias))
Vhb_xqbias hb_xqbias 0 0
Bhb_xqp xbuf.xqp.t 0 i = v(hold) * (v(xbuf.xqp.t) - v(hb_xqp))
Vhb_xqp hb_xqp 0 0
Bhb_xqn xbuf.xqn.t 0 i = v(hold) * (v(xbuf.xqn.t) - v(hb_xqn))
Vhb_xqn hb_xqn 0 0
Bhb_xqt xbuf.xqt.t 0 i = v(hold) * (v(xbuf.xqt.t) - v(hb_xqt))
Vhb_xqt hb_xqt 0 0

* junction temperature, read by the control block
Btemp tsense 0 v = temper

.options method=trap
* device internals are never read
.save nointernals
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7
op
let vddv = v(vdd)
set vddval = "$&vddv"
let tempc = v(tsense)
set tempc = "$&tempc"
* running figures live in variables, because each tran opens a new plot
set lvs = 0
set hbts = 0
set pushband = 0
set pusherr = 1e12
set stepband = 0
set stepvc = 0.6
set steperr = 1e12

* HBTs whose thermal nodes are held at the start of a run
set ringhbts = ( xqref xqcopy xqstack xq0p xq0n xqd0p xqd0n xql0p xql0n xqls0 xqc00 xqc01 xqc02 xqc03 xqc04 xqc05 xqc06 xqc07 xq1p xq1n xqd1p xqd1n xql1p xql1n xqls1 xqc10 xqc11 xqc12 xqc13 xqc14 xqc15 xqc16 xqc17 xq2p xq2n xqd2p xqd2n xql2p xql2n xqls2 xqc20 xqc21 xqc22 xqc23 xqc24 xqc25 xqc26 xqc27 )
set divhbts = ( xqref xqcopy xqbias xqfp xqfn xqfsp xqfsn xqmdp xqmdn xqmhp xqmhn xqmcp xqmcn xqsdp xqsdn xqshp xqshn xqscp xqscn )
set bufhbts = ( xqref xqcopy xqbias xqp xqn xqt )

* Runs 1, 2 and 3 are the sweep, the top band at VCTRL 1.1 V and the pushing pair.
* Every run appends its tail of the waveform, labelled with its band, VCTRL, VREG and start
* (1 held, 0 still), to ring_waves.txt. ring_post.py turns these into frequencies.
* The first run starts still and is read after 19.5 ns. Every later run starts from the
* running values of the run before, each moved by the step of its node's still operating
* point between the two points (hold sources: dc holds the offset from the still point,
* acmag keeps the still point for the end of the run; no ac analysis is run). The sweep
* snakes through VCTRL, so that each run starts next to the one before.
set started = 0
foreach run 1 2 3
  if $run = 1
    set bands = ( 0 1 2 3 4 5 6 7 )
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
    if $run = 1
      let odd = $band % 2
      if odd = 1
        set vctrls = ( 0.3 0.45 0.6 0.75 0.9 )
      else
        set vctrls = ( 0.9 0.75 0.6 0.45 0.3 )
      end
    end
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
        if $started = 0
          set stop = 24n
          set from = 19.5n
        else
          set stop = 7n
          set from = 2.5n
        end
        * still operating point, then the held start
        alter ven dc = 0
        op
        let y = @vh_stack[dc] + v(xring.stack)
        alter vh_stack dc = $&y
        let y = v(xring.stack)
        alter vh_stack acmag = $&y
        foreach dev $ringhbts
          let y = @vhr_{$dev}[dc] + v(xring.{$dev}.t)
          alter vhr_$dev dc = $&y
          let y = v(xring.{$dev}.t)
          alter vhr_$dev acmag = $&y
        end
        foreach dev $divhbts
          let y = @vhd_{$dev}[dc] + v(xdiv.{$dev}.t)
          alter vhd_$dev dc = $&y
          let y = v(xdiv.{$dev}.t)
          alter vhd_$dev acmag = $&y
        end
        foreach dev $bufhbts
          let y = @vhb_{$dev}[dc] + v(xbuf.{$dev}.t)
          alter vhb_$dev dc = $&y
          let y = v(xbuf.{$dev}.t)
          alter vhb_$dev acmag = $&y
        end
        alter ven dc = $started
        set start = $started
        set before = "$curplot"
        tran 5p $stop $from 5p
        * a run whose operating point fails is tried again at a larger gmin, and then without the
        * hold, which the post refuses for a table point
        strcmp same "$curplot" "$before"
        if $same = 0
          option gmin=1e-10
          tran 5p $stop $from 5p
          option gmin=1e-12
        end
        strcmp same "$curplot" "$before"
        if $same = 0
          alter ven dc = 0
          set start = 0
          tran 5p $stop $from 5p
        end
        let lvmax = $lvs
        let hbtmax = $hbts
        let pusherr = $pusherr
        let steperr = $steperr

        * waveform for the post script
        let d = v(ringp) - v(ringn)
        let bandcol = 0 * time + $band
        let vctrlcol = 0 * time + $vc
        let vregcol = 0 * time + $vr
        let startcol = 0 * time + $start
        wrdata ring_waves.txt bandcol vctrlcol vregcol d startcol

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

        * offsets of the slow nodes from their still operating point over the last ns
        let n = length(time)
        let weight = (time[1,n-1] - time[0,n-2]) * (time[1,n-1] gt (time[n-1] - 1n))
        let y = v(xring.stack)
        let y = mean(weight * y[1,n-1]) / mean(weight) - @vh_stack[acmag]
        alter vh_stack dc = $&y
        foreach dev $ringhbts
          let y = v(xring.{$dev}.t)
          let y = mean(weight * y[1,n-1]) / mean(weight) - @vhr_{$dev}[acmag]
          alter vhr_$dev dc = $&y
        end
        foreach dev $divhbts
          let y = v(xdiv.{$dev}.t)
          let y = mean(weight * y[1,n-1]) / mean(weight) - @vhd_{$dev}[acmag]
          alter vhd_$dev dc = $&y
        end
        foreach dev $bufhbts
          let y = v(xbuf.{$dev}.t)
          let y = mean(weight * y[1,n-1]) / mean(weight) - @vhb_{$dev}[acmag]
          alter vhb_$dev dc = $&y
        end
        set started = 1
      end
    end
  end
end

* device ratings over every run
let lvcol = 0 * time + $lvs
let hbtcol = 0 * time + $hbts
wrdata ring_ratings.txt lvcol hbtcol

* Run 4 steps VCTRL by 25 mV at 30 ns at the sweep point nearest 3.2 GHz and runs 201 ns
* past the step. It starts held like the sweep. From the still point, a 40 ns lead still
* moved the slow part by 0.2 points at slow. It runs at the hot end only, where the stack
* line's base currents and so the slow part are largest.
if $tempc > 100
  let bit0 = $vddval * (($stepband % 2) ge 1)
  let bit1 = $vddval * ((floor($stepband / 2) % 2) ge 1)
  let bit2 = $vddval * ((floor($stepband / 4) % 2) ge 1)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vctrl dc = $stepvc
  alter vreg dc = 2.5
  * still operating point, then the held start
  alter ven dc = 0
  op
  let y = @vh_stack[dc] + v(xring.stack)
  alter vh_stack dc = $&y
  let y = v(xring.stack)
  alter vh_stack acmag = $&y
  foreach dev $ringhbts
    let y = @vhr_{$dev}[dc] + v(xring.{$dev}.t)
    alter vhr_$dev dc = $&y
    let y = v(xring.{$dev}.t)
    alter vhr_$dev acmag = $&y
  end
  foreach dev $divhbts
    let y = @vhd_{$dev}[dc] + v(xdiv.{$dev}.t)
    alter vhd_$dev dc = $&y
    let y = v(xdiv.{$dev}.t)
    alter vhd_$dev acmag = $&y
  end
  foreach dev $bufhbts
    let y = @vhb_{$dev}[dc] + v(xbuf.{$dev}.t)
    alter vhb_$dev dc = $&y
    let y = v(xbuf.{$dev}.t)
    alter vhb_$dev acmag = $&y
  end
  alter ven dc = $started
  set start = $started
  set before = "$curplot"
  tran 5p 231n 5n 5p
  * a run whose operating point fails is tried again at a larger gmin, and then without the
  * hold, which the post refuses for a table point
  strcmp same "$curplot" "$before"
  if $same = 0
    option gmin=1e-10
    tran 5p 231n 5n 5p
    option gmin=1e-12
  end
  strcmp same "$curplot" "$before"
  if $same = 0
    alter ven dc = 0
    set start = 0
    tran 5p 231n 5n 5p
  end
  let d = v(ringp) - v(ringn)
  wrdata ring_step.txt v(vctrl) d
end
.endc
.end
