* chop_step.sp   clocked channel, 300 mV differential electrode step
.include $ROOT/cells/stride_chop_channel.spice
.include $ROOT/benches/chop_bench.inc

* ----------------------------------------------------------------------------
* +300 mV on inp 2 ms after settle, inn at the body level
* ----------------------------------------------------------------------------
* 1 ms edge, as in the unchopped channel's step bench
.param step_at = {settled + 1m}
.csparam step_at = {step_at}
Vsp   sp    cm    pwl(0 0 {step_at} 0 {step_at + 1m} 0.3)
Vsn   sn    cm    dc 0
Rep   sp    inp   51k
Cep   sp    inp   47n
Ren   sn    inn   51k
Cen   sn    inn   47n

.save v(out) v(ref)
.save @n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vds] @n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vdss]

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0

let stop = step_at + 40m
tran 1u $&stop 0 1u

* ----------------------------------------------------------------------------
* least tail saturation margin, |Vds| less |Vdsat|
* ----------------------------------------------------------------------------
let vout = v(out) - v(ref)
let m_ta = abs(@n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmta.nsg13_lv_pmos[vdss])
let m_tb = abs(@n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmtb.nsg13_lv_pmos[vdss])
let m_tc = abs(@n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xota.xmtc.nsg13_lv_pmos[vdss])
let margin = m_ta
let margin = (m_tb lt margin) * m_tb + (m_tb ge margin) * margin
let margin = (m_tc lt margin) * m_tc + (m_tc ge margin) * margin
linearize vout margin
wrdata step.dat vout margin
.endc
.end
