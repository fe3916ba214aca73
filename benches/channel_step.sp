* channel_step.sp   300 mV electrode steps, dead time and tail margin
.include $ROOT/cells/stride_channel.spice

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes. abstol is 1 fA
* because with the default 1 pA Newton accepted an unconverged point as the
* output left the rail. At 0.1 fA the dead time moves by under 3 ms, but the
* steps of two cases shrink to picoseconds, and trtol 1 keeps three ss_hot
* cases from stopping with a time step too small at iref.
.option gmin=1e-18 vntol=1e-9 itl1=20000 abstol=1e-15 trtol=1

* ----------------------------------------------------------------------------
* supply, reference current, body
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Vcm   cm   0    {0.5*vdd}

* ----------------------------------------------------------------------------
* electrode offset steps, 1 ms edges from 0.1 ms
* ----------------------------------------------------------------------------
.param step_p=0 step_n=0
Vsp   sp   cm   pwl(0 0 0.1m 0 1.1m {step_p})
Vsn   sn   cm   pwl(0 0 0.1m 0 1.1m {step_n})
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

* start Newton near the leakage-raised input level
.nodeset v(xdut.gp)={0.42*vdd} v(xdut.gn)={0.42*vdd} v(out)={0.36*vdd}
+ v(xdut.xota.ta)={0.83*vdd} v(xdut.xota.tb)={0.83*vdd} v(xdut.xota.tc)={0.83*vdd}
+ v(xdut.xota.o1)={0.55*vdd} v(xdut.xota.x)={0.27*vdd} v(xdut.xota.d1)={0.27*vdd}
Xdut  vdd  0 inp inn iref out ref stride_channel

* The tails run in weak inversion, where the model's Vdsat is 4 UT (93.7 mV
* against 94.1 mV at ss_cold). The saturation probes of channel_op are left
* out, because with them the operating point failed at ss_cold and ff_hot.
Bsat  sat  0    v = 4 * 8.617333e-5 * (temper + 273.15)
CL    out  0    5p
Cref  ref  0    5p

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
op

* ----------------------------------------------------------------------------
* step record from the quiescent point
* ----------------------------------------------------------------------------
* 30 s covers three times the 10 s that the dead time may take
tran 1m 30 0 20m

* ----------------------------------------------------------------------------
* tail saturation margin, |Vds| less 4 UT
* ----------------------------------------------------------------------------
let vout = v(out) - v(ref)
let m_ta = v(vdd) - v(xdut.xota.ta) - v(sat)
let m_tb = v(vdd) - v(xdut.xota.tb) - v(sat)
let m_tc = v(vdd) - v(xdut.xota.tc) - v(sat)
let margin = m_ta
let margin = (m_tb lt margin) * m_tb + (m_tb ge margin) * margin
let margin = (m_tc lt margin) * m_tc + (m_tc ge margin) * margin
wrdata step.dat vout margin
.endc
.end
