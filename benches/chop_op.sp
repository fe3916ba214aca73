* chop_op.sp   clocked channel with no signal, output level and margins
.include $ROOT/cells/stride_chop_channel.spice
.include $ROOT/benches/chop_bench.inc

* ----------------------------------------------------------------------------
* electrodes at the body level
* ----------------------------------------------------------------------------
Vsp   sp    cm    dc 0
Vsn   sn    cm    dc 0
Rep   sp    inp   51k
Cep   sp    inp   47n
Ren   sn    inn   51k
Cen   sn    inn   47n

* ----------------------------------------------------------------------------
* saturation probes: OTA tails, mirror, common-gate device, second stage,
* the bias mirrors and the input bias sources
* ----------------------------------------------------------------------------
* The 1 nA sink and source of stride_bias serve only the unchopped channel's
* pseudo-resistor bias, so their drains float here and are left out.
.save v(out) v(ref) v(vdd) v(xdut.p1) v(xdut.p2)
.save @n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xm3.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xm3.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xota.xm4.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xm4.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xota.xmcg.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xmcg.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xota.xm6.nsg13_lv_nmos[vds] @n.xdut.xcore.xota.xm6.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xota.xm7.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xm7.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xm8.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xm8.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xbias.xmn1c.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmn1c.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xbias.xmn3.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmn3.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xbias.xmn3c.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmn3c.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xrbp.xpn.nsg13_lv_pmos[vds] @n.xdut.xcore.xrbp.xpn.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xrbp.xpd.nsg13_lv_pmos[vds] @n.xdut.xcore.xrbp.xpd.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xrbp.xns.nsg13_lv_nmos[vds] @n.xdut.xcore.xrbp.xns.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xrbn.xpn.nsg13_lv_pmos[vds] @n.xdut.xcore.xrbn.xpn.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xrbn.xpd.nsg13_lv_pmos[vds] @n.xdut.xcore.xrbn.xpd.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xrbn.xns.nsg13_lv_nmos[vds] @n.xdut.xcore.xrbn.xns.nsg13_lv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0

* settle, then 1 ms in normal mode, and 2 us more because linearize
* ends on the last whole step before the stop
let stop = settled + 1m + 2u
tran 1u $&stop 0 1u
let vout = v(out) - v(ref)
let vref = v(ref)
let vsup = v(vdd)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let m_ta     = abs(@n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vdss])
let m_tb     = abs(@n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vdss])
let m_tc     = abs(@n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vdss])
let m_m3     = abs(@n.xdut.xcore.xota.xm3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xm3.nsg13_lv_nmos[vdss])
let m_m4     = abs(@n.xdut.xcore.xota.xm4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xm4.nsg13_lv_nmos[vdss])
let m_cg     = abs(@n.xdut.xcore.xota.xmcg.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xmcg.nsg13_lv_nmos[vdss])
let m_m6     = abs(@n.xdut.xcore.xota.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xota.xm6.nsg13_lv_nmos[vdss])
let m_m7     = abs(@n.xdut.xcore.xota.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xm7.nsg13_lv_pmos[vdss])
let m_m8     = abs(@n.xdut.xcore.xota.xm8.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xm8.nsg13_lv_pmos[vdss])
let m_n1     = abs(@n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xbias.xmn1.nsg13_lv_nmos[vdss])
let m_n1c    = abs(@n.xdut.xcore.xbias.xmn1c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xbias.xmn1c.nsg13_lv_nmos[vdss])
let m_n2     = abs(@n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xbias.xmn2.nsg13_lv_nmos[vdss])
let m_n3     = abs(@n.xdut.xcore.xbias.xmn3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xbias.xmn3.nsg13_lv_nmos[vdss])
let m_n3c    = abs(@n.xdut.xcore.xbias.xmn3c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xbias.xmn3c.nsg13_lv_nmos[vdss])
let m_p2     = abs(@n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vdss])
let m_p4     = abs(@n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xbias.xmp4.nsg13_lv_pmos[vdss])
let m_rbp_pn = abs(@n.xdut.xcore.xrbp.xpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xrbp.xpn.nsg13_lv_pmos[vdss])
let m_rbp_pd = abs(@n.xdut.xcore.xrbp.xpd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xrbp.xpd.nsg13_lv_pmos[vdss])
let m_rbp_ns = abs(@n.xdut.xcore.xrbp.xns.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xrbp.xns.nsg13_lv_nmos[vdss])
let m_rbn_pn = abs(@n.xdut.xcore.xrbn.xpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xrbn.xpn.nsg13_lv_pmos[vdss])
let m_rbn_pd = abs(@n.xdut.xcore.xrbn.xpd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xrbn.xpd.nsg13_lv_pmos[vdss])
let m_rbn_ns = abs(@n.xdut.xcore.xrbn.xns.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xrbn.xns.nsg13_lv_nmos[vdss])
linearize vout vref vsup p1 p2 m_ta m_tb m_tc m_m3 m_m4 m_cg m_m6 m_m7 m_m8 m_n1 m_n1c m_n2 m_n3 m_n3c m_p2 m_p4 m_rbp_pn m_rbp_pd m_rbp_ns m_rbn_pn m_rbn_pd m_rbn_ns
wrdata op.dat vout vref vsup p1 p2 m_ta m_tb m_tc m_m3 m_m4 m_cg m_m6 m_m7 m_m8 m_n1 m_n1c m_n2 m_n3 m_n3c m_p2 m_p4 m_rbp_pn m_rbp_pd m_rbp_ns m_rbn_pn m_rbn_pd m_rbn_ns
.endc
.end
