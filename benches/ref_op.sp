* ref_op.sp   level and noise of the channel reference

* --- Supply and reference ---------------------------------------------------
Vsup   vdd   0     dc {vdd} ac 1
Xref   vdd   0     ref    stride_ref

* --- Thermal-noise check of rhigh -------------------------------------------
* With no DC current there is no flicker noise, so onoise * inoise of a bare
* resistor is 4kT times the band whatever its value, as for a plain resistor.
Irh    0     nrh   dc 0 ac 1
XRrh   nrh   0     0      rhigh  w=0.5e-6  l=61e-6  b=18
Ir     0     nr    dc 0 ac 1
Rr     nr    0     3.6e6

.control
set num_threads=1

* Operating point check
* The transient op fallback is switched off, so a failed op leaves opgood at 0
* in the const plot.
let opgood = 0
optran 1 1 1 0 0 0
op
let ref_ratio = v(ref) / v(vdd)
let opgood = (ref_ratio gt 0.3) and (ref_ratio lt 0.55)
if opgood = 0
  echo ERROR: ref_op operating point did not converge
  quit 1
end
let rdiv_mohm = -1e-6 * v(vdd) / i(vsup)
echo ref_ratio = $&ref_ratio
echo rdiv_mohm = $&rdiv_mohm

* Noise at ref, 1 Hz to 1 kHz
noise v(ref) vsup dec 50 1 1k
let ref_noise_uvrms = 1e6 * onoise_total
let ref_noise_in_uvrms = ref_noise_uvrms / 50
echo ref_noise_uvrms = $&ref_noise_uvrms
echo ref_noise_in_uvrms = $&ref_noise_in_uvrms

* rhigh thermal noise against a plain resistor, 1 kHz to 1.1 kHz
noise v(nrh) irh lin 11 1k 1.1k
let band_rhigh = onoise_total * inoise_total
set band_rhigh = "$&band_rhigh"
noise v(nr) ir lin 11 1k 1.1k
let band_plain = onoise_total * inoise_total
let rhigh_thermal_ratio = $band_rhigh / band_plain
echo rhigh_thermal_ratio = $&rhigh_thermal_ratio
.endc

.end
