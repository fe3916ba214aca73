* chop_loop.sp   chopped channel's loop gain in each frozen phase, Tian probe at the OTA output
.param cload=5p phase1=1

* gmin 1e-18 S sits far below the input bias's conductance, and vntol 1 nV
* keeps Newton iterating on the Gohm input nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, reference current, electrodes at the body level
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Vcm   cm   0    {0.5*vdd}
Rep   cm   inp  51k
Cep   cm   inp  47n
Ren   cm   inn  51k
Cen   cm   inn  47n

* ----------------------------------------------------------------------------
* frozen phase, servo in its normal mode
* ----------------------------------------------------------------------------
Vp1   p1   0    {phase1*vdd}
Vp1b  p1b  0    {(1-phase1)*vdd}
Vp2   p2   0    {(1-phase1)*vdd}
Vp2b  p2b  0    {phase1*vdd}
Vset  settle 0  0

* ----------------------------------------------------------------------------
* channel core, its OTA output apart from the node it feeds back
* ----------------------------------------------------------------------------
Xdut  vdd 0 inp inn iref p1 p1b p2 p2b settle out fb ref pb  stride_chop_core

* probe between the OTA output and the rest of the loop
Vprb  out  fb   dc 0 ac 1
Iprb  0    out  dc 0 ac 0
CL    out  0    {cload}
Cref  ref  0    5p

* ----------------------------------------------------------------------------
* bench elements for the frozen DC point
* ----------------------------------------------------------------------------
* Frozen, no chopper moves the OTA's offset or the servo's correction away
* from DC, and C_dsl and Cf block DC, so the bench holds the point itself.
* 1 Tohm from the output to the inverting input (gn in phase 1, gp in phase
* 2) closes a DC loop a thousand times weaker than the signal loop. A 1 nS
* transconductance into the other input nulls the frozen offset. It senses
* out through a 1 Mohm, 1 F low-pass, so above 1 uHz it leaves the loop
* alone, while a fixed trim current in its place left Newton no operating
* point.
Rbenchn  fb   xdut.gn  {phase1 == 1 ? 1e12 : 1e30}
Rbenchp  fb   xdut.gp  {phase1 == 1 ? 1e30 : 1e12}
Rbenchlp out  lp   1meg
Cbenchlp lp   0    1
Gtrimp   xdut.gp  0  lp  ref  {phase1 == 1 ? 1n : 0}
Gtrimn   xdut.gn  0  lp  ref  {phase1 == 1 ? 0 : 1n}

* 100 Gohm across the servo's integrating capacitors sets its DC gain near
* 1, so the frozen servo stays linear; its pole sits near 0.03 Hz
Rbenchint xdut.xdsl.intp xdut.xdsl.intn 100g

.control
set wr_singlescale
set wr_vecnames
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0

* ----------------------------------------------------------------------------
* phase 1: offset nulled, then voltage and current injection
* ----------------------------------------------------------------------------
op
let trim = -1n * (v(lp) - v(ref))
let error = v(out) - v(ref)
if abs(error) >= 5m
  echo "chop_loop: the trim leaves the output $&error V from the reference in phase 1"
  quit 1
end
let trim_p1_pa = 1e12 * trim
let out_ref_p1_mv = 1e3 * error
print trim_p1_pa out_ref_p1_mv
* the operating points share the plot count, so the ac plots are named
ac dec 40 1 100meg
set voltage_plot = $curplot
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 1 100meg
set current_plot = $curplot
wrdata tian_p1.dat {$voltage_plot}.v(out) {$voltage_plot}.i(Vprb) {$current_plot}.v(out) {$current_plot}.i(Vprb)

* ----------------------------------------------------------------------------
* phase 2: offset nulled, then voltage and current injection
* ----------------------------------------------------------------------------
alterparam phase1 = 0
reset
alter @Vprb[acmag] = 1
alter @Iprb[acmag] = 0
op
let trim = -1n * (v(lp) - v(ref))
let error = v(out) - v(ref)
if abs(error) >= 5m
  echo "chop_loop: the trim leaves the output $&error V from the reference in phase 2"
  quit 1
end
let trim_p2_pa = 1e12 * trim
let out_ref_p2_mv = 1e3 * error
print trim_p2_pa out_ref_p2_mv
ac dec 40 1 100meg
set voltage_plot = $curplot
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 1 100meg
set current_plot = $curplot
wrdata tian_p2.dat {$voltage_plot}.v(out) {$voltage_plot}.i(Vprb) {$current_plot}.v(out) {$current_plot}.i(Vprb)
.endc
.end
