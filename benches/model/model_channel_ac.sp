* model_channel_ac.sp   closed-loop response of the fitted model into 5 pF
.include model_card.inc
.option gmin=1e-18

* ----------------------------------------------------------------------------
* supply and differential source through two electrode impedances
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   cm   0    {0.5*vdd}
Vsp   sp   cm   dc 0 ac 0.5
Vsn   sn   cm   dc 0 ac 0.5 180
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

Nchan inp  inn  out  ref  vdd  0  gp  gn  stride_fit
CL    out  0    5p
Cref  ref  0    5p

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
op
ac dec 40 0.01 1meg
let h = v(out) - v(ref)
wrdata model_ac.dat h
.endc
.end
