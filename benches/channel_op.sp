* channel_op.sp   quiescent point of the channel
.include $ROOT/cells/stride_channel.spice
.include $ROOT/benches/ota_probes.inc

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
.nodeset v(xdut.gp)={0.42*vdd} v(xdut.gn)={0.42*vdd} v(out)={0.36*vdd}
+ v(xdut.xota.ta)={0.83*vdd} v(xdut.xota.tb)={0.83*vdd} v(xdut.xota.tc)={0.83*vdd}
+ v(xdut.xota.o1)={0.55*vdd} v(xdut.xota.x)={0.27*vdd} v(xdut.xota.d1)={0.27*vdd} v(xdut.xota.t1)={0.55*vdd}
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
let m_ta  = abs(@n.xpta.nsg13_lv_pmos[vds]) - abs(@n.xpta.nsg13_lv_pmos[vdss])
let m_tb  = abs(@n.xptb.nsg13_lv_pmos[vds]) - abs(@n.xptb.nsg13_lv_pmos[vdss])
let m_tc  = abs(@n.xptc.nsg13_lv_pmos[vds]) - abs(@n.xptc.nsg13_lv_pmos[vdss])
let m_m3  = abs(@n.xp3.nsg13_lv_nmos[vds])  - abs(@n.xp3.nsg13_lv_nmos[vdss])
let m_m4  = abs(@n.xp4.nsg13_lv_nmos[vds])  - abs(@n.xp4.nsg13_lv_nmos[vdss])
let m_cg  = abs(@n.xpcg.nsg13_lv_nmos[vds]) - abs(@n.xpcg.nsg13_lv_nmos[vdss])
let m_m6  = abs(@n.xp6.nsg13_lv_nmos[vds]) - abs(@n.xp6.nsg13_lv_nmos[vdss])
let m_m7  = abs(@n.xp7.nsg13_lv_pmos[vds]) - abs(@n.xp7.nsg13_lv_pmos[vdss])
let m_m8  = abs(@n.xp8.nsg13_lv_pmos[vds]) - abs(@n.xp8.nsg13_lv_pmos[vdss])

* bias devices, schematic, read in place. Diodes are left out, because a
* diode in weak inversion reads below its own Vdsat while it works.
let m_n1  = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vds])  - abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss])
let m_n1c = abs(@n.xdut.xbias.xmn1c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn1c.nsg13_lv_nmos[vdss])
let m_n2  = abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vds])  - abs(@n.xdut.xbias.xmn2.nsg13_lv_nmos[vdss])
let m_n3  = abs(@n.xdut.xbias.xmn3.nsg13_lv_nmos[vds])  - abs(@n.xdut.xbias.xmn3.nsg13_lv_nmos[vdss])
let m_n3c = abs(@n.xdut.xbias.xmn3c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmn3c.nsg13_lv_nmos[vdss])
let m_p2  = abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vds])  - abs(@n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss])
let m_p3  = abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[vds])  - abs(@n.xdut.xbias.xmp3.nsg13_lv_pmos[vdss])
let m_p4  = abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[vds])  - abs(@n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss])
let m_n6  = abs(@n.xdut.xbias.xmn6.nsg13_lv_nmos[vds])  - abs(@n.xdut.xbias.xmn6.nsg13_lv_nmos[vdss])
let m_np  = abs(@n.xdut.xprb.xnp.nsg13_hv_nmos[vds])    - abs(@n.xdut.xprb.xnp.nsg13_hv_nmos[vdss])
let m_pr  = abs(@n.xdut.xprb.xpr.nsg13_hv_pmos[vds])    - abs(@n.xdut.xprb.xpr.nsg13_hv_pmos[vdss])
let m_pa1 = abs(@n.xdut.xprb.xpa1.nsg13_hv_pmos[vds])   - abs(@n.xdut.xprb.xpa1.nsg13_hv_pmos[vdss])
let m_bn  = abs(@n.xdut.xprb.xbn.nsg13_hv_nmos[vds])    - abs(@n.xdut.xprb.xbn.nsg13_hv_nmos[vdss])
let m_q1  = abs(@n.xdut.xprb.xq1.nsg13_hv_nmos[vds])    - abs(@n.xdut.xprb.xq1.nsg13_hv_nmos[vdss])
let m_nc  = abs(@n.xdut.xprb.xnc.nsg13_hv_nmos[vds])    - abs(@n.xdut.xprb.xnc.nsg13_hv_nmos[vdss])
let m_mc  = abs(@n.xdut.xprb.xmc.nsg13_hv_pmos[vds])    - abs(@n.xdut.xprb.xmc.nsg13_hv_pmos[vdss])
let m_me  = abs(@n.xdut.xprb.xme.nsg13_hv_nmos[vds])    - abs(@n.xdut.xprb.xme.nsg13_hv_nmos[vdss])
let m_mb  = abs(@n.xdut.xprb.xmb.nsg13_hv_nmos[vds])    - abs(@n.xdut.xprb.xmb.nsg13_hv_nmos[vdss])

* filled element by element, because compose misreads a negative $& value
let margins = vector(27)
let margins[0]  = m_ta
let margins[1]  = m_tb
let margins[2]  = m_tc
let margins[3]  = m_m3
let margins[4]  = m_m4
let margins[5]  = m_cg
let margins[6]  = m_m6
let margins[7]  = m_m7
let margins[8]  = m_m8
let margins[9]  = m_n1
let margins[10] = m_n1c
let margins[11] = m_n2
let margins[12] = m_n3
let margins[13] = m_n3c
let margins[14] = m_p2
let margins[15] = m_p3
let margins[16] = m_p4
let margins[17] = m_n6
let margins[18] = m_np
let margins[19] = m_pr
let margins[20] = m_pa1
let margins[21] = m_bn
let margins[22] = m_q1
let margins[23] = m_nc
let margins[24] = m_mc
let margins[25] = m_me
let margins[26] = m_mb
let sat_margin_mv = 1000 * vecmin(margins)
print sat_margin_mv
let tails = vector(3)
let tails[0] = m_ta
let tails[1] = m_tb
let tails[2] = m_tc
let tail_mv = 1000 * vecmin(tails)
let mirror_mv = 1000 * m_m4
let cg_mv = 1000 * m_cg
let bias_mv = 1000 * vecmin(margins[9,26])
print tail_mv mirror_mv cg_mv bias_mv
print v(xdut.xota.o1) v(xdut.xota.x) v(xdut.gp) v(xdut.gn)
.endc
.end
