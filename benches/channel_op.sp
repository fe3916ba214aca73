* channel_op.sp   quiescent point of the channel
.include $ROOT/cells/stride_ota.spice
.include $ROOT/cells/stride_channel.spice

* gmin 1e-18 S sits six decades below the pseudo-resistor conductance, and
* vntol 1 nV keeps Newton iterating on the 1 Tohm input nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, reference current, body
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Vcm   cm   0    {0.5*vdd}

* ----------------------------------------------------------------------------
* electrodes at the body level
* ----------------------------------------------------------------------------
Vsp   sp   cm   dc 0
Vsn   sn   cm   dc 0
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

* start Newton near the leakage-raised input level
.nodeset v(xdut.gp)={0.42*vdd} v(xdut.gn)={0.42*vdd} v(out)={0.38*vdd}
Xdut  vdd  0 inp inn iref out ref stride_channel
CL    out  0    5p
Cref  ref  0    5p

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
op

* ----------------------------------------------------------------------------
* output level and reference
* ----------------------------------------------------------------------------
let out_offset_mv = 1000 * (v(out) - v(ref))
let ref_ratio = v(ref) / v(vdd)
print out_offset_mv ref_ratio

* ----------------------------------------------------------------------------
* saturation margin, |Vds| less |Vdsat|
* ----------------------------------------------------------------------------
let m_ta  = abs(@n.xdut.xota.xin.xmta.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xin.xmta.nsg13_lv_pmos[vdss])
let m_tb  = abs(@n.xdut.xota.xin.xmtb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xin.xmtb.nsg13_lv_pmos[vdss])
let m_tc  = abs(@n.xdut.xota.xin.xmtc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xin.xmtc.nsg13_lv_pmos[vdss])
let m_m3  = abs(@n.xdut.xota.xin.xm3.nsg13_lv_nmos[vds])  - abs(@n.xdut.xota.xin.xm3.nsg13_lv_nmos[vdss])
let m_m4  = abs(@n.xdut.xota.xin.xm4.nsg13_lv_nmos[vds])  - abs(@n.xdut.xota.xin.xm4.nsg13_lv_nmos[vdss])
let m_cg  = abs(@n.xdut.xota.xin.xmcg.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xin.xmcg.nsg13_lv_nmos[vdss])
let m_m6  = abs(@n.xdut.xota.xout.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xout.xm6.nsg13_lv_nmos[vdss])
let m_m7  = abs(@n.xdut.xota.xout.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xout.xm7.nsg13_lv_pmos[vdss])
let m_m8  = abs(@n.xdut.xota.xout.xm8.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xout.xm8.nsg13_lv_pmos[vdss])
* filled element by element, because compose misreads a negative $& value
let margins = vector(9)
let margins[0] = m_ta
let margins[1] = m_tb
let margins[2] = m_tc
let margins[3] = m_m3
let margins[4] = m_m4
let margins[5] = m_cg
let margins[6] = m_m6
let margins[7] = m_m7
let margins[8] = m_m8
let sat_margin_mv = 1000 * vecmin(margins)
print sat_margin_mv
let tail_mv = 1000 * m_ta
let mirror_mv = 1000 * m_m4
let cg_mv = 1000 * m_cg
print tail_mv mirror_mv cg_mv
print v(xdut.xota.o1) v(xdut.xota.x) v(xdut.gp) v(xdut.gn)
.endc
.end
