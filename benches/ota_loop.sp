* ota_loop.sp   OTA in unity-gain feedback, Tian probe at the output
.param cload=5p

* ----------------------------------------------------------------------------
* supply, bias, reference
* ----------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Iref  vdd  iref 10n
Xbias vdd  0 iref pb pc nc isnk isrc stride_bias
Xprb  vdd  0 ref isnk isrc bp bn     stride_prbias
Xref  vdd  0 ref                     stride_ref

* ----------------------------------------------------------------------------
* follower with the probe between out and inn
* ----------------------------------------------------------------------------
Vota  vdd  vota dc 0
Xota  vota 0 ref fbk pb pc nc out    stride_ota
Vprb  out  fbk  dc 0 ac 1
Iprb  0    out  dc 0 ac 0
CL    out  0    {cload}

.control
* a failed operating point must stop the run, never fall back to a transient one
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
if abs(v(out) - v(ref)) > 0.05
  echo "ota_loop: follower does not settle at the reference"
  quit 1
end
let ota_supply_na = 1e9 * i(Vota)
echo "ota_supply_na = $&ota_supply_na"

* voltage injection, then current injection
ac dec 40 10 100meg
alter @Vprb[acmag] = 0
alter @Iprb[acmag] = 1
ac dec 40 10 100meg
wrdata tian.dat ac1.v(out) ac1.i(Vprb) ac2.v(out) ac2.i(Vprb)
.endc
.end
