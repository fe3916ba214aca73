* chop_noise.sp   frozen-phase channel for the noise estimate
.param phase=1

* gmin 1e-18 S sits far below the servo's and the input bias's conductance,
* and vntol 1 nV keeps Newton iterating on those nodes
.option gmin=1e-18 vntol=1e-9 itl1=20000

* ----------------------------------------------------------------------------
* supply, reference current, differential source through the electrodes
* ----------------------------------------------------------------------------
Vdd   vdd   0     {vdd}
Iref  vdd   iref  10n
Vcm   cm    0     {0.5*vdd}
Vsp   sp    cm    dc 0 ac 1
Vsn   sn    cm    dc 0
Rep   sp    inp   51k
Cep   sp    inp   47n
Ren   sn    inn   51k
Cen   sn    inn   47n

* ----------------------------------------------------------------------------
* channel core in one frozen phase, servo in its normal mode
* ----------------------------------------------------------------------------
* The phases come from sources in place of the controller and its driver.
Vp1   p1     0  {phase == 1 ? vdd : 0}
Vp1b  p1b    0  {phase == 1 ? 0 : vdd}
Vp2   p2     0  {phase == 1 ? 0 : vdd}
Vp2b  p2b    0  {phase == 1 ? vdd : 0}
Vset  settle 0  0
Xdut  vdd 0 inp inn iref p1 p1b p2 p2b settle out out ref pb  stride_chop_core
CL    out   0     5p
Cref  ref   0     5p

* ----------------------------------------------------------------------------
* bench elements for the frozen DC point
* ----------------------------------------------------------------------------
* Frozen, neither chopper moves the OTA's offset or the servo's correction
* to DC, so the bench holds the point itself. 1 Tohm from out to the
* inverting input carries the DC feedback, and a 1 nS transconductance into
* the other input nulls the frozen offset, which the running chopper moves
* to f_ch. It senses out through a 1 Mohm, 1 F low-pass, so it adds nothing
* above 1 uHz. The resistors are reported apart as bench elements, and the
* servo's integrating nodes get the resistor named below.
Rbenchdcn  out  xdut.gn  {phase == 1 ? 1e12 : 1e30}
Rbenchdcp  out  xdut.gp  {phase == 1 ? 1e30 : 1e12}
Rbenchlp   out  lp       1meg
Cbenchlp   lp   0        1
Gtrimp     xdut.gp  0    lp   ref  {phase == 1 ? 1n : 0}
Gtrimn     xdut.gn  0    lp   ref  {phase == 1 ? 0 : 1n}
.csparam phase = {phase}

* 100 Gohm across the servo's integrating capacitors sets its DC gain near
* 1, so the frozen servo stays linear; its pole sits near 0.03 Hz, and its
* noise is reported apart as a bench element
Rbenchint xdut.xdsl.intp xdut.xdsl.intn 100g

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 0 1 1 0 0 0
set filetype=ascii

* ----------------------------------------------------------------------------
* offset nulled by the 1 nS element
* ----------------------------------------------------------------------------
op
let trim = -1n * (v(lp) - v(ref))
let error = v(out) - v(ref)
if abs(error) >= 5m
  echo "chop_noise: the trim leaves the output $&error V from the reference"
  quit 1
end
let trim_pa = 1e12 * trim
let offset_mv = 1e3 * error
echo "trim_pa = $&trim_pa"
echo "out_offset_mv = $&offset_mv"

* ----------------------------------------------------------------------------
* noise up to past f_ch + 1 kHz, every contribution written
* ----------------------------------------------------------------------------
noise v(out,ref) Vsp dec 40 1 20k 1
setplot noise1
write noise.raw all
.endc
.end
