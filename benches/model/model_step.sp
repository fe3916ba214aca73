* model_step.sp   300 mV electrode steps on the fitted model
.include model_card.inc
.option gmin=1e-18 vntol=1e-9 abstol=1e-16
.param step_p=0 step_n=0 ceiling=0.5

* ----------------------------------------------------------------------------
* supply and electrode offset steps, 1 ms edges from 0.1 ms
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   cm   0    {0.5*vdd}
Vsp   sp   cm   pwl(0 0 0.1m 0 1.1m {step_p})
Vsn   sn   cm   pwl(0 0 0.1m 0 1.1m {step_n})
Rep   sp   inp  51k
Cep   sp   inp  47n
Ren   sn   inn  51k
Cen   sn   inn  47n

Nchan inp  inn  out  ref  vdd  0  gp  gn  stride_fit
CL    out  0    5p
Cref  ref  0    5p

* Room of the lower input below the level where the model's tails stop
* counting as saturated, the model's form of the tail margin.
Bmargin margin 0 v = {ceiling} - min(v(gp), v(gn))

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
op
tran 1m 120 0 20m
let vout = v(out) - v(ref)
wrdata model_step.dat vout v(margin)
.endc
.end
