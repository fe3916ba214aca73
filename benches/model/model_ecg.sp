* model_ecg.sp   ECG record through the electrodes, with an offset step
.include model_card.inc
.option gmin=1e-18 vntol=1e-9 abstol=1e-16
.param step_at=2 step_size=0.3

* ----------------------------------------------------------------------------
* supply, ECG between the electrodes, 300 mV offset step on inp
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Vcm   cm   0    {0.5*vdd}
.include ecg_record.inc
Vbody ecgn cm   0
Vstep estep ecgp pwl(0 0 {step_at} 0 {step_at + 1m} {step_size})
Rep   estep inp  51k
Cep   estep inp  47n
Ren   cm   inn  51k
Cen   cm   inn  47n

Nchan inp  inn  out  ref  vdd  0  gp  gn  stride_fit
CL    out  0    5p
Cref  ref  0    5p

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
op
tran 0.5m 10 0 0.5m
let vin = v(ecgp) - v(ecgn)
let vout = v(out) - v(ref)
wrdata model_ecg.dat vin vout
.endc
.end
