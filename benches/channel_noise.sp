* channel_noise.sp   input-referred noise of the channel, 1 Hz to 1 kHz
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
* differential source through two electrode impedances
* ----------------------------------------------------------------------------
Vsp   sp   cm   dc 0 ac 1
Vsn   sn   cm   dc 0
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

* start Newton near the leakage-raised input level
.nodeset v(xdut.gp)={0.42*vdd} v(xdut.gn)={0.42*vdd} v(out)={0.36*vdd}
+ v(xdut.xota.ta)={0.83*vdd} v(xdut.xota.tb)={0.83*vdd} v(xdut.xota.tc)={0.83*vdd}
+ v(xdut.xota.o1)={0.55*vdd} v(xdut.xota.x)={0.27*vdd} v(xdut.xota.d1)={0.27*vdd}
Xdut  vdd  0 inp inn iref out ref stride_channel
CL    out  0    5p
Cref  ref  0    5p

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
op
noise v(out,ref) Vsp dec 20 1 1k 1

* ----------------------------------------------------------------------------
* output spectra of the main devices, grouped by the post step
* ----------------------------------------------------------------------------
* The total holds every device. The extracted OTA names its devices by
* finger, so only the bias devices that reach it, the pseudo-resistors, the
* divider and the electrodes are listed, and the OTA is the rest.
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum onoise_n.xdut.xbias.xmr0.nsg13_lv_nmos onoise_n.xdut.xbias.xmr1.nsg13_lv_nmos onoise_n.xdut.xbias.xmn1.nsg13_lv_nmos onoise_n.xdut.xbias.xmn1c.nsg13_lv_nmos onoise_n.xdut.xbias.xmn2.nsg13_lv_nmos onoise_n.xdut.xbias.xmp0.nsg13_lv_pmos onoise_n.xdut.xbias.xmp1.nsg13_lv_pmos onoise_n.xdut.xbias.xmp2.nsg13_lv_pmos onoise_n.xdut.xbias.xmn4.nsg13_lv_nmos onoise_n.xdut.xbias.xmn5.nsg13_lv_nmos onoise_n.xdut.xfbn.xmn.nsg13_hv_nmos onoise_n.xdut.xfbn.xmp.nsg13_hv_pmos onoise_n.xdut.xfbp.xmn.nsg13_hv_nmos onoise_n.xdut.xfbp.xmp.nsg13_hv_pmos onoise_n.xdut.xref.xrtop.nr1 onoise_n.xdut.xref.xrbot.nr1 onoise_rep onoise_ren
.endc
.end
