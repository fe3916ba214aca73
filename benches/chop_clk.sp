* chop_clk.sp   clock controller and chopper phase driver after reset

* ----------------------------------------------------------------------------
* timing
* ----------------------------------------------------------------------------
* Clock edges fall on whole periods, so rst_n rises a quarter period after
* the fifth rising edge, away from every edge. The run stops half a period
* after the 76th edge, and the supply current is averaged over the last 32
* periods, once settle has fallen and the counter has stopped.
.param period = {1 / 32768}
.param release = {4.25 * period}

* ----------------------------------------------------------------------------
* supplies, one for the controller and one for the driver
* ----------------------------------------------------------------------------
Vctrl vctrl 0     dc {vdd}
Vdrv  vdrv  0     dc {vdd}

* ----------------------------------------------------------------------------
* clock, reset and overload through 1 kohm and 20 fF of wire, 10 ns edges
* ----------------------------------------------------------------------------
Vclk  clks  0     pulse(0 {vdd} 0 10n 10n {period / 2 - 10n} {period})
Rclk  clks  clk   1k
Cclk  clk   0     20f
Vrst  rsts  0     pwl(0 0 {release} 0 {release + 10n} {vdd})
Rrst  rsts  rst_n 1k
Crst  rst_n 0     20f
Vovld ovlds 0     dc 0
Rovld ovlds ovld  1k
Covld ovld  0     20f

* ----------------------------------------------------------------------------
* controller and driver
* ----------------------------------------------------------------------------
Xctrl vctrl 0     clk rst_n ovld chop settle stride_chop_ctrl
Xdrv  vdrv  0     chop p1 p1b p2 p2b stride_clkdrv

* The operating point with reset asserted, given to Newton because the
* driver's cross-coupled gates do not converge from zero at ss_cold.
.nodeset v(chop)=0 v(settle)={vdd} v(xdrv.chopb)={vdd}
+ v(xdrv.a1)={vdd} v(xdrv.d1)=0 v(xdrv.e1)={vdd} v(xdrv.f1)=0 v(xdrv.q1)={vdd}
+ v(xdrv.a2)=0 v(xdrv.d2)={vdd} v(xdrv.e2)=0 v(xdrv.f2)={vdd} v(xdrv.q2)=0
+ v(p1)={vdd} v(p1b)=0 v(p2)=0 v(p2b)={vdd}

* ----------------------------------------------------------------------------
* 250 fF on each phase line, its current sensed for the load's share
* ----------------------------------------------------------------------------
Vl1   p1    l1    dc 0
Cl1   l1    0     250f
Vl1b  p1b   l1b   dc 0
Cl1b  l1b   0     250f
Vl2   p2    l2    dc 0
Cl2   l2    0     250f
Vl2b  p2b   l2b   dc 0
Cl2b  l2b   0     250f

* Charging current of the four loads, all of it drawn from vdrv. The
* discharge returns to ground and is left out.
Bload load  0     v = max(i(Vl1), 0) + max(i(Vl1b), 0) + max(i(Vl2), 0) + max(i(Vl2b), 0)

.control
set wr_singlescale
set wr_vecnames

* operating point, reset asserted; a failed one must stop the run
optran 1 1 1 0 0 0
op
if (v(settle) lt 0.9 * v(vctrl)) or (v(p1) lt 0.9 * v(vdrv)) or (v(p2) gt 0.1 * v(vdrv))
  echo ERROR: chop_clk operating point is not the reset state
  quit 1
end

* ----------------------------------------------------------------------------
* reset, settle count and idle periods
* ----------------------------------------------------------------------------
save clk rst_n chop settle p1 p1b p2 p2b vctrl load i(Vctrl) i(Vdrv)
tran 0.5u 2.334594727m
let stopped = time[length(time) - 1]
if stopped lt 2.3345e-3
  echo ERROR: chop_clk transient stopped at $&stopped s
  quit 1
end

* ----------------------------------------------------------------------------
* supply current, periods 44.5 to 76.5
* ----------------------------------------------------------------------------
let ictrl = -i(Vctrl)
let idrv = -i(Vdrv)
meas tran ctrl_avg avg ictrl from=1.358032227m to=2.334594727m
meas tran drv_avg avg idrv from=1.358032227m to=2.334594727m
meas tran load_avg avg v(load) from=1.358032227m to=2.334594727m
let ctrl_na = 1e9 * ctrl_avg
let drv_na = 1e9 * drv_avg
let logic_na = ctrl_na + drv_na
let load_na = 1e9 * load_avg
let logic_own_na = logic_na - load_na
echo ctrl_na = $&ctrl_na
echo drv_na = $&drv_na
echo logic_na = $&logic_na
echo load_na = $&load_na
echo logic_own_na = $&logic_own_na

let supply = v(vctrl)
wrdata clk.dat supply clk rst_n chop settle p1 p1b p2 p2b
.endc

.end
