* ----------------------------------------------------------------------------
* chop_bench.inc   supply, clock, reset and load of the clocked benches
* ----------------------------------------------------------------------------
* rst_n rises a quarter period after the fifth clock edge, away from every
* edge, and settle falls 32 clock periods later. settled is the first
* whole chopping period after that.

.param period  = {1 / 32768}
.param release = {4.25 * period}
.param settled = {release + 34 * period}
.csparam settled = {settled}

* gmin 1e-18 S sits far below the servo's and the input bias's conductance,
* and vntol 1 nV keeps Newton iterating on those nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* --- supply, reference current, body ----------------------------------------
Vdd   vdd   0     {vdd}
Iref  vdd   iref  10n
Vcm   cm    0     {0.5*vdd}

* --- clock and reset through 1 kohm and 20 fF of wire, 10 ns edges ---------
Vclk  clks  0     pulse(0 {vdd} 0 10n 10n {period / 2 - 10n} {period})
Rclk  clks  clk   1k
Cclk  clk   0     20f
Vrst  rsts  0     pwl(0 0 {release} 0 {release + 10n} {vdd})
Rrst  rsts  rst_n 1k
Crst  rst_n 0     20f

* --- channel, ADC sampling capacitor on out and ref ---------------------------
Xdut  vdd   0     inp inn iref clk rst_n out ref stride_chop_channel
CL    out   0     5p
Cref  ref   0     5p

* The servo starts centred, its integrating nodes at the reference level.
* With no DC path around the loop, the operating point rails the output and
* with it the integrator, which the settle phase would then take
* milliseconds to unwind.
.ic v(xdut.xcore.xdsl.intp)={0.36*vdd} v(xdut.xcore.xdsl.intn)={0.36*vdd}
