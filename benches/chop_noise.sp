* chop_noise.sp   frozen-phase channel for the noise estimate
.include $ROOT/cells/stride_chop_channel.spice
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
* channel, clock stopped, phase and normal mode held
* ----------------------------------------------------------------------------
* The controller's chop and settle flops are overdriven by bench sources, so
* the clock driver holds one phase and the servo sits in its normal mode.
Vclk  clk   0     0
Vrst  rst_n 0     {vdd}
Vchop xdut.chop   0  {phase == 1 ? 0 : vdd}
Vset  xdut.settle 0  0
Xdut  vdd   0     inp inn iref clk rst_n out ref stride_chop_channel
CL    out   0     5p
Cref  ref   0     5p

* ----------------------------------------------------------------------------
* bench elements for the frozen DC point
* ----------------------------------------------------------------------------
* Frozen, neither chopper moves the OTA's offset or the servo's correction
* to DC, so the bench holds the point itself. 1 Tohm from out to the
* inverting input carries the DC feedback, and a current into the other
* input, found by bisection below, nulls the frozen offset, which the
* running chopper moves to f_ch. Both are noiseless or reported apart, and
* the servo's integrating nodes get the resistors named below.
Rbenchdcn  out  xdut.gn  {phase == 1 ? 1e12 : 1e30}
Rbenchdcp  out  xdut.gp  {phase == 1 ? 1e30 : 1e12}
Itrimp     0    xdut.gp  dc 0
Itrimn     0    xdut.gn  dc 0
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
* offset null by bisection on the trim current, 40 steps at most
* ----------------------------------------------------------------------------
let low = -100p
let high = 100p
let count = 0
let error = 1
while count < 40
  let trim = (low + high) / 2
  if phase = 1
    alter @Itrimp[dc] = $&trim
  else
    alter @Itrimn[dc] = $&trim
  end
  op
  let error = v(out) - v(ref)
  if abs(error) < 5m
    break
  end
  if error > 0
    let high = trim
  else
    let low = trim
  end
  let count = count + 1
end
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
