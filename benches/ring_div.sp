cml_div2 speed bench: clock driven through 50 ohm with 50 ps edges, stepped up to 10 GHz

.param fin=4g
Vreg vreg 0 2.5
Idiv 0 ib_div 20u

* CML clock, 2.1 to 2.5 V, through 50 ohm each side
Vclkp clkp_s 0 pulse(2.1 2.5 0 50p 50p {0.5/fin-50p} {1/fin})
Vclkn clkn_s 0 pulse(2.5 2.1 0 50p 50p {0.5/fin-50p} {1/fin})
Rclkp clkp_s clkp 50
Rclkn clkn_s clkn 50

xdiv vreg 0 ib_div clkp clkn divp divn cml_div2

* cml2cmos input stand-in
Cdivp divp 0 15f
Cdivn divn 0 15f

.options method=trap
.control
set fmax = 0
set broken = 0
foreach f 4 5 6 7 8 9 10
  alterparam fin = {$f}g
  reset
  tran 2p 6n 2n 2p
  let d = v(divp) - v(divn)
  let n = length(d)
  let early = d[0,n-2]
  let late = d[1,n-1]
  let crossings = mean((early * late) lt 0) * (n - 1)
  let expected = 2 * $f * 1e9 / 2 * (time[n-1] - time[0])
  let swing = vecmax(d) - vecmin(d)
  if abs(crossings - expected) < 1.5
    if swing > 0.3
      if $broken = 0
        set fmax = $f
      end
    end
  else
    set broken = 1
  end
end
echo "div_fmax_ghz = $fmax"
.endc
.end
