* fit_ota.sp   OTA block runs for the model fit
* gmin sits six decades below the pseudo-resistor conductance, and abstol at
* 0.1 fA resolves the gate currents. itl1 300 hands a stuck Newton to gmin
* stepping in seconds where the channel benches' 20000 took half a minute.
.option gmin=1e-18 vntol=1e-9 itl1=300 abstol=1e-16
.param v_cm=0.36 cload=5.6p

* ----------------------------------------------------------------------------
* supply, bias, reference
* ----------------------------------------------------------------------------
* The range and common-mode copies run from their own supplies, so that
* i(Vdd) is the channel's supply current and i(Vdd3) follows the tails.
Vdd   vdd  0    {vdd}
Vdd2  vdd2 0    {vdd}
Vdd3  vdd3 0    {vdd}
Iref  vdd  iref 10n
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xprb  vdd  0 ref isnk isrc bp bn     stride_prbias
Xref  vdd  0 ref                     stride_ref

* ----------------------------------------------------------------------------
* follower at the channel's input level, Tian probe at the output
* ----------------------------------------------------------------------------
* The input is a plain source at the reference level, so that the divider's
* noise stays out of the OTA's input noise. cload is the ADC's 5 pF and Cf
* in series with the input node.
Vin   gpin 0    dc {v_cm} ac 0
Xota  vdd  0 gpin fbk pb pc nc out   stride_ota
Vprb  out  fbk  dc 0 ac 1
Iprb  0    out  dc 0 ac 0
CL    out  0    {cload}
.nodeset v(out)={v_cm} v(xota.ta)={0.83*vdd} v(xota.tb)={0.83*vdd} v(xota.tc)={0.83*vdd}
+ v(xota.o1)={0.55*vdd} v(xota.x)={0.27*vdd} v(xota.d1)={0.27*vdd}

* ----------------------------------------------------------------------------
* output range, overdriven both ways
* ----------------------------------------------------------------------------
Vhi   hip  0    {v_cm + 0.1}
Vlo   lop  0    {v_cm - 0.1}
Vcm   cmn  0    {v_cm}
Xhi   vdd2 0 hip cmn pb pc nc outhi  stride_ota
Xlo   vdd2 0 lop cmn pb pc nc outlo  stride_ota
CLhi  outhi 0   5p
CLlo  outlo 0   5p
.nodeset v(outhi)={vdd} v(outlo)=0.05

* ----------------------------------------------------------------------------
* follower for the input common-mode sweep
* ----------------------------------------------------------------------------
Vsw   swp  0    {v_cm}
Xsw   vdd3 0 swp outsw pb pc nc outsw stride_ota
CLsw  outsw 0   5p
.nodeset v(outsw)={v_cm} v(xsw.ta)={0.83*vdd} v(xsw.tb)={0.83*vdd} v(xsw.tc)={0.83*vdd}
+ v(xsw.o1)={0.55*vdd} v(xsw.x)={0.27*vdd} v(xsw.d1)={0.27*vdd}

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
op
let sweep_top = v(vdd) - 0.02
set sweep_top = $&sweep_top
let gate_low = v(gpin) - 0.05
set gate_low = $&gate_low
let gate_high = v(gpin) + 0.2
set gate_high = $&gate_high
wrdata ota_op.dat v(out) v(gpin) i(Vdd) i(Vin) i(Vprb) v(outhi) v(outlo)

* Tian probe, voltage then current injection
ac dec 20 1 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 20 1 100meg
wrdata ota_tian.dat ac1.v(out) ac1.i(Vprb) ac2.v(out) ac2.i(Vprb)

* input noise, referred to the follower's input source
alter @Iprb[acmag] = 0
noise v(out) Vin dec 10 1 100k
setplot previous
wrdata ota_noise.dat inoise_spectrum

* gate currents of the follower over the channel's reach of input levels
dc Vin $gate_low $gate_high 0.002
wrdata ota_gate.dat i(Vin) i(Vprb)

* common-mode sweep of the second follower
dc Vsw 0.1 $sweep_top 0.002
wrdata ota_cm.dat v(outsw) i(Vdd3) v(vdd3) v(xsw.ta) v(xsw.tb) v(xsw.tc)
.endc
.end
