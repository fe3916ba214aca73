Rejection check on controlled sources with known gains
* The output is 50 v(d) + gcm v(c) + 0.001 v(p) less ref. Placement one has
* gcm = 0.01 (73.98 dB of rejection), placement two gcm = 0.02 (67.96 dB).
* Supply rejection is 93.98 dB in both.

Vd    d    0    dc 0 ac 0
Vc    c    0    dc 0 ac 0
Vp    p    0    dc 0 ac 0
Ed    o1   ref  d    0    50
Ec    o2   o1   c    0    0.01
Ep    out  o2   p    0    0.001
Vref  ref  0    dc 0.4
Rout  out  0    1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* placement one
alter @Vd[acmag] = 1
ac dec 20 10 1k
let dm = v(out) - v(ref)
alter @Vd[acmag] = 0
alter @Vc[acmag] = 1
ac dec 20 10 1k
let cm = v(out) - v(ref)
alter @Vc[acmag] = 0
alter @Vp[acmag] = 1
ac dec 20 10 1k
let ps = v(out) - v(ref)
alter @Vp[acmag] = 0

* placement two
alter Ec gain = 0.02
alter @Vd[acmag] = 1
ac dec 20 10 1k
let dm = v(out) - v(ref)
alter @Vd[acmag] = 0
alter @Vc[acmag] = 1
ac dec 20 10 1k
let cm = v(out) - v(ref)
alter @Vc[acmag] = 0
alter @Vp[acmag] = 1
ac dec 20 10 1k
let ps = v(out) - v(ref)
alter @Vp[acmag] = 0

wrdata rejection.dat ac1.dm ac2.cm ac3.ps ac4.dm ac5.cm ac6.ps
quit 0
.endc
.end
