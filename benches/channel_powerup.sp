* channel_powerup.sp   supply ramp from zero, settling of output and tails
.include $ROOT/cells/stride_channel.spice

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes. abstol is
* 0.1 fA as in the step bench, because the input nodes settle through the
* same pseudo-resistors.
.option gmin=1e-18 vntol=1e-9 itl1=20000 abstol=1e-16

* ----------------------------------------------------------------------------
* supply, reference current, body, rising together in 10 us
* ----------------------------------------------------------------------------
Vdd   vdd  0    pwl(0 0 10u {vdd})
Iref  vdd  iref pwl(0 0 10u 10n)
Vcm   cm   0    pwl(0 0 10u {0.5*vdd})

* ----------------------------------------------------------------------------
* electrodes at the body level
* ----------------------------------------------------------------------------
Vsp   sp   cm   dc 0
Vsn   sn   cm   dc 0
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

* The deck has no .nodeset, because ngspice also applies one to the first
* step under uic and the record would no longer start from zero.
Xdut  vdd  0 inp inn iref out ref stride_channel
CL    out  0    5p
Cref  ref  0    5p

* The tails run in weak inversion, where Vdsat is 4 UT, as in channel_step.
Bsat  sat  0    v = 4 * 8.617333e-5 * (temper + 273.15)

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* power-up record, every node from zero
* ----------------------------------------------------------------------------
save v(vdd) v(out) v(ref) v(xdut.gp) v(xdut.gn) v(sat)
save v(xdut.xota.ta) v(xdut.xota.tb) v(xdut.xota.tc)
tran 1m 20 0 20m uic

* ----------------------------------------------------------------------------
* tail saturation margin, |Vds| less 4 UT
* ----------------------------------------------------------------------------
let m_ta = v(vdd) - v(xdut.xota.ta) - v(sat)
let m_tb = v(vdd) - v(xdut.xota.tb) - v(sat)
let m_tc = v(vdd) - v(xdut.xota.tc) - v(sat)
let margin = m_ta
let margin = (m_tb lt margin) * m_tb + (m_tb ge margin) * margin
let margin = (m_tc lt margin) * m_tc + (m_tc ge margin) * margin
let gp = v(xdut.gp)
let gn = v(xdut.gn)
wrdata powerup.dat v(vdd) v(out) v(ref) gp gn margin
.endc
.end
